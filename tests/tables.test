source [file join $root tables lookup.tcl]
source [file join $root tests slice.tcl]

# The suite's fresh slice at tt, so that the comparison judges the present
# sweep code and not a stored table
set sweep_folder [slice]

# One bias point per device: temperature, length, vsb, vgs, vds
set check_points {
    nfet_01v8_lvt {n 27 0.5 0.3 0.8 0.8}
    pfet_01v8_lvt {p 85 0.5 0.3 0.8 0.8}
    nfet_03v3_nvt {n 27 0.5 0 0.4 0.8}
}

# Second simulation of one device: gm from a finite difference of ID, Cgg
# and Cgs from the gate and source currents of an AC run at 1 MHz with the
# gate driven, and the drain thermal noise from a noise run of the device
# alone with its drain current read through a 1 Ohm transresistance.
proc second_simulation {device polarity temperature length vsb vgs vds} {
    set sign [expr {$polarity eq "p" ? -1 : 1}]
    set folder [file join $::sweep_folder second_$device]
    file mkdir $folder
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set omega [expr {2 * acos(-1) * 1e6}]
    set model "m.x1.msky130_fd_pr__$device"
    set deck [subst {* second simulation of $device
.lib $root/sky130A/libs.tech/combined/sky130.lib.spice tt
Vg g 0 dc [expr {$sign * $vgs}] ac 1
Vd dv 0 [expr {$sign * $vds}]
Vsense d dv 0
Vs s 0 0
Vb b 0 [expr {-$sign * $vsb}]
X1 d g s b sky130_fd_pr__$device W=$sweep::width L=$length nf=1
F1 0 out Vsense 1
Rout out 0 1
.control
set noaskquit
set num_threads = 1
set temp = $temperature
dc vg [expr {$sign * ($vgs - 0.005)}] [expr {$sign * ($vgs + 0.005)}] [expr {$sign * 0.005}]
let gm_fd = abs(i(vsense)\[2\] - i(vsense)\[0\])/0.01
echo "gm_fd = \$&gm_fd"
alter vg dc = [expr {$sign * $vgs}]
ac lin 1 1e6 1e6
let cgg_ac = abs(imag(i(vg)))/$omega
let cgs_ac = abs(imag(i(vs)))/$omega
echo "cgg_ac = \$&cgg_ac"
echo "cgs_ac = \$&cgs_ac"
noise v(out) vg lin 1 1e6 1e6 1
setplot noise1
print "onoise.$model.id"
quit
.endc
.end
}]
    set channel [open [file join $folder check.sp] w]
    puts $channel $deck
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c "cd $folder && ngspice -b check.sp 2>&1"} log]} {
        error "second simulation of $device failed: [string range $log end-400 end]"
    }
    set result {}
    if {![regexp {gm_fd = (\S+)} $log -> gm]} {
        error "second simulation of $device printed no finite difference of ID"
    }
    dict set result gm $gm
    foreach name {cgg_ac cgs_ac} {
        if {![regexp "$name = (\\S+)" $log -> value]} {
            error "second simulation of $device printed no $name"
        }
        dict set result $name $value
    }
    if {![regexp {onoise\.\S+\.id"? = (\S+)} $log -> density]} {
        error "second simulation of $device printed no noise density"
    }
    dict set result sid [expr {$density ** 2}]
    return $result
}

proc relative_error {table second} {
    return [expr {abs($table - $second) / abs($second)}]
}

dict for {device point} $check_points {
    lassign $point polarity temperature length vsb vgs vds
    set table [lookup::load [file join $sweep_folder tt $device.tsv] sky130A tt $device]
    set second [second_simulation $device $polarity $temperature $length $vsb $vgs $vds]

    test tables-gm-$device "$device gm agrees with a finite difference of ID" -body {
        set gm [lookup::value $table gm_s $temperature $length $vsb $vgs $vds]
        expr {[relative_error $gm [dict get $second gm]] < 0.03}
    } -result 1

    test tables-cgg-$device "$device Cgg agrees with the AC gate current" -body {
        set cgg [lookup::value $table cgg_f $temperature $length $vsb $vgs $vds]
        expr {[relative_error $cgg [dict get $second cgg_ac]] < 0.03}
    } -result 1

    test tables-cgs-$device "$device Cgs agrees with the AC source current" -body {
        set cgs [lookup::value $table cgs_f $temperature $length $vsb $vgs $vds]
        expr {[relative_error $cgs [dict get $second cgs_ac]] < 0.03}
    } -result 1

    test tables-noise-$device "$device noise density agrees with a noise run of the device alone" -body {
        set sid [lookup::value $table sid $temperature $length $vsb $vgs $vds]
        expr {[relative_error $sid [dict get $second sid]] < 0.03}
    } -result 1
}
