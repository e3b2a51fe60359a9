# Pelgrom coefficients of the three device types at tt and 27 C, fitted to
# fixed-seed mismatch runs of device pairs.

namespace eval pelgrom {
    variable kit sky130A
    variable corner tt
    variable temperature 27

    # bias, threshold current per square, gate step in V
    variable drain 0.8
    variable overdrive 0.3
    variable square_current 100e-9
    variable step 0.002

    # pairs per fit size
    # With 100 pairs a sample sigma is good to about 7 %.
    variable pairs 100

    # device -> polarity, gate sweep in V, fit sizes and check size (W L in um)
    # The native device scales its mismatch term by 1.37 (0.026 * 10 / W + 0.974),
    # so its coefficient grows at small W. Its fit sizes keep W at 2 um and
    # above, which covers the core's native fingers. The two lvt devices have
    # sw_mm_vth0 of 5.456 and 10.89 mV um per device, which puts A_VT of a pair
    # near sqrt(2) times those.
    variable devices {
        nfet_01v8_lvt {polarity n gate {0 1.2} sizes {{1 0.5} {2 1} {4 2}} check {6 0.5}}
        pfet_01v8_lvt {polarity p gate {0 1.4} sizes {{1 0.5} {2 1} {4 2}} check {6 0.35}}
        nfet_03v3_nvt {polarity n gate {-0.6 1.0} sizes {{2 0.5} {4 0.7} {8 0.9}} check {6 0.5}}
    }

    # seeds, one per device type and run
    variable seeds {
        fit {nfet_01v8_lvt 11 pfet_01v8_lvt 12 nfet_03v3_nvt 13}
        check {nfet_01v8_lvt 21 pfet_01v8_lvt 22 nfet_03v3_nvt 23}
    }
}

# A file of the kit's combined models folder.
proc pelgrom::kit_file {name} {
    variable kit
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $root $kit libs.tech combined $name]
    if {![file readable $path]} {
        error "the $kit file $path is missing"
    }
    return $path
}

# Whether a text is a finite number. Tcl takes nan and inf as doubles.
proc pelgrom::finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# Names of the drain probes, pair by pair: a then b.
proc pelgrom::probes {sizes pairs} {
    set names {}
    for {set size 0} {$size < [llength $sizes]} {incr size} {
        for {set pair 0} {$pair < $pairs} {incr pair} {
            lappend names vm_${size}_${pair}_a vm_${size}_${pair}_b
        }
    }
    return $names
}

# The deck of one device type. Every device sits between the common gate and
# ground with its own zero-volt probe from the common drain, bulk at source.
# The tt_mm section of the kit's library sets MC_MM_SWITCH to 1, and each
# subcircuit instance then draws its own AGAUSS term on delvto when ngspice
# expands the netlist. The draw order follows the netlist and `.option seed`
# fixes it, so one deck holds all pairs and one gate sweep measures them.
proc pelgrom::deck {device sizes pairs seed output} {
    variable devices
    variable corner
    variable temperature
    variable drain
    variable step
    set polarity [dict get $devices $device polarity]
    lassign [dict get $devices $device gate] low high
    set sign [expr {$polarity eq "p" ? -1 : 1}]

    set lines [list "* mismatch pairs of $device, seed $seed, written by tables/pelgrom.tcl" \
        ".option seed=$seed" ".lib [kit_file sky130.lib.spice] ${corner}_mm" ".temp $temperature" \
        "Vg g 0 0" "Vd d 0 [expr {$sign * $drain}]"]
    set index 0
    foreach size $sizes {
        lassign $size width length
        lappend lines "" "* W = $width um, L = $length um"
        for {set pair 0} {$pair < $pairs} {incr pair} {
            foreach side {a b} {
                set name ${index}_${pair}_$side
                lappend lines "Vm_$name d m_$name 0" \
                    "X$name m_$name g 0 0 sky130_fd_pr__$device W=$width L=$length nf=1"
            }
        }
        incr index
    }

    # The probe currents are saved alone, which keeps the node voltages of
    # hundreds of devices out of memory.
    set currents [lmap name [probes $sizes $pairs] {string cat "i($name)"}]
    lappend lines "" ".control" "set noaskquit" "set num_threads = 1" \
        "set wr_singlescale" "set wr_vecnames" "save [join $currents]" \
        "dc vg [expr {$sign * $low}] [expr {$sign * $high}] [expr {$sign * $step}]" \
        "wrdata $output [join $currents]" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Gate sweep and probe currents from a wrdata file, as a dict with the gate
# voltages times sign and one list of current magnitudes per probe. The
# header names and the count of every row are checked.
proc pelgrom::currents {path names sign} {
    if {![file readable $path]} {
        error "mismatch output $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [lmap name $names {string cat "i($name)"}]
    if {[string tolower [lrange $header 1 end]] ne $expected} {
        error "$path:1: the columns are not the probes of the deck"
    }
    set gate {}
    set columns [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} {
            error "$path:$number: expected [expr {[llength $names] + 1}] numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path:$number: '$field' is no number"
            }
        }
        lappend gate [expr {$sign * [lindex $fields 0]}]
        foreach name $names field [lrange $fields 1 end] {
            dict lappend columns $name [expr {abs($field)}]
        }
    }
    if {[llength $gate] < 2} {
        error "$path: no sweep points"
    }
    return [dict create gate $gate currents $columns]
}

# Gate voltage at a drain current, interpolated in log current.
proc pelgrom::threshold {gate currents target} {
    for {set index 1} {$index < [llength $gate]} {incr index} {
        set upper [lindex $currents $index]
        if {$upper >= $target} {
            set lower [lindex $currents [expr {$index - 1}]]
            set start [lindex $gate [expr {$index - 1}]]
            if {$lower >= $target} {
                error "the drain current is at or above [format %.3g $target] A at the start of the sweep"
            }
            if {$lower <= 0} {
                error "the drain current is zero just below [format %.3g $target] A"
            }
            set fraction [expr {log($target / $lower) / log($upper / $lower)}]
            return [expr {$start + $fraction * ([lindex $gate $index] - $start)}]
        }
    }
    error "the drain current stays below [format %.3g $target] A over the sweep"
}

# Drain current at a gate voltage, interpolated linearly.
proc pelgrom::current {gate currents voltage} {
    for {set index 1} {$index < [llength $gate]} {incr index} {
        set end [lindex $gate $index]
        if {$end >= $voltage} {
            set start [lindex $gate [expr {$index - 1}]]
            set lower [lindex $currents [expr {$index - 1}]]
            set fraction [expr {($voltage - $start) / ($end - $start)}]
            return [expr {$lower + $fraction * ([lindex $currents $index] - $lower)}]
        }
    }
    error "the gate sweep ends below [format %.3f $voltage] V"
}

# Sample standard deviation.
proc pelgrom::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Threshold and beta deviations of each size from a finished run, as a list
# of {width length sigma_vt_v sigma_beta count}. The threshold is the gate
# voltage at square_current W/L. Beta mismatch is the relative current
# difference of the two devices, each at overdrive above its own threshold,
# which takes the threshold difference out without a gm/ID correction.
#
# The kit models threshold mismatch only, so the beta figure is what is left
# of the threshold difference in the current at equal overdrive. It follows
# that difference closely, at about 0.09 %/mV for the pfet and below
# 0.04 %/mV for the two nfets, and it is a model figure rather than a
# mobility mismatch.
proc pelgrom::deviations {path device sizes pairs} {
    variable devices
    variable square_current
    variable overdrive
    set sign [expr {[dict get $devices $device polarity] eq "p" ? -1 : 1}]
    set names [probes $sizes $pairs]
    set data [currents $path $names $sign]
    set gate [dict get $data gate]
    set result {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        set target [expr {$square_current * $width / $length}]
        set thresholds {}
        set betas {}
        for {set pair 0} {$pair < $pairs} {incr pair} {
            set values {}
            foreach side {a b} {
                set name vm_${index}_${pair}_$side
                set column [dict get $data currents $name]
                if {[catch {threshold $gate $column $target} vt]} {
                    error "$device W = $width L = $length, $name: $vt"
                }
                if {[catch {current $gate $column [expr {$vt + $overdrive}]} id]} {
                    error "$device W = $width L = $length, $name: $id"
                }
                lappend values $vt $id
            }
            lassign $values vt_a id_a vt_b id_b
            lappend thresholds [expr {$vt_a - $vt_b}]
            lappend betas [expr {2.0 * ($id_a - $id_b) / ($id_a + $id_b)}]
        }
        lappend result [list $width $length [deviation $thresholds] [deviation $betas] $pairs]
        incr index
    }
    return $result
}

# Coefficient A of sigma = A / sqrt(W L), least squares through the origin.
# Each point is {width length sigma}.
proc pelgrom::fit {points} {
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        if {[llength $point] != 3} {
            error "a fit point is {width length sigma}, got '$point'"
        }
        lassign $point width length sigma
        foreach value $point {
            if {![finite $value]} {
                error "'$value' in the fit point '$point' is no number"
            }
        }
        if {$width <= 0 || $length <= 0 || $sigma < 0} {
            error "the fit point '$point' is not a size and a deviation"
        }
        set x [expr {1.0 / sqrt($width * $length)}]
        set numerator [expr {$numerator + $x * $sigma}]
        set denominator [expr {$denominator + $x * $x}]
    }
    if {$denominator == 0} {
        error "the fit has no points"
    }
    return [expr {$numerator / $denominator}]
}

# Runs of one deck per job, in the folder of each job, up to limit at a time.
# Each job is {name deck}. The output of ngspice goes to name.log, and an
# error line there fails the job as much as a failed exit does, because
# ngspice -b leaves with status 0 after many errors.
proc pelgrom::simulate {folder jobs limit} {
    set ::env(OMP_NUM_THREADS) 1
    set pending $jobs
    set running {}
    set output {}
    set failed {}
    set here [pwd]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $limit} {
            lassign [lindex $pending 0] name deck
            set pending [lrange $pending 1 end]
            set channel [open [file join $folder $name.sp] w]
            puts -nonewline $channel $deck
            close $channel
            # exec has no working folder of its own
            cd $folder
            set code [catch {open |[list ngspice -b $name.sp 2>@1] r} pipe]
            cd $here
            if {$code} {
                error "$name: cannot start ngspice ($pipe)"
            }
            fconfigure $pipe -blocking 0
            dict set running $name $pipe
            dict set output $name ""
        }
        after 100
        dict for {name pipe} $running {
            dict append output $name [::read $pipe]
            if {![eof $pipe]} {
                continue
            }
            set log [file join $folder $name.log]
            set channel [open $log w]
            puts -nonewline $channel [dict get $output $name]
            close $channel
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe} message]} {
                lappend failed "$name: ngspice failed ($message); see $log"
            } else {
                foreach line [split [dict get $output $name] \n] {
                    if {[regexp -nocase {error|aborted|no such|can't find|unknown subckt} $line]} {
                        lappend failed "$name: '[string trim $line]'; see $log"
                        break
                    }
                }
            }
            dict unset running $name
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
}

# Sizes of a device type in the fit run or the check run.
proc pelgrom::sizes {device run} {
    variable devices
    switch -- $run {
        fit { return [dict get $devices $device sizes] }
        check { return [list [dict get $devices $device check]] }
        default { error "a run is fit or check, not '$run'" }
    }
}

# Mismatch run of the given device types. Returns a dict of device ->
# deviations of its sizes in that run.
proc pelgrom::measure {folder run device_list pairs jobs} {
    variable devices
    variable seeds
    foreach device $device_list {
        if {![dict exists $devices $device]} {
            error "'$device' is not one of [dict keys $devices]"
        }
        sizes $device $run
    }
    file delete -force $folder
    file mkdir $folder
    set folder [file normalize $folder]

    # The order of the draws depends on ngspice's compatibility mode, so the
    # run folder gets the kit's start-up file, which ngspice prefers to one
    # in the home folder.
    file copy [kit_file spinit] [file join $folder .spiceinit]

    set work {}
    foreach device $device_list {
        lappend work [list $device [deck $device [sizes $device $run] $pairs [dict get $seeds $run $device] $device.txt]]
    }
    simulate $folder $work $jobs

    set result [dict create]
    foreach device $device_list {
        dict set result $device [deviations [file join $folder $device.txt] $device [sizes $device $run] $pairs]
    }
    return $result
}

# Fit of all device types, written as the coefficient table. Returns a dict
# with the coefficients, device -> {a_vt_mv_um a_beta_pct_um}, and the
# deviations of each size.
proc pelgrom::run {out jobs} {
    variable devices
    variable kit
    variable corner
    variable temperature
    variable drain
    variable overdrive
    variable square_current
    variable pairs
    variable seeds
    set measured [measure [file join $out pelgrom fit] fit [dict keys $devices] $pairs $jobs]

    set coefficients [dict create]
    foreach device [dict keys $devices] {
        set thresholds {}
        set betas {}
        foreach row [dict get $measured $device] {
            lassign $row width length sigma_vt sigma_beta
            lappend thresholds [list $width $length [expr {1e3 * $sigma_vt}]]
            lappend betas [list $width $length [expr {100 * $sigma_beta}]]
        }
        dict set coefficients $device [list [fit $thresholds] [fit $betas]]
    }

    set path [file join $out pelgrom.tsv]
    file mkdir $out
    set channel [open $path.part w]
    puts $channel "# Generated by tables/pelgrom.tcl. kit=$kit corner=$corner temp_c=$temperature\
        pairs=$pairs seeds=[join [dict values [dict get $seeds fit]] ,] vds_v=$drain\
        threshold_a_per_square=$square_current overdrive_v=$overdrive"
    puts $channel [join {device a_vt_mv_um a_beta_pct_um} \t]
    dict for {device pair} $coefficients {
        lassign $pair a_vt a_beta
        puts $channel [join [list $device [format %.4g $a_vt] [format %.4g $a_beta]] \t]
    }
    close $channel
    file rename -force $path.part $path
    return [dict create coefficients $coefficients deviations $measured]
}

# The coefficient table as a dict of device -> {a_vt_mv_um a_beta_pct_um}.
# Every device type must be there once with two positive numbers.
proc pelgrom::read {path} {
    variable devices
    variable kit
    variable corner
    variable temperature
    if {[catch {open $path r} channel]} {
        error "$path: cannot read the coefficient table"
    }
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel
    set first [lindex $lines 0]
    if {![string match "# Generated by tables/pelgrom.tcl. *" $first]} {
        error "$path:1: the first line does not name tables/pelgrom.tcl as its generator"
    }
    foreach {key value} [list kit $kit corner $corner temp_c $temperature] {
        if {[lsearch -exact [regexp -all -inline {\S+} $first] $key=$value] < 0} {
            error "$path:1: the table is not for $key=$value"
        }
    }
    if {[regexp -all -inline {\S+} [lindex $lines 1]] ne {device a_vt_mv_um a_beta_pct_um}} {
        error "$path:2: the header is not 'device a_vt_mv_um a_beta_pct_um'"
    }
    set result [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path:$number: cannot read '$line'"
        }
        lassign $fields device a_vt a_beta
        if {![dict exists $devices $device]} {
            error "$path:$number: '$device' is not a device type of the table"
        }
        if {[dict exists $result $device]} {
            error "$path:$number: $device is given twice"
        }
        foreach value [list $a_vt $a_beta] {
            if {![finite $value] || $value <= 0} {
                error "$path:$number: '$value' is no positive coefficient"
            }
        }
        dict set result $device [list $a_vt $a_beta]
    }
    foreach device [dict keys $devices] {
        if {![dict exists $result $device]} {
            error "$path: $device is missing"
        }
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "pelgrom.tcl"} {
    set jobs 2
    set out build/tables
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            --jobs { set jobs [lindex $argv [incr index]] }
            --out { set out [lindex $argv [incr index]] }
            default {
                puts stderr "pelgrom: unknown argument '$word'"
                exit 1
            }
        }
    }
    set start [clock milliseconds]
    if {[catch {pelgrom::run $out $jobs} result]} {
        puts stderr "pelgrom: $result"
        exit 1
    }
    dict for {device rows} [dict get $result deviations] {
        foreach row $rows {
            lassign $row width length sigma_vt sigma_beta
            puts [format "pelgrom: %s W = %g L = %g sigma(dVT) = %.3f mV sigma(dbeta/beta) = %.3f %%" \
                $device $width $length [expr {1e3 * $sigma_vt}] [expr {100 * $sigma_beta}]]
        }
    }
    dict for {device pair} [dict get $result coefficients] {
        puts [format "pelgrom: %s A_VT = %.3f mV um, A_beta = %.3f %% um" $device {*}$pair]
    }
    puts [format "pelgrom: %s written in %.1f s" [file join $out pelgrom.tsv] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}
