# Operating point, small-signal values and noise terms of the FCICON core
# with the source resistors and low-voltage mirror inputs of the review's
# R22, at one locked corner, from the device tables and the resistors as
# ngspice simulates them.

source [file join [file dirname [file normalize [info script]]] reference.tcl]
source [file join [file dirname [file normalize [info script]]] equations.tcl]

namespace eval operating {
    variable folder [file join $reference::root build sizing resistors]
    variable resistances [dict create]

    # the table's finger width in um
    variable table_width 5.0

    # gate oxide capacitance of the 1.8 V devices, 4.1 nm of oxide
    variable oxide_f_per_um2 8.4e-15

    # bisection steps of the solvers
    variable steps 24

    # rounds of the loop between the pair and nodes a and b
    variable rounds 6
}

# Values of the resistors of a sizing at a corner, in one ngspice run per
# corner and set of lengths.
proc operating::resistors {corner_name sizing} {
    variable folder
    variable resistances

    # every resistor of the sizing
    set wanted {}
    dict for {name entry} $sizing {
        if {[string match res_* [dict get $entry type]]} {
            lappend wanted [list [dict get $entry type] [dict get $entry length]]
        }
    }
    set wanted [lsort -unique $wanted]
    set missing {}
    foreach item $wanted {
        if {![dict exists $resistances [list $corner_name {*}$item]]} {
            lappend missing $item
        }
    }

    # one run of the missing ones
    if {[llength $missing]} {
        set values [reference::run_resistors $corner_name [file join $folder $corner_name] resistors $missing]
        foreach item $missing value $values {
            dict set resistances [list $corner_name {*}$item] $value
        }
    }

    # values by entry name
    set result [dict create]
    dict for {name entry} $sizing {
        if {[string match res_* [dict get $entry type]]} {
            dict set result $name [dict get $resistances \
                [list $corner_name [dict get $entry type] [dict get $entry length]]]
        }
    }
    return $result
}

# A device longer than the tables reach is read as one of the longest
# length with its width scaled to the same W/L, a long-channel estimate.
proc operating::entry {state name} {
    set entry [dict get $state sizing $name]
    set longest [lindex [dict get $state tables [dict get $entry type] lengths] end]
    if {[dict get $entry length] > $longest} {
        dict set entry width [expr {double([dict get $entry width]) * $longest / [dict get $entry length]}]
        dict set entry length $longest
    }
    return $entry
}

# A voltage held to the span of one axis of a table
proc operating::inside {table axis value} {
    set values [dict get $table $axis]
    return [expr {max(min($value, [lindex $values end]), [lindex $values 0])}]
}

# Current of one device of a sizing entry (one unit) at gate, drain and
# source-bulk voltages measured from its source, magnitudes for a PMOS.
proc operating::current {state name vgs vds {vsb 0}} {
    variable table_width
    set entry [entry $state $name]
    set table [dict get $state tables [dict get $entry type]]
    if {$vds < 0} {
        return 0.0
    }
    set vds [expr {min($vds, [lindex [dict get $table vds] end])}]
    set vgs [inside $table vgs $vgs]
    set vsb [inside $table vsbs $vsb]
    return [expr {[lookup::current $table [dict get $state temp] [dict get $entry length] $vsb $vgs $vds]
        * [dict get $entry width] / $table_width}]
}

# Gate voltage of one unit at a current, from its source
proc operating::gate {state name current vds {vsb 0}} {
    variable table_width
    set entry [entry $state $name]
    set table [dict get $state tables [dict get $entry type]]
    if {$vds ne "diode"} {
        set vds [inside $table vds $vds]
    }
    set vsb [inside $table vsbs $vsb]
    return [lookup::vgs_at_current $table [dict get $state temp] [dict get $entry length] $vsb $vds \
        [expr {$current * $table_width / [dict get $entry width]}]]
}

# Small-signal values of one unit at its terminal voltages
proc operating::small_signal {state name vgs vds {vsb 0}} {
    variable table_width
    set entry [entry $state $name]
    set table [dict get $state tables [dict get $entry type]]
    set vds [inside $table vds $vds]
    set vsb [inside $table vsbs $vsb]
    set vgs [inside $table vgs $vgs]
    set scale [expr {[dict get $entry width] / $table_width}]
    set result [dict create]
    foreach {key column} {gm gm_s gmbs gmbs_s gds gds_s cgs cgs_f cgg cgg_f sid sid} {
        dict set result $key [expr {$scale * [lookup::value $table $column [dict get $state temp] \
            [dict get $entry length] $vsb $vgs $vds]}]
    }
    set id [expr {$scale * [lookup::current $table [dict get $state temp] [dict get $entry length] $vsb $vgs $vds]}]
    dict set result id $id

    # Vdsat from the usual estimate 2 ID / gm
    dict set result vdsat [expr {2.0 * $id / max([dict get $result gm], 1e-12)}]
    return $result
}

# Current of a unit with its source resistor, for a gate and a drain
# measured from the rail. The source node is found by bisection.
proc operating::degenerated {state name gate drain} {
    variable steps
    set resistance [dict get $state resistances R[string range $name 1 end]]
    set low 0.0
    set high [expr {max(0.0, min($gate, $drain))}]
    for {set step 0} {$step < $steps} {incr step} {
        set source [expr {($low + $high) / 2}]
        set device [current $state $name [expr {$gate - $source}] [expr {$drain - $source}] $source]
        if {$device > $source / $resistance} {
            set low $source
        } else {
            set high $source
        }
    }
    set source [expr {($low + $high) / 2}]
    return [dict create current [expr {$source / $resistance}] source $source]
}

# Gate of a degenerated diode at a current, from the rail
proc operating::degenerated_diode {state name current} {
    set resistance [dict get $state resistances R[string range $name 1 end]]
    set source [expr {$current * $resistance}]
    return [expr {$source + [gate $state $name $current diode $source]}]
}

# Gate of a degenerated unit that carries a current at a drain, from the rail
proc operating::degenerated_gate {state name current drain} {
    set resistance [dict get $state resistances R[string range $name 1 end]]
    set source [expr {$current * $resistance}]
    return [expr {$source + [gate $state $name $current [expr {$drain - $source}] $source]}]
}

# Noise current of a degenerated unit at its drain, with the resistor's
# thermal noise, and its output conductance
proc operating::degenerated_noise {state name gate drain} {
    set resistance [dict get $state resistances R[string range $name 1 end]]
    set point [degenerated $state $name $gate $drain]
    set source [dict get $point source]
    set values [small_signal $state $name [expr {$gate - $source}] [expr {$drain - $source}] $source]
    set gm [expr {[dict get $values gm] + [dict get $values gmbs]}]
    set density [equations::term_density [dict get $state kelvin] 0 [dict create kind source \
        sid_a2_hz [dict get $values sid] gm_s $gm rs_ohm $resistance]]
    set conductance [expr {[dict get $values gds] / (1.0 + ($gm + [dict get $values gds]) * $resistance)}]
    return [dict merge $values [dict create density $density output_conductance $conductance \
        current [dict get $point current] source $source]]
}

proc operating::state {sizing corner_name} {
    set corner [reference::corner $corner_name]
    set process [dict get $corner process]
    set tables [dict create]
    foreach type {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
        dict set tables $type [reference::table $process $type]
    }
    return [dict create sizing $sizing tables $tables temp [dict get $corner temp] \
        kelvin [expr {[dict get $corner temp] + 273.15}] vdd [dict get $corner vdd] \
        resistances [resistors $corner_name $sizing] corner $corner_name]
}

# Operating point at a corner with vref on the output. Voltages are from vss;
# PMOS helpers work on drops from vdd.
proc operating::point {sizing corner_name vref} {
    variable rounds
    variable steps
    set state [state $sizing $corner_name]
    set vdd [dict get $state vdd]
    set resistances [dict get $state resistances]

    # reference and its mirrors
    set reference [dict get [reference::solve $corner_name [dict get $resistances Rr]] current]
    set mirror_drop [gate $state Mr3 $reference diode]
    set nbias 0.6
    set pdrop 0.6
    for {set round 0} {$round < $rounds} {incr round} {
        set feed [current $state Mb1 $mirror_drop [expr {$vdd - $nbias}]]
        set nbias [degenerated_diode $state Mb2 $feed]
        set copy [dict get [degenerated $state Mb3 $nbias [expr {$vdd - $pdrop}]] current]
        set pdrop [degenerated_diode $state Mb4 $copy]
    }

    # plain lines
    set plain_feed [current $state Mb10 $mirror_drop [expr {$vdd - 0.6}]]
    set nplain [gate $state Mb11 $plain_feed diode]
    set plain_copy [current $state Mb13 $nplain [expr {$vdd - 0.8}]]
    set pplain_drop [gate $state Mb15 $plain_copy diode]

    # cascode gates from the half units
    set pc_sink [dict get [degenerated $state Mb12 $nbias 0.6] current]
    set pc_high [expr {$vdd - [degenerated_diode $state Mb9 $pc_sink] - $pc_sink * [dict get $resistances Ra]}]
    set pc_gate [expr {$pc_high - $pc_sink * [dict get $resistances Rc]}]
    set nc_source [dict get [degenerated $state Mb16 $pdrop [expr {$vdd - 1.0}]] current]
    set nc_gate [expr {[degenerated_diode $state Mb14 $nc_source] + $nc_source * [dict get $resistances Rb]}]

    # low-voltage mirror bias currents
    set lv_n [dict get [degenerated $state Mb17 $pdrop [expr {$vdd - 0.9}]] current]
    set lv_p [dict get [degenerated $state Mb18 $nbias 0.6] current]

    # replica: middle node, then the gates of the pair
    set unit_p [current $state Mb5 $pplain_drop 0.4]
    set sink [current $state Mb19 $nplain 0.6]
    set replica_n [expr {[dict get $sizing Mb5 units] * $unit_p - $sink}]
    set replica_p [current $state Mb6 $nplain 0.2]
    set follower [expr {[current $state Mb7 $nplain 0.7] + $replica_p - $replica_n}]
    if {$replica_n <= 0 || $follower <= 0} {
        error "$corner_name: the replica's currents do not balance"
    }
    set set_current [current $state Mb8 $pplain_drop 0.7]
    set set_low [expr {$set_current * [dict get $resistances Rd]}]
    set mid_set [expr {[gate $state Md $set_current diode $set_low] + $set_low}]
    set mid 0.7
    for {set round 0} {$round < $rounds} {incr round} {
        set mid [expr {$mid_set - [gate $state Mf $follower [expr {$vdd - $mid}] $mid]}]
    }
    set rep_drain $pc_gate
    for {set round 0} {$round < $rounds} {incr round} {
        set rep_drain [expr {$pc_gate + [gate $state Mrk $sink 0.3 [expr {$vdd - $rep_drain}]]}]
    }
    set vgn [expr {$mid + [gate $state Mrn $replica_n [expr {$rep_drain - $mid}] $mid]}]
    set vgp [expr {$mid - [gate $state Mrp $replica_p diode]}]

    # The leakage loop holds outb at balance, so the pair's currents differ
    # by what the two sides' sources and low-voltage biases differ. The
    # cascodes and level shifters are solved at 0.2 V of VDS at least, as
    # early rounds may hand them less than they have in the end.
    set node_a [expr {$vdd - 0.45}]
    set node_b 0.45
    set n2 0.4
    set p2 [expr {$vdd - 0.45}]
    for {set round 0} {$round < $rounds} {incr round} {
        set source_p [degenerated $state Mp1 $pdrop [expr {$vdd - $node_a}]]
        set source_n [degenerated $state Mn1 $nbias $node_b]
        set total_p [expr {[dict get $sizing Mp1 units] * [dict get $source_p current]}]
        set total_n [expr {[dict get $sizing Mn1 units] * [dict get $source_n current]}]
        set offset [expr {$total_p - $total_n + $lv_n - $lv_p}]

        # input node where Mni carries Mpi's current plus the offset
        set low [expr {$node_b + 0.01}]
        set high [expr {$node_a - 0.01}]
        for {set step 0} {$step < $steps} {incr step} {
            set input [expr {($low + $high) / 2}]
            set ni [current $state Mni [expr {$vgn - $input}] [expr {$node_a - $input}] $input]
            set pi [current $state Mpi [expr {$input - $vgp}] [expr {$input - $node_b}]]
            if {$ni - $pi > $offset} {
                set low $input
            } else {
                set high $input
            }
        }
        # early rounds may start far off, so a starved branch is held at a
        # tenth of its source until the last round
        set branch_n [expr {max($total_p - $ni, 0.1 * $total_p)}]
        set branch_p [expr {max($total_n - $pi, 0.1 * $total_n)}]
        set node_a [expr {$pc_gate + [gate $state Mpc $branch_n [expr {max($node_a - $n2, 0.2)}] [expr {$vdd - $node_a}]]}]
        set node_b [expr {$nc_gate - [gate $state Mnc $branch_p [expr {max($p2 - $node_b, 0.2)}] $node_b]}]

        # mirror inputs
        set unit_n [expr {($branch_n + $lv_n) / [dict get $sizing Mn2 units]}]
        set unit_p [expr {($branch_p + $lv_p) / [dict get $sizing Mp2 units]}]
        set n2_gate [degenerated_gate $state Mn2 $unit_n $n2]
        set p2_drop [degenerated_gate $state Mp2 $unit_p [expr {$vdd - $p2}]]
        set n2 [expr {$nc_gate - [gate $state Mln $lv_n [expr {max($n2_gate - $n2, 0.2)}] $n2]}]
        set p2 [expr {$pc_high + [gate $state Mlp $lv_p [expr {max($p2 - ($vdd - $p2_drop), 0.2)}] [expr {$vdd - $p2}]]}]
    }

    if {$total_p - $ni <= 0 || $total_n - $pi <= 0} {
        error "$corner_name: the input pair takes all of I_total"
    }

    # The leakage loop's fixed source units and the sink that lcc steers
    # supply what the pair leaves over at the input node. The sink's gate is
    # found where its current is the source's less that.
    set feedback {}
    if {[dict exists $sizing Mfp]} {
        set wanted [expr {$pi - $ni}]
        set source [expr {[dict get $sizing Mfp units]
            * [dict get [degenerated $state Mfp $pdrop [expr {$vdd - $input}]] current]}]
        set sink [expr {$source - $wanted}]
        if {$sink <= 0} {
            error "$corner_name: the leakage loop's source units give less than the input node needs"
        }
        set lcc [degenerated_gate $state Mfn $sink $input]
        set feedback [dict create lcc $lcc source $source sink $sink]
    }
    return [dict create state $state reference $reference unit_p [dict get $source_p current] \
        unit_n [dict get $source_n current] total_p $total_p total_n $total_n input_n $ni input_p $pi \
        branch_n $branch_n branch_p $branch_p lv_n $lv_n lv_p $lv_p offset $offset \
        in $input a $node_a b $node_b n2 $n2 p2 $p2 n2_gate $n2_gate p2_drop $p2_drop \
        pc_gate $pc_gate pc_high $pc_high nc_gate $nc_gate nbias $nbias nplain $nplain pdrop $pdrop vgn $vgn vgp $vgp mid $mid \
        vref $vref mirror_drop $mirror_drop feedback $feedback replica_n $replica_n replica_p $replica_p unit_mirror_n $unit_n unit_mirror_p $unit_p]
}

# Margins beyond Vdsat in V of the folded stack at the operating point, the
# output devices with the output moved by a swing either way.
proc operating::margins {point swing} {
    set state [dict get $point state]
    set vdd [dict get $state vdd]
    dict with point {}
    set result [dict create]

    # degenerated units
    foreach {name gate drain} [list Mp1 $pdrop [expr {$vdd - $a}] Mn1 $nbias $b \
            Mn2 $n2_gate $n2 Mp2 $p2_drop [expr {$vdd - $p2}] \
            Mn3 $n2_gate [expr {$vref - $swing}] Mp3 $p2_drop [expr {$vdd - $vref - $swing}]] {
        set unit [degenerated $state $name $gate $drain]
        set source [dict get $unit source]
        set values [operating::small_signal $state $name [expr {$gate - $source}] [expr {$drain - $source}] $source]
        dict set result $name [expr {$drain - $source - [dict get $values vdsat]}]
    }

    # plain devices
    foreach {name vgs vds vsb} [list \
            Mni [expr {$vgn - $in}] [expr {$a - $in}] $in \
            Mpi [expr {$in - $vgp}] [expr {$in - $b}] 0 \
            Mpc [expr {$a - $pc_gate}] [expr {$a - $n2}] [expr {$vdd - $a}] \
            Mnc [expr {$nc_gate - $b}] [expr {$p2 - $b}] $b \
            Mln [expr {$nc_gate - $n2}] [expr {$n2_gate - $n2}] $n2 \
            Mlp [expr {$p2 - $pc_high}] [expr {$p2 - ($vdd - $p2_drop)}] [expr {$vdd - $p2}]] {
        set values [operating::small_signal $state $name $vgs $vds $vsb]
        dict set result $name [expr {$vds - [dict get $values vdsat]}]
    }
    return $result
}

# Slope factor n of a device type in weak inversion, from the highest gm/ID
# of its longest table at the corner's temperature
proc operating::slope_factor {state type} {
    set table [dict get $state tables $type]
    set length [lindex [dict get $table lengths] end]
    set thermal_v [expr {$equations::boltzmann_j_per_k * [dict get $state kelvin] / $equations::electron_c}]
    set highest 0.0
    foreach vgs [dict get $table vgs] {
        set current [lookup::current $table [dict get $state temp] $length 0 $vgs 0.5]
        if {$current > 1e-15} {
            set ratio [expr {[lookup::value $table gm_s [dict get $state temp] $length 0 $vgs 0.5] / $current}]
            set highest [expr {max($highest, $ratio)}]
        }
    }
    if {$highest <= 0} {
        error "$type: no gm/ID in the table to take the slope factor from"
    }
    return [expr {1.0 / ($highest * $thermal_v)}]
}

# Capacitance in F of a capacitor entry: a MIM plate, or the gate of a MOS
# with source, drain and bulk on one rail, taken at its full oxide
# capacitance, as its line holds it in inversion.
proc operating::capacitance {entry} {
    variable oxide_f_per_um2
    set type [dict get $entry type]
    if {[string match cap_mim_* $type]} {
        return [equations::mim_capacitance [dict get $entry width] [dict get $entry length]]
    }
    if {$type ni {nfet_01v8_lvt pfet_01v8_lvt}} {
        error "no capacitance rule for a capacitor of type $type"
    }
    return [expr {[dict get $entry units] * [dict get $entry width] * [dict get $entry length] * $oxide_f_per_um2}]
}

# Small-signal figures and noise terms at the operating point
proc operating::signal {point} {
    set state [dict get $point state]
    set vdd [dict get $state vdd]
    set sizing [dict get $state sizing]
    dict with point {}

    # input pair
    set ni [small_signal $state Mni [expr {$vgn - $in}] [expr {$a - $in}] $in]
    set pi [small_signal $state Mpi [expr {$in - $vgp}] [expr {$in - $b}] 0]
    set gms_ni [expr {[dict get $ni gm] + [dict get $ni gmbs] + [dict get $ni gds]}]
    set gms_pi [expr {[dict get $pi gm] + [dict get $pi gds]}]

    # the six devices and the low-voltage biases
    set terms {}
    foreach {name gate drain} [list Mp1 $pdrop [expr {$vdd - $a}] Mn1 $nbias $b \
            Mn2 $n2_gate $n2 Mp2 $p2_drop [expr {$vdd - $p2}] \
            Mn3 $n2_gate $vref Mp3 $p2_drop [expr {$vdd - $vref}] \
            Mb17 $pdrop 0.5 Mb18 $nbias 0.6] {
        set values [degenerated_noise $state $name $gate $drain]
        lappend terms [list $name [expr {[dict get $sizing $name units] * [dict get $values density]}]]
        set $name $values
    }
    # the leakage loop's feedback pair at the input node
    if {[dict size $feedback]} {
        foreach {name gate drain} [list Mfp $pdrop [expr {$vdd - $in}] Mfn [dict get $feedback lcc] $in] {
            lappend terms [list $name [expr {[dict get $sizing $name units]
                * [dict get [degenerated_noise $state $name $gate $drain] density]}]]
        }
    }

    set output_conductance [expr {[dict get $sizing Mn3 units] * [dict get $Mn3 output_conductance]
        + [dict get $sizing Mp3 units] * [dict get $Mp3 output_conductance]}]

    # Mirror poles: the gates of all three arrays, charged through the input
    # units' degenerated transconductance. Each side carries the share of the
    # signal that its input device takes.
    set poles {}
    foreach {input arrays} {Mn2 {Mn2 Mn3 Mn4} Mp2 {Mp2 Mp3 Mp4}} {
        set values [set $input]
        set capacitance 0.0
        foreach array $arrays {
            set capacitance [expr {$capacitance + [dict get $sizing $array units] * [dict get $values cgg]}]
        }
        set transconductance [expr {[dict get $sizing $input units] * [dict get $values gm]
            / (1.0 + ([dict get $values gm] + [dict get $values gmbs])
            * [dict get $state resistances R[string range $input 1 end]])}]
        lappend poles [expr {$capacitance / $transconductance}]
    }
    set share [expr {$gms_ni / ($gms_ni + $gms_pi)}]
    set mirror_pole [expr {$share * [lindex $poles 0] + (1.0 - $share) * [lindex $poles 1]}]

    # Bias network: the diode's and its feed's noise at the gate line, each
    # line behind its RC filter, copied by the units of Mn1 and Mp1. The
    # filter resistor's own thermal noise is kept apart, because ngspice
    # gives the body of res_xhigh_po none and only the noise bench's
    # injectors let a bench see it.
    set kelvin [dict get $state kelvin]
    set four_kt [expr {4.0 * $equations::boltzmann_j_per_k * $kelvin}]
    set bias {}
    set lines {}
    foreach {line diode feed filter capacitor units gate drain} [list \
            n Mb2 Mb1 Rf1 Cf1 Mn1 $nbias $b p Mb4 Mb3 Rf2 Cf2 Mp1 $pdrop [expr {$vdd - $a}]] {
        set diode_values [degenerated_noise $state $diode $gate $gate]
        set impedance [expr {[dict get $state resistances R[string range $diode 1 end]]
            + 1.0 / ([dict get $diode_values gm] + [dict get $diode_values gmbs])}]
        if {$feed eq "Mb1"} {
            set feed_values [small_signal $state Mb1 $mirror_drop [expr {$vdd - $nbias}]]
            set feed_density [dict get $feed_values sid]
            set feed_gain [expr {[dict get $feed_values id] / $reference}]
        } else {
            set feed_values [degenerated_noise $state $feed $nbias [expr {$vdd - $pdrop}]]
            set feed_density [dict get $feed_values density]
            set feed_gain [expr {[dict get $feed_values gm] / (1.0 + ([dict get $feed_values gm]
                + [dict get $feed_values gmbs]) * [dict get $state resistances R[string range $feed 1 end]])}]
        }
        set devices [expr {([dict get $diode_values density] + $feed_density) * $impedance * $impedance}]
        set resistor [expr {$four_kt * [dict get $state resistances $filter]}]
        set unit [set $units]
        set transconductance [expr {[dict get $sizing $units units] * [dict get $unit gm]
            / (1.0 + ([dict get $unit gm] + [dict get $unit gmbs])
            * [dict get $state resistances R[string range $units 1 end]])}]
        set gate_capacitance [expr {[capacitance [dict get $sizing $capacitor]]
            + [dict get $sizing $units units] * [dict get $unit cgg]}]
        set corner [expr {1.0 / (2.0 * acos(-1) * [dict get $state resistances $filter] * $gate_capacitance)}]
        lappend bias [dict create line $line filter $filter density [expr {$devices * $transconductance ** 2}] \
            filter_density [expr {$resistor * $transconductance ** 2}] corner_hz $corner]
        dict set lines $line [dict create impedance $impedance transconductance $transconductance \
            feed_gain $feed_gain corner_hz $corner]
    }

    # Rr's noise current moves the reference, and through Mb1 the n line and
    # through Mb3 the p line. Equal changes of Mn1 and Mp1 cancel at the
    # output, so only the difference of the two copies counts. It is taken
    # behind the mean of the two filters.
    set n_line [dict get $lines n]
    set p_line [dict get $lines p]
    set n_gate [expr {[dict get $n_line feed_gain] * [dict get $n_line impedance]}]
    set p_gate [expr {$n_gate * [dict get $p_line feed_gain] * [dict get $p_line impedance]}]
    set difference [expr {$n_gate * [dict get $n_line transconductance]
        - $p_gate * [dict get $p_line transconductance]}]
    set reference_noise [dict create density [expr {$four_kt / [dict get $state resistances Rr]
        * $difference ** 2}] corner_hz [expr {([dict get $n_line corner_hz] + [dict get $p_line corner_hz]) / 2}]]

    # The replica's gate filters: a gate's noise moves the input node as a
    # series voltage of the gate's share of the pair's gms.
    set gates {}
    set gms [expr {$gms_ni + $gms_pi}]
    foreach {filter capacitor values} [list Rf3 Cf3 $ni Rf4 Cf4 $pi] {
        set resistance [dict get $state resistances $filter]
        set capacitance [expr {[capacitance [dict get $sizing $capacitor]] + [dict get $values cgg]}]
        lappend gates [dict create filter $filter \
            density [expr {$four_kt * $resistance * ([dict get $values gm] / $gms) ** 2}] \
            corner_hz [expr {1.0 / (2.0 * acos(-1) * $resistance * $capacitance)}]]
    }

    # The leakage loop's integrator: its sink's degenerated gm, the sense
    # resistor, the capacitance and the slope factor of its pair
    set integrator {}
    if {[dict size $feedback]} {
        set sink [degenerated_noise $state Mfn [dict get $feedback lcc] $in]
        set sink_gm [expr {[dict get $sink gm] / (1.0 + ([dict get $sink gm] + [dict get $sink gmbs])
            * [dict get $state resistances Rfn])}]
        set capacitance 0.0
        foreach capacitor {Ci Cj} {
            set capacitance [expr {$capacitance + [equations::mim_capacitance \
                [dict get $sizing $capacitor width] [dict get $sizing $capacitor length]]}]
        }
        # The tail's two long devices in series are read as one of twice
        # the length, and each side of the pair takes half of it.
        set slope [slope_factor $state [dict get $sizing Ma1 type]]
        set tail_state $state
        dict set tail_state sizing Ma5 length [expr {[dict get $sizing Ma5 length] + [dict get $sizing Ma6 length]}]
        set tail [current $tail_state Ma5 $nplain 0.3]
        set thermal_v [expr {$equations::boltzmann_j_per_k * $kelvin / $equations::electron_c}]
        set integrator [dict create slope_factor $slope \
            sink_gm_s $sink_gm sense_ohm [dict get $state resistances Rbs] capacitance_f $capacitance \
            ratio [expr {double([dict get $sizing Mn3 units]) / [dict get $sizing Mn4 units]}] \
            tail_a $tail transconductance_s [expr {$tail / 2.0 / ($slope * $thermal_v)}]]
    }

    return [dict create ni $ni pi $pi gms_ni $gms_ni gms_pi $gms_pi terms $terms bias $bias \
        reference_noise $reference_noise gates $gates integrator $integrator \
        output_conductance $output_conductance mirror_pole_s $mirror_pole mirror_poles_s $poles]
}
