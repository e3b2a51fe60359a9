# Device tables from one ngspice session per process corner, which loads the
# models once and walks the devices with alterparam, alter and set temp.

namespace eval sweep {
    variable kit sky130A
    variable width 5
    variable frequency 1e6

    # device -> polarity and lengths in um
    variable devices {
        nfet_01v8_lvt {n {0.15 0.25 0.35 0.5 1 2}}
        pfet_01v8_lvt {p {0.35 0.5 1 2}}
        nfet_03v3_nvt {n {0.5 0.7 0.9}}
    }
    variable grids {
        full    {step 0.025 bottom -0.4 top 1.6 vsb {0 0.3 0.6 0.9} temperatures {-40 27 85}}
        reduced {step 0.1 bottom -0.4 top 1.6 vsb {0 0.6} temperatures {27}}
        slice   {step 0.2 bottom -0.4 top 1.6 vsb {0 0.3} temperatures {27 85}}
    }
    variable corners {tt ss ff sf fs}

    # recorded op quantities of the DC copy, in column order. The BSIM4
    # capacitances leave out the overlap terms, which are added back.
    variable quantities {id gm gmbs gds cgg csg cdg vth cgso cgdo cgbo}
}

proc sweep::values {step top {bottom 0}} {
    set result {}
    set count [expr {round(($top - $bottom) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [format %.4g [expr {$bottom + $index * $step}]]
    }
    return $result
}

proc sweep::instance {device} {
    return "m.xd_$device.msky130_fd_pr__$device"
}

# The deck of one corner. Each device has a bank of one instance for each
# VDS value, all gates on one swept source, so that a dc sweep of the gate
# gives the whole grid of one length, vsb and temperature. The banks feed one
# output through unit-gain current sensors, and one noise analysis at each
# gate voltage reports the drain noise of every bank device. The three
# devices walk their lengths in step, because every bank is solved in each
# analysis whether its device is being recorded or not.
proc sweep::deck {corner grid device_list} {
    variable devices
    variable width
    variable frequency
    variable quantities
    variable kit
    set step [dict get $grid step]
    set top [dict get $grid top]
    set bottom [dict get $grid bottom]
    set drains [values $step $top]
    set count [llength $drains]
    set gate_count [llength [values $step $top $bottom]]
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    set lines [list "* device tables, corner $corner, written by tables/sweep.tcl" \
        ".lib $root/$kit/libs.tech/combined/sky130.lib.spice $corner" \
        "Vin in 0 dc 0 ac 1" "Rin in 0 1k" "Rout out 0 1" \
        "Vgate gate 0 0" "Egate_negative gate_negative 0 gate 0 -1"]
    set names {}
    set steps 0
    foreach device $device_list {
        lassign [dict get $devices $device] polarity lengths
        set steps [expr {max($steps, [llength $lengths])}]
        set sign [expr {$polarity eq "p" ? -1 : 1}]
        set gate [expr {$polarity eq "p" ? "gate_negative" : "gate"}]
        lappend lines "" "* $device" ".param l_$device = [lindex $lengths 0]" "Vb_$device b_$device 0 0"
        set index 0
        foreach vds $drains {
            lappend lines "Vd_${device}_$index v_${device}_$index 0 [expr {$sign * $vds}]"
            lappend lines "Vs_${device}_$index d_${device}_$index v_${device}_$index 0"
            lappend lines "X${index}_$device d_${device}_$index $gate 0 b_$device sky130_fd_pr__$device W=$width L={l_$device} nf=1"
            lappend lines "F_${device}_$index 0 out Vs_${device}_$index 1"
            lappend names "\"onoise.m.x${index}_$device.msky130_fd_pr__$device.id\""
            incr index
        }
    }

    # Noise comes first after each reset, with only the drain noise terms
    # saved. A save list of operating-point values would hide them, and
    # looking each up among all noise terms costs more than the analysis.
    lappend lines "" ".control" "set noaskquit" "set num_threads = 1" "set wr_singlescale" \
        "set appendwrite" "set names = ( [join $names] )"
    foreach device $device_list {
        set probes {}
        for {set index 0} {$index < $count} {incr index} {
            foreach quantity $quantities {
                lappend probes "@m.x${index}_$device.msky130_fd_pr__$device\[$quantity\]"
            }
        }
        lappend lines "set probes_$device = ( [join $probes] )"
    }
    for {set position 0} {$position < $steps} {incr position} {
        set active {}
        foreach device $device_list {
            set lengths [lindex [dict get $devices $device] 1]
            set length [lindex $lengths [expr {min($position, [llength $lengths] - 1)}]]
            lappend lines "alterparam l_$device = $length"
            if {$position < [llength $lengths]} {
                lappend active $device
            }
        }
        lappend lines "reset" "save \$names"
        foreach vsb [dict get $grid vsb] {
            foreach device $device_list {
                set sign [expr {[lindex [dict get $devices $device] 0] eq "p" ? -1 : 1}]
                lappend lines "alter vb_$device dc = [expr {-$sign * $vsb}]"
            }
            foreach temperature [dict get $grid temperatures] {
                lappend lines "set temp = $temperature" "let gate = 0" "while gate < $gate_count" \
                    "let bias = $bottom + gate * $step" "alter vgate dc = \$&bias" \
                    "noise v(out) vin lin 1 $frequency $frequency 1" "setplot noise1" \
                    "wrdata noise.txt \$names" "destroy all" "let gate = gate + 1" "end"
            }
        }

        # operating points of the banks of this length step
        foreach device $active {
            lappend lines "save \$probes_$device"
        }
        foreach vsb [dict get $grid vsb] {
            foreach device $device_list {
                set sign [expr {[lindex [dict get $devices $device] 0] eq "p" ? -1 : 1}]
                lappend lines "alter vb_$device dc = [expr {-$sign * $vsb}]"
            }
            foreach temperature [dict get $grid temperatures] {
                lappend lines "set temp = $temperature" "dc vgate $bottom $top $step"
                foreach device $active {
                    lappend lines "wrdata dc_$device.txt \$probes_$device"
                }
                lappend lines "destroy all"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Numbers of one output file, as a list of rows; a line that is no row of
# numbers fails the sweep. The noise analysis gives NaN where the model's
# thermal noise term turns negative, near VDS = 0, and those stay NaN.
proc sweep::numbers {path columns} {
    if {![file readable $path]} {
        error "sweep output $path is missing"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $channel
            error "$path:$number: expected $columns numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path:$number: '$field' is no number"
            }
        }
        lappend rows $fields
    }
    close $channel
    return $rows
}

# One table from the outputs of the run folder.
proc sweep::table {folder corner grid device output} {
    variable devices
    variable kit
    variable width
    variable quantities
    lassign [dict get $devices $device] polarity lengths
    set step [dict get $grid step]
    set top [dict get $grid top]
    set biases [values $step $top]
    set count [llength $biases]
    set gates [values $step $top [dict get $grid bottom]]
    set gate_count [llength $gates]
    set temperatures [dict get $grid temperatures]
    set vsbs [dict get $grid vsb]

    set device_list [dict keys $devices]
    set offset [expr {[lsearch -exact $device_list $device] * $count + 1}]
    set steps [tcl::mathfunc::max {*}[lmap {name entry} $devices {llength [lindex $entry 1]}]]
    set noise [numbers [file join $folder noise.txt] [expr {[llength $device_list] * $count + 1}]]
    set dc [numbers [file join $folder dc_$device.txt] [expr {[llength $quantities] * $count + 1}]]
    set combinations [expr {[llength $vsbs] * [llength $temperatures] * $gate_count}]
    set expected [expr {[llength $lengths] * $combinations}]
    if {[llength $noise] != $steps * $combinations || [llength $dc] != $expected} {
        error "$device at $corner: [llength $noise] noise rows and [llength $dc] dc rows,\
            expected [expr {$steps * $combinations}] and $expected"
    }

    # rows by temperature, length, vsb, vgs and vds
    set block [dict create]
    set noise_row 0
    set dc_row 0
    for {set position 0} {$position < $steps} {incr position} {
        set length [lindex $lengths $position]
        foreach vsb $vsbs {
            foreach temperature $temperatures {
                for {set g 0} {$g < $gate_count} {incr g} {
                    if {$length ne ""} {
                        dict set block [list $temperature $length $vsb] noise $g \
                            [lrange [lindex $noise $noise_row] $offset [expr {$offset + $count - 1}]]
                    }
                    incr noise_row
                }
            }
        }
        if {$length eq ""} {
            continue
        }
        foreach vsb $vsbs {
            foreach temperature $temperatures {
                dict set block [list $temperature $length $vsb] dc [lrange $dc $dc_row [expr {$dc_row + $gate_count - 1}]]
                incr dc_row $gate_count
            }
        }
    }

    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts $channel "# Generated by tables/sweep.tcl. kit=$kit corner=$corner device=$device width_um=$width\
        temperatures_c=[join $temperatures ,] lengths_um=[join $lengths ,] vsb_v=[join $vsbs ,] step_v=$step\
        bottom_v=[dict get $grid bottom] top_v=$top"
    puts $channel [join {temp_c l_um vsb_v vgs_v vds_v id_a gm_s gmbs_s gds_s cgg_f cgs_f cgd_f vth_v sid_a2_hz} \t]
    foreach temperature $temperatures {
        foreach length $lengths {
            foreach vsb $vsbs {
                set entry [dict get $block [list $temperature $length $vsb]]
                set rows [dict get $entry dc]
                set width_of_row [llength $quantities]
                for {set g 0} {$g < $gate_count} {incr g} {
                    set densities [dict get $entry noise $g]
                    set values [lrange [lindex $rows $g] 1 end]
                    for {set d 0} {$d < $count} {incr d} {
                        lassign [lrange $values [expr {$d * $width_of_row}] [expr {($d + 1) * $width_of_row - 1}]] \
                            id gm gmbs gds cgg csg cdg vth cgso cgdo cgbo
                        set cgg [expr {$cgg + $cgso + $cgdo + $cgbo}]
                        set cgs [expr {$cgso - $csg}]
                        set cgd [expr {$cgdo - $cdg}]
                        set density [lindex $densities $d]
                        if {[string match -nocase *nan $density]} {
                            set sid nan
                        } else {
                            set sid [format %.5g [expr {$density ** 2}]]
                        }
                        puts $channel [join [list $temperature $length $vsb [lindex $gates $g] [lindex $biases $d] \
                            [format %.5g [expr {abs($id)}]] [format %.5g $gm] [format %.5g $gmbs] \
                            [format %.5g $gds] [format %.5g $cgg] [format %.5g $cgs] \
                            [format %.5g $cgd] [format %.5g [expr {abs($vth)}]] \
                            $sid] \t]
                    }
                }
            }
        }
    }
    close $channel
    file rename -force $output.part $output
}

# Sweep of the given corners, up to jobs at a time.
proc sweep::run {corners jobs grid_name out} {
    variable grids
    variable devices
    set grid [dict get $grids $grid_name]
    set device_list [dict keys $devices]
    set pending $corners
    set running {}
    set failed {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set corner [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set folder [file join $out run $corner]
            file delete -force $folder
            file mkdir $folder
            set channel [open [file join $folder sweep.sp] w]
            puts -nonewline $channel [deck $corner $grid $device_list]
            close $channel
            set ::env(OMP_NUM_THREADS) 1
            set pipe [open "|sh -c {cd $folder && exec ngspice -b sweep.sp > sweep.log 2>&1}" r]
            dict set running $corner $pipe
            puts "tables: $corner started"
        }
        after 500
        dict for {corner pipe} $running {
            fconfigure $pipe -blocking 0
            read $pipe
            if {[eof $pipe]} {
                fconfigure $pipe -blocking 1
                if {[catch {close $pipe} message]} {
                    lappend failed "$corner: ngspice failed ($message); see [file join $out run $corner sweep.log]"
                } else {
                    if {[catch {
                        foreach device $device_list {
                            table [file join $out run $corner] $corner $grid $device [file join $out $corner $device.tsv]
                        }
                    } message]} {
                        lappend failed "$corner: $message"
                    } else {
                        foreach raw [glob -nocomplain -directory [file join $out run $corner] dc_*.txt noise.txt] {
                            file delete $raw
                        }
                        puts "tables: $corner done"
                    }
                }
                dict unset running $corner
            }
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    set jobs 2
    set grid full
    set out build/tables
    set corners {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            --jobs { set jobs [lindex $argv [incr index]] }
            --grid { set grid [lindex $argv [incr index]] }
            --out { set out [lindex $argv [incr index]] }
            default { lappend corners $word }
        }
    }
    if {![llength $corners]} {
        set corners $sweep::corners
    }
    foreach corner $corners {
        if {$corner ni $sweep::corners} {
            puts stderr "tables: unknown corner '$corner' (known: $sweep::corners)"
            exit 1
        }
    }
    if {[catch {sweep::run $corners $jobs $grid $out} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
