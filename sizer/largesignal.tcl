# Large-signal check of the FCICON core at one corner, for INL at full scale
# and the current left in the cascode branches. It is the transient of the
# table model that "arlfrontsizer architecture" asks for in its sections "The
# amplifier channel" and "First cut", after findings R1, R16 and R21 of
# "Design review of the plan".
#
# Two nodes are integrated in time. The input node V carries cdet + Ci and
# meets the input pair, whose gates are frozen. The output Vo carries C_out
# and R_L to vref and is driven by branch a, whose mirrors copy what the pair
# leaves to Mn2 and Mp2. The detector current i_det counts positive when it
# flows into `in`, so
#
#   (cdet + Ci) dV/dt = i_det + I_ni(V) - I_pi(V) - I_leak
#   C_out dVo/dt      = I_mp3(I_total - I_pi(V), Vo) - I_mn3(I_total - I_ni(V), Vo) - (Vo - vref) / R_L
#
# A positive charge raises V, which turns Mni down and Mpi up, so Mn3 sinks
# more, Mp3 sources less and the output falls. The channel inverts, as the
# plan's measurement definitions require.

source [file join [file dirname [file normalize [info script]]] .. tables lookup.tcl]
source [file join [file dirname [file normalize [info script]]] chain.tcl]

namespace eval largesignal {
    variable kit sky130A
    variable table_types {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}

    # keys of a corner
    variable numbers {temperature_c supply_v total_a input_a in_v a_v b_v vref_v load_ohm output_f cdet_f ci_f}
    variable positives {supply_v total_a input_a load_ohm output_f cdet_f}
    variable non_negatives {ci_f}

    # charges of the fit, -8 to 8 steps of 50 fC
    variable charge_step_c 50e-15
    variable charge_steps 8

    # limits on a sizing
    variable inl_limit_pct 0.8
    variable branch_fraction 0.25

    # time step and the longest run
    variable step_s 0.05e-9
    variable duration_s 150e-9

    # grids of the precomputed curves
    variable input_window_v 0.2
    variable input_step_v 1e-3
    variable output_window_v 0.45
    variable output_step_v 0.01
    variable mirror_points 16

    variable bisections 60
}

# The tables of one process by device type, as tables/sweep.tcl writes them.
proc largesignal::load_tables {folder process {types {}}} {
    variable kit
    variable table_types
    if {![llength $types]} {
        set types $table_types
    }
    set tables [dict create]
    foreach type $types {
        dict set tables $type [lookup::load [file join $folder $process $type.tsv] $kit $process $type]
    }
    return $tables
}

# Device types of the signal path of a sizing.
proc largesignal::sizing_types {sizing} {
    set result {}
    foreach name {Mni Mpi Mn2 Mn3 Mp2 Mp3} {
        if {![dict exists $sizing $name]} {
            error "the sizing has no $name"
        }
        set type [dict get $sizing $name type]
        if {$type ni $result} {
            lappend result $type
        }
    }
    return $result
}

# A corner's value, refused when it is missing or no finite number.
proc largesignal::field {corner key} {
    variable numbers
    variable positives
    variable non_negatives
    set name [expr {[dict exists $corner name] ? [dict get $corner name] : "?"}]
    if {![dict exists $corner $key]} {
        error "corner $name gives no $key"
    }
    set value [dict get $corner $key]
    if {$key in $positives} {
        if {[catch {equations::positive $key $value} value]} {
            error "corner $name: $value"
        }
    } elseif {$key in $non_negatives} {
        if {[catch {equations::non_negative $key $value} value]} {
            error "corner $name: $value"
        }
    } elseif {$key in $numbers} {
        if {[catch {equations::number $key $value} value]} {
            error "corner $name: $value"
        }
    }
    return $value
}

# One device of the sizing with its table and its factor on the table's
# width. Fingers split a device's width and leave the factor alone.
proc largesignal::device {corner name} {
    variable kit
    set label [field $corner name]
    set sizing [field $corner sizing]
    if {![dict exists $sizing $name]} {
        error "corner $label: the sizing has no $name"
    }
    set entry [dict get $sizing $name]
    set type [dict get $entry type]
    set tables [field $corner tables]
    if {![dict exists $tables $type]} {
        error "corner $label: no table of $type is loaded for $name"
    }
    set table [dict get $tables $type]
    set process [field $corner process]
    foreach {key wanted} [list kit $kit corner $process device $type] {
        if {![dict exists $table $key] || [dict get $table $key] ne $wanted} {
            error "corner $label: the table given for $name is no $kit $process $type table"
        }
    }
    set scale [expr {[dict get $entry width] * [dict get $entry units] / double([dict get $table width])}]
    return [dict create name $name table $table length [dict get $entry length] scale $scale \
        temperature [field $corner temperature_c]]
}

proc largesignal::span {device axis} {
    set points [dict get $device table $axis]
    return [list [lindex $points 0] [lindex $points end]]
}

# Drain current and gate voltage of a device of the sizing, from its table,
# with the device's name on any refusal.
proc largesignal::current {device vsb vgs vds} {
    set table [dict get $device table]
    if {[catch {lookup::current $table [dict get $device temperature] [dict get $device length] \
            $vsb $vgs $vds} value]} {
        error "[dict get $device name] at VSB [format %.4f $vsb] V, VGS [format %.4f $vgs] V,\
            VDS [format %.4f $vds] V: $value"
    }
    return [expr {$value * [dict get $device scale]}]
}

proc largesignal::gate {device vsb vds wanted} {
    set table [dict get $device table]
    if {[catch {lookup::vgs_at_current $table [dict get $device temperature] [dict get $device length] \
            $vsb $vds [expr {$wanted / [dict get $device scale]}]} value]} {
        error "[dict get $device name]: $value"
    }
    return $value
}

# Mirrors with a source resistor in every unit, for a corner that gives the
# resistors' values. The input array's gate, from its rail, for a current;
# its units are held at the saturated VDS of the tables' reach below.
namespace eval largesignal {
    variable input_unit_vds 0.3
    variable unit_bisections 30
}

proc largesignal::units {corner device} {
    return [dict get [field $corner sizing] [dict get $device name] units]
}

proc largesignal::resistor {corner device} {
    set name R[string range [dict get $device name] 1 end]
    set resistances [dict get $corner resistances]
    if {![dict exists $resistances $name]} {
        error "corner [field $corner name]: no value of $name, the source resistor of [dict get $device name]"
    }
    return [dict get $resistances $name]
}

proc largesignal::degenerated_gate {corner device current} {
    variable input_unit_vds
    set units [units $corner $device]
    set unit [expr {$current / $units}]
    set source [expr {$unit * [resistor $corner $device]}]
    return [expr {$source + [gate $device $source $input_unit_vds $current]}]
}

# The array's current for a gate and a drain from its rail, each unit's
# source node found where the unit's current meets the resistor's. The
# bracket closes by false position with the Illinois step, which takes a
# handful of table reads where bisection took thirty, and the result
# agrees with bisection's to its 30th step.
proc largesignal::degenerated_current {corner device gate drain} {
    variable unit_bisections
    set units [units $corner $device]
    set resistance [resistor $corner $device]
    set low 0.0
    set high [expr {max(0.0, min($gate, $drain, [lindex [span $device vsbs] 1]))}]
    set width [expr {$high / (1 << $unit_bisections)}]
    set f_low [unit_excess $device $units $resistance $gate $drain $low]
    set f_high [unit_excess $device $units $resistance $gate $drain $high]
    if {$f_low <= 0} {
        return 0.0
    }
    if {$f_high >= 0} {
        return [expr {$units * $high / $resistance}]
    }
    set side 0
    for {set step 0} {$step < 4 * $unit_bisections && $high - $low > $width} {incr step} {
        set source [expr {$low + ($high - $low) * $f_low / ($f_low - $f_high)}]
        if {$source <= $low || $source >= $high} {
            set source [expr {($low + $high) / 2}]
        }
        set f [unit_excess $device $units $resistance $gate $drain $source]
        if {$f > 0} {
            set low $source
            set f_low $f
            if {$side == 1} {
                set f_high [expr {$f_high / 2}]
            }
            set side 1
        } elseif {$f < 0} {
            set high $source
            set f_high $f
            if {$side == -1} {
                set f_low [expr {$f_low / 2}]
            }
            set side -1
        } else {
            set low $source
            set high $source
        }
    }
    return [expr {$units * ($low + $high) / 2 / $resistance}]
}

# Unit current less resistor current
proc largesignal::unit_excess {device units resistance gate drain source} {
    set vds [expr {$drain - $source}]
    set unit [expr {$vds <= 0 ? 0.0 : [current $device $source [expr {$gate - $source}] \
        [expr {min($vds, [lindex [span $device vds] 1])}]] / $units}]
    return [expr {$unit - $source / $resistance}]
}

# The tightest of several bounds {value reason ...}.
proc largesignal::tightest {bounds which} {
    set best {}
    foreach {value reason} $bounds {
        if {$best eq "" || ($which eq "low" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $reason]
        }
    }
    return $best
}

# I_ni(V) and I_pi(V) on a fine grid of V around the node's target, with
# both gates set so that each device carries I_in there.
proc largesignal::input_curves {corner linear} {
    variable input_window_v
    variable input_step_v
    set label [field $corner name]
    set v0 [field $corner in_v]
    set a [field $corner a_v]
    set b [field $corner b_v]
    set input [field $corner input_a]
    set ni [device $corner Mni]
    set pi [device $corner Mpi]

    # gates
    if {[catch {
        set vgn [expr {$v0 + [gate $ni $v0 [expr {$a - $v0}] $input]}]
        set vgp [expr {$v0 - [gate $pi 0 [expr {$v0 - $b}] $input]}]
    } message]} {
        error "corner $label: $message"
    }

    # window that both tables cover
    lassign [span $ni vgs] gate_low gate_high
    lassign [span $ni vsbs] body_low body_high
    lassign [span $ni vds] drain_low drain_high
    lassign [span $pi vgs] pgate_low pgate_high
    lassign [span $pi vds] pdrain_low pdrain_high
    lassign [span $pi vsbs] pbody_low
    if {$pbody_low > 0} {
        error "corner $label: the table of Mpi starts at VSB $pbody_low V and has no VSB of 0"
    }
    set low [tightest [list \
        [expr {$v0 - $input_window_v}] "the edge of the curves" \
        [expr {$vgn - $gate_high}] "Mni's VGS leaves its table" \
        $body_low "Mni's VSB leaves its table" \
        [expr {$a - $drain_high}] "Mni's VDS leaves its table" \
        [expr {$vgp + $pgate_low}] "Mpi's VSG leaves its table" \
        [expr {$b + $pdrain_low}] "Mpi's VSD leaves its table"] low]
    set high [tightest [list \
        [expr {$v0 + $input_window_v}] "the edge of the curves" \
        [expr {$vgn - $gate_low}] "Mni's VGS leaves its table" \
        $body_high "Mni's VSB leaves its table" \
        [expr {$a - $drain_low}] "Mni's VDS leaves its table" \
        [expr {$vgp + $pgate_high}] "Mpi's VSG leaves its table" \
        [expr {$b + $pdrain_high}] "Mpi's VSD leaves its table"] high]

    # grid through the target
    set below [expr {int(floor(($v0 - [lindex $low 0]) / $input_step_v + 1e-9))}]
    set above [expr {int(floor(([lindex $high 0] - $v0) / $input_step_v + 1e-9))}]
    if {$below < 1} {
        error "corner $label: the input node's target $v0 V lies where [lindex $low 1]"
    }
    if {$above < 1} {
        error "corner $label: the input node's target $v0 V lies where [lindex $high 1]"
    }
    set first [expr {$v0 - $below * $input_step_v}]
    set ni_list {}
    set pi_list {}
    for {set index -$below} {$index <= $above} {incr index} {
        set v [expr {min([lindex $high 0], max([lindex $low 0], $v0 + $index * $input_step_v))}]
        lappend ni_list [current $ni $v [expr {$vgn - $v}] [expr {$a - $v}]]
        lappend pi_list [current $pi 0 [expr {$v - $vgp}] [expr {$v - $b}]]
    }

    # straight lines with the slopes at the target
    if {$linear} {
        set ni_slope [expr {([lindex $ni_list $below+1] - [lindex $ni_list $below-1]) / (2 * $input_step_v)}]
        set pi_slope [expr {([lindex $pi_list $below+1] - [lindex $pi_list $below-1]) / (2 * $input_step_v)}]
        set ni_at [lindex $ni_list $below]
        set pi_at [lindex $pi_list $below]
        set ni_list {}
        set pi_list {}
        for {set index -$below} {$index <= $above} {incr index} {
            lappend ni_list [expr {$ni_at + $ni_slope * $index * $input_step_v}]
            lappend pi_list [expr {$pi_at + $pi_slope * $index * $input_step_v}]
        }
    }

    return [dict create vgn_v $vgn vgp_v $vgp input_first_v $first input_step_v $input_step_v \
        input_count [llength $ni_list] ni_a $ni_list pi_a $pi_list \
        input_low_v $first input_low_reason [lindex $low 1] \
        input_high_v [expr {$first + ([llength $ni_list] - 1) * $input_step_v}] \
        input_high_reason [lindex $high 1]]
}

# Output current of branch a over the current into each mirror diode and
# Vo, kept as the ratio to the diode current on a grid of both. The diode's
# VGS comes from its table at VDS = VGS, and Mn3 and Mp3 see Vo and
# vdd - Vo, so their output conductance and Mp3's headroom are in the ratio.
proc largesignal::output_curves {corner linear} {
    variable output_window_v
    variable output_step_v
    variable mirror_points
    set label [field $corner name]
    set vdd [field $corner supply_v]
    set vref [field $corner vref_v]
    set total [field $corner total_a]
    set n2 [device $corner Mn2]
    set n3 [device $corner Mn3]
    set p2 [device $corner Mp2]
    set p3 [device $corner Mp3]

    # output window that both tables cover
    lassign [span $n3 vds] n_low n_high
    lassign [span $p3 vds] p_low p_high
    foreach device [list $n2 $n3 $p2 $p3] {
        lassign [span $device vsbs] body_low
        if {$body_low > 0} {
            error "corner $label: the table of [dict get $device name] has no VSB of 0"
        }
    }
    set low [tightest [list [expr {$vref - $output_window_v}] "the edge of the curves" \
        $n_low "Mn3's VDS leaves its table" [expr {$vdd - $p_high}] "Mp3's VSD leaves its table"] low]
    set high [tightest [list [expr {$vref + $output_window_v}] "the edge of the curves" \
        $n_high "Mn3's VDS leaves its table" [expr {$vdd - $p_low}] "Mp3's VSD leaves its table"] high]
    set count [expr {int(floor(([lindex $high 0] - [lindex $low 0]) / $output_step_v + 1e-9)) + 1}]
    if {$count < 2 || $vref <= [lindex $low 0] || $vref >= [lindex $low 0] + ($count - 1) * $output_step_v} {
        error "corner $label: vref $vref V leaves no output window inside the tables"
    }
    set first [lindex $low 0]

    # ratios at k I_total / points for k = 1 to points
    set current_step [expr {$total / double($mirror_points)}]
    set ratios [dict create]
    set degenerated [dict exists $corner resistances]
    foreach side {n p} diode [list $n2 $p2] out [list $n3 $p3] {
        set list {}
        for {set k 1} {$k <= $mirror_points} {incr k} {
            set wanted [expr {$k * $current_step}]
            if {$linear} {
                lappend list {*}[lrepeat $count 1.0]
                continue
            }
            if {$degenerated} {
                if {[catch {degenerated_gate $corner $diode $wanted} gate]} {
                    error "corner $label: $gate"
                }
                for {set j 0} {$j < $count} {incr j} {
                    set vo [expr {$first + $j * $output_step_v}]
                    set drain [expr {$side eq "n" ? $vo : $vdd - $vo}]
                    lappend list [expr {[degenerated_current $corner $out $gate $drain] / $wanted}]
                }
                continue
            }
            if {[catch {gate $diode 0 diode $wanted} vgs]} {
                error "corner $label: $vgs"
            }
            for {set j 0} {$j < $count} {incr j} {
                set vo [expr {$first + $j * $output_step_v}]
                set vds [expr {$side eq "n" ? $vo : $vdd - $vo}]
                lappend list [expr {[current $out 0 $vgs $vds] / $wanted}]
            }
        }
        dict set ratios $side $list
    }

    return [dict create output_first_v $first output_step_v $output_step_v output_count $count \
        output_low_reason [lindex $low 1] output_high_reason [lindex $high 1] \
        mirror_step_a $current_step mirror_count $mirror_points \
        ratio_n [dict get $ratios n] ratio_p [dict get $ratios p]]
}

# I_ni and I_pi at V, or an error once V leaves the curves.
proc largesignal::pair {curves v} {
    set x [expr {($v - [dict get $curves input_first_v]) / [dict get $curves input_step_v]}]
    set last [expr {[dict get $curves input_count] - 1}]
    if {$x < -1e-9 || $x > $last + 1e-9} {
        input_error $curves $v
    }
    set index [expr {min($last - 1, max(0, int(floor($x))))}]
    set fraction [expr {$x - $index}]
    set ni [dict get $curves ni_a]
    set pi [dict get $curves pi_a]
    return [list \
        [expr {[lindex $ni $index] + $fraction * ([lindex $ni $index+1] - [lindex $ni $index])}] \
        [expr {[lindex $pi $index] + $fraction * ([lindex $pi $index+1] - [lindex $pi $index])}]]
}

proc largesignal::input_error {curves v} {
    if {$v < [dict get $curves input_first_v]} {
        set edge [dict get $curves input_low_v]
        set reason [dict get $curves input_low_reason]
    } else {
        set edge [dict get $curves input_high_v]
        set reason [dict get $curves input_high_reason]
    }
    error "corner [dict get $curves name]: the input node reached [format %.6f $v] V, past\
        [format %.6f $edge] V, where $reason"
}

proc largesignal::output_error {curves vo} {
    set first [dict get $curves output_first_v]
    if {$vo < $first} {
        set edge $first
        set reason [dict get $curves output_low_reason]
    } else {
        set edge [expr {$first + ([dict get $curves output_count] - 1) * [dict get $curves output_step_v]}]
        set reason [dict get $curves output_high_reason]
    }
    error "corner [dict get $curves name]: the output reached [format %.6f $vo] V, past\
        [format %.6f $edge] V, where $reason"
}

# Output current of one mirror of branch a for a diode current and Vo.
# Outside the current grid the nearest ratio holds.
proc largesignal::mirror {curves side diode vo} {
    set y [expr {($vo - [dict get $curves output_first_v]) / [dict get $curves output_step_v]}]
    set count [dict get $curves output_count]
    if {$y < -1e-9 || $y > $count - 1 + 1e-9} {
        output_error $curves $vo
    }
    set j [expr {min($count - 2, max(0, int(floor($y))))}]
    set fy [expr {$y - $j}]
    set z [expr {$diode / [dict get $curves mirror_step_a] - 1}]
    set k [expr {min([dict get $curves mirror_count] - 2, max(0, int(floor($z))))}]
    set fz [expr {min(1.0, max(0.0, $z - $k))}]
    set ratios [dict get $curves ratio_$side]
    set at [expr {$k * $count + $j}]
    set next [expr {$at + $count}]
    set ratio [expr {(1 - $fz) * ((1 - $fy) * [lindex $ratios $at] + $fy * [lindex $ratios $at+1])
        + $fz * ((1 - $fy) * [lindex $ratios $next] + $fy * [lindex $ratios $next+1])}]
    return [expr {$diode * $ratio}]
}

# What branch a sends into vref with the input node at V.
proc largesignal::balance {curves v} {
    lassign [pair $curves $v] ni pi
    set total [dict get $curves total_a]
    set vref [dict get $curves vref_v]
    return [expr {[mirror $curves p [expr {$total - $pi}] $vref] - [mirror $curves n [expr {$total - $ni}] $vref]}]
}

# What branch a sends into the output node at Vo, net of R_L.
proc largesignal::output {curves mn2 mp2 vo} {
    return [expr {[mirror $curves p $mp2 $vo] - [mirror $curves n $mn2 $vo]
        - ($vo - [dict get $curves vref_v]) / [dict get $curves load_ohm]}]
}

# The rest point. The leakage loop holds outb, a quarter copy of outa, at
# vref, so at rest branch a balances at vref. The frozen loop current is
# whatever the pair then leaves over at the input node, and the node sits a
# millivolt or so off its target.
proc largesignal::rest {curves} {
    variable bisections
    set total [dict get $curves total_a]
    set vref [dict get $curves vref_v]
    set low [dict get $curves input_first_v]
    set high [expr {$low + ([dict get $curves input_count] - 1) * [dict get $curves input_step_v]}]
    if {[balance $curves $low] < 0 || [balance $curves $high] > 0} {
        error "corner [dict get $curves name]: branch a balances at vref nowhere between\
            [format %.3f $low] and [format %.3f $high] V on the input node"
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[balance $curves $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v [expr {($low + $high) / 2.0}]
    lassign [pair $curves $v] ni pi

    # The output's own rest point on the interpolated mirrors, which the
    # balance above puts at vref to within its bisection. Starting there
    # keeps the run without charge on its baseline.
    set mn2 [expr {$total - $ni}]
    set mp2 [expr {$total - $pi}]
    set low [expr {$vref - 0.01}]
    set high [expr {$vref + 0.01}]
    if {[output $curves $mn2 $mp2 $low] < 0 || [output $curves $mn2 $mp2 $high] > 0} {
        error "corner [dict get $curves name]: the output rests more than 10 mV from vref"
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[output $curves $mn2 $mp2 $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create rest_in_v $v leak_a [expr {$ni - $pi}] baseline_v [expr {($low + $high) / 2.0}] \
        rest_mn2_a $mn2 rest_mp2_a $mp2]
}

# Everything the time loop reads, computed once per corner.
proc largesignal::curves {corner {linear 0}} {
    set curves [dict merge [input_curves $corner $linear] [output_curves $corner $linear]]
    foreach key {name supply_v total_a input_a vref_v load_ohm output_f cdet_f ci_f} {
        dict set curves $key [field $corner $key]
    }
    dict set curves linear $linear
    return [dict merge $curves [rest $curves]]
}

# The detector current per coulomb on the half steps of the time loop.
proc largesignal::pulse_samples {} {
    variable step_s
    set pulse [chain::detector_pulse]
    set end [lindex $pulse end-1]
    set samples {}
    set segment 0
    for {set n 0} {$n * $step_s / 2.0 <= $end + $step_s} {incr n} {
        set t [expr {$n * $step_s / 2.0}]
        while {$segment < [llength $pulse] / 2 - 2 && $t > [lindex $pulse [expr {2 * $segment + 2}]]} {
            incr segment
        }
        lassign [lrange $pulse [expr {2 * $segment}] [expr {2 * $segment + 3}]] t0 i0 t1 i1
        if {$t >= $end} {
            lappend samples 0.0
        } else {
            lappend samples [expr {$i0 + ($i1 - $i0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# One detector pulse of a charge, integrated with the explicit midpoint rule.
# A run ends once the pulse is over and the output has come back halfway
# from its extreme. With two real poles the response to a pulse of one sign
# has a single extreme, so nothing larger can follow. The loop reads the
# curves as pair and mirror do, written out here because calling them took
# nearly a third of its time.
proc largesignal::response {curves charge} {
    variable step_s
    variable duration_s
    set samples [pulse_samples]
    set last_sample [expr {[llength $samples] - 1}]
    set pulse_end [lindex [chain::detector_pulse] end-1]
    set steps [expr {int(round($duration_s / $step_s))}]
    set h $step_s
    set half [expr {$step_s / 2.0}]

    # curves as locals
    set input_f [expr {[dict get $curves cdet_f] + [dict get $curves ci_f]}]
    foreach key {input_first_v input_step_v input_count ni_a pi_a output_first_v output_step_v
            output_count mirror_step_a mirror_count ratio_n ratio_p total_a leak_a vref_v load_ohm output_f} {
        set $key [dict get $curves $key]
    }
    set input_last [expr {$input_count - 1}]
    set output_last [expr {$output_count - 1}]
    set mirror_last [expr {$mirror_count - 2}]

    # rest
    set v [dict get $curves rest_in_v]
    set vo [dict get $curves baseline_v]
    set baseline $vo
    set lowest $vo
    set highest $vo
    set v_low $v
    set v_high $v
    set mn2_low [dict get $curves rest_mn2_a]
    set mp2_low [dict get $curves rest_mp2_a]
    set peak_time 0.0

    for {set n 0} {$n < $steps} {incr n} {
        set state_v $v
        set state_vo $vo
        set sample [expr {2 * $n}]
        foreach stage {start middle} {
            set detector [expr {$sample > $last_sample ? 0.0 : $charge * [lindex $samples $sample]}]

            # pair
            set x [expr {($state_v - $input_first_v) / $input_step_v}]
            if {$x < -1e-9 || $x > $input_last + 1e-9} {
                input_error $curves $state_v
            }
            set i [expr {min($input_last - 1, max(0, int(floor($x))))}]
            set f [expr {$x - $i}]
            set ni [expr {[lindex $ni_a $i] + $f * ([lindex $ni_a $i+1] - [lindex $ni_a $i])}]
            set pi [expr {[lindex $pi_a $i] + $f * ([lindex $pi_a $i+1] - [lindex $pi_a $i])}]
            set mn2 [expr {$total_a - $ni}]
            set mp2 [expr {$total_a - $pi}]

            # mirrors
            set y [expr {($state_vo - $output_first_v) / $output_step_v}]
            if {$y < -1e-9 || $y > $output_last + 1e-9} {
                output_error $curves $state_vo
            }
            set j [expr {min($output_last - 1, max(0, int(floor($y))))}]
            set fy [expr {$y - $j}]
            set z [expr {$mn2 / $mirror_step_a - 1}]
            set k [expr {min($mirror_last, max(0, int(floor($z))))}]
            set fz [expr {min(1.0, max(0.0, $z - $k))}]
            set at [expr {$k * $output_count + $j}]
            set next [expr {$at + $output_count}]
            set mn3 [expr {$mn2 * ((1 - $fz) * ((1 - $fy) * [lindex $ratio_n $at] + $fy * [lindex $ratio_n $at+1])
                + $fz * ((1 - $fy) * [lindex $ratio_n $next] + $fy * [lindex $ratio_n $next+1]))}]
            set z [expr {$mp2 / $mirror_step_a - 1}]
            set k [expr {min($mirror_last, max(0, int(floor($z))))}]
            set fz [expr {min(1.0, max(0.0, $z - $k))}]
            set at [expr {$k * $output_count + $j}]
            set next [expr {$at + $output_count}]
            set mp3 [expr {$mp2 * ((1 - $fz) * ((1 - $fy) * [lindex $ratio_p $at] + $fy * [lindex $ratio_p $at+1])
                + $fz * ((1 - $fy) * [lindex $ratio_p $next] + $fy * [lindex $ratio_p $next+1]))}]

            # slopes
            set dv [expr {($detector + $ni - $pi - $leak_a) / $input_f}]
            set dvo [expr {($mp3 - $mn3 - ($state_vo - $vref_v) / $load_ohm) / $output_f}]
            if {$stage eq "start"} {
                set mn2_low [expr {min($mn2_low, $mn2)}]
                set mp2_low [expr {min($mp2_low, $mp2)}]
                set state_v [expr {$v + $half * $dv}]
                set state_vo [expr {$vo + $half * $dvo}]
                incr sample
            }
        }
        set v [expr {$v + $h * $dv}]
        set vo [expr {$vo + $h * $dvo}]
        set time [expr {($n + 1) * $h}]

        # extremes
        set v_low [expr {min($v_low, $v)}]
        set v_high [expr {max($v_high, $v)}]
        if {$vo < $lowest} {
            set lowest $vo
            if {$charge > 0} {
                set peak_time $time
            }
        }
        if {$vo > $highest} {
            set highest $vo
            if {$charge < 0} {
                set peak_time $time
            }
        }

        # back halfway after the pulse
        if {$time > $pulse_end} {
            set extreme [expr {$charge > 0 ? $baseline - $lowest : $highest - $baseline}]
            set now [expr {$charge > 0 ? $baseline - $vo : $vo - $baseline}]
            if {$extreme > 0 && $now < $extreme / 2} {
                break
            }
        }
    }
    return [dict create charge_c $charge baseline_v $baseline lowest_v $lowest highest_v $highest \
        peak_s $peak_time lowest_mn2_a $mn2_low lowest_mp2_a $mp2_low \
        input_low_v $v_low input_high_v $v_high]
}

# Least-squares line through the signed amplitudes, and INL as the largest
# residual over the fitted output at full scale.
proc largesignal::fit {charges amplitudes full_scale} {
    set count [llength $charges]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $charges y $amplitudes {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $charges y $amplitudes {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} {
        error "the fitted gain is [format %.4g $slope] V/C, not positive, so the channel does not invert"
    }
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set residuals {}
    set largest 0.0
    foreach x $charges y $amplitudes {
        set residual [expr {$y - ($intercept + $slope * $x)}]
        lappend residuals $residual
        set largest [expr {max($largest, abs($residual))}]
    }
    return [dict create slope_v_per_c $slope intercept_v $intercept residuals_v $residuals \
        inl_pct [expr {100.0 * $largest / ($slope * $full_scale)}]]
}

# The 17 charges at one corner. Options: -linear 1 replaces the pair's
# curves by straight lines and the mirrors by exact copies.
proc largesignal::check {corner args} {
    set linear 0
    foreach {option value} $args {
        switch -- $option {
            -linear { set linear [expr {$value ? 1 : 0}] }
            default { error "unknown option '$option' (known: -linear)" }
        }
    }
    return [evaluate [curves $corner $linear]]
}

# The 17 charges on a corner's curves, and the figures that the sizing
# is judged by.
proc largesignal::evaluate {curves} {
    variable charge_step_c
    variable charge_steps
    set charges {}
    set amplitudes {}
    set mn2_low [dict get $curves rest_mn2_a]
    set mp2_low [dict get $curves rest_mp2_a]
    set v_low [dict get $curves rest_in_v]
    set v_high $v_low
    set highest_v {}
    set peaks {}
    for {set k -$charge_steps} {$k <= $charge_steps} {incr k} {
        set charge [expr {$k * $charge_step_c}]
        lappend charges $charge

        # at rest the output stays on its baseline
        if {$k == 0} {
            lappend amplitudes 0.0
            lappend peaks 0.0
            continue
        }
        set run [response $curves $charge]
        set baseline [dict get $run baseline_v]
        lappend amplitudes [expr {$charge > 0 ? $baseline - [dict get $run lowest_v]
            : $baseline - [dict get $run highest_v]}]
        lappend peaks [dict get $run peak_s]
        set mn2_low [expr {min($mn2_low, [dict get $run lowest_mn2_a])}]
        set mp2_low [expr {min($mp2_low, [dict get $run lowest_mp2_a])}]
        set v_low [expr {min($v_low, [dict get $run input_low_v])}]
        set v_high [expr {max($v_high, [dict get $run input_high_v])}]
        if {$k == -$charge_steps} {
            set highest_v [dict get $run highest_v]
        }
    }

    set result [fit $charges $amplitudes [expr {$charge_steps * $charge_step_c}]]
    set branch [expr {$mn2_low <= $mp2_low ? "Mn2" : "Mp2"}]
    dict set result corner [dict get $curves name]
    dict set result linear [dict get $curves linear]
    dict set result charges_c $charges
    dict set result amplitudes_v $amplitudes
    dict set result peaks_s $peaks
    dict set result baseline_v [dict get $curves baseline_v]
    dict set result highest_v $highest_v
    dict set result lowest_mn2_a $mn2_low
    dict set result lowest_mp2_a $mp2_low
    dict set result lowest_branch $branch
    dict set result lowest_branch_a [expr {min($mn2_low, $mp2_low)}]
    dict set result bm_a [expr {[dict get $curves total_a] - [dict get $curves input_a]}]
    dict set result vgn_v [dict get $curves vgn_v]
    dict set result vgp_v [dict get $curves vgp_v]
    dict set result rest_in_v [dict get $curves rest_in_v]
    dict set result leak_a [dict get $curves leak_a]
    dict set result input_low_v $v_low
    dict set result input_high_v $v_high
    return $result
}

# Verdict on the results of a sizing's corners {corner result ...}: a list
# of 1 or 0 and the reason. The worst INL and the smallest branch current
# against a quarter of each corner's own I_bm decide. A tie goes to the
# corner first in name order, so the verdict does not depend on the order
# given.
proc largesignal::accept {results} {
    variable inl_limit_pct
    variable branch_fraction
    if {![dict size $results]} {
        error "no corner results to judge"
    }
    set inl_corner {}
    set branch_corner {}
    foreach name [lsort [dict keys $results]] {
        set result [dict get $results $name]
        foreach key {inl_pct lowest_branch_a bm_a} {
            if {![dict exists $result $key]} {
                error "the result of corner $name has no $key"
            }
        }
        set inl [dict get $result inl_pct]
        set margin [expr {[dict get $result lowest_branch_a] / ($branch_fraction * [dict get $result bm_a])}]
        if {$inl_corner eq "" || $inl > $worst_inl} {
            set inl_corner $name
            set worst_inl $inl
        }
        if {$branch_corner eq "" || $margin < $worst_margin} {
            set branch_corner $name
            set worst_margin $margin
        }
    }

    set result [dict get $results $branch_corner]
    set branch [expr {[dict exists $result lowest_branch] ? "[dict get $result lowest_branch] " : ""}]
    set current_text [format "smallest branch current %s%.2f uA at %s against a quarter of I_bm, %.2f uA" \
        $branch [expr {[dict get $result lowest_branch_a] * 1e6}] $branch_corner \
        [expr {$branch_fraction * [dict get $result bm_a] * 1e6}]]
    set inl_text [format "INL %.3f %% at %s" $worst_inl $inl_corner]
    set faults {}
    if {$worst_inl > $inl_limit_pct} {
        lappend faults "$inl_text is above $inl_limit_pct %"
    }
    if {$worst_margin < 1} {
        lappend faults "$current_text is too small"
    }
    if {[llength $faults]} {
        return [list 0 [join $faults ", and "]]
    }
    return [list 1 "$inl_text and $current_text"]
}
