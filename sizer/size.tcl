# Predictions of the FCICON core at the specification's corners, and the
# trade over the source resistors, vref, R_L and Ci/Cdet.

set size_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $size_root tables lookup.tcl]
source [file join $size_root layout params.tcl]
source [file join $size_root sizer spec.tcl]
source [file join $size_root sizer equations.tcl]
source [file join $size_root sizer chain.tcl]
source [file join $size_root sizer reference.tcl]
source [file join $size_root sizer operating.tcl]
source [file join $size_root sizer largesignal.tcl]
source [file join $size_root sizer area.tcl]

namespace eval size {
    variable root $::size_root

    # output pole, R_L times the output capacitance
    variable output_pole_s 18e-9

    # targets, with room left for the benches
    variable gain_min_mv 1.6
    variable enc_max_e 5000
    variable enc_margin 0.9

    # The trade's margin beyond Vdsat. 2 ID / gm lies 20 to 50 mV above
    # BSIM's Vdsat in this core, so 20 mV here is about 50 mV in simulation.
    variable margin_min_v 0.02

    # column input range that the output may use at full scale
    variable column_range {0.68 1.16}

    # The trade's choices
    # The electrical choices hold only the point that the channel's benches
    # confirmed. Near it the model's gain and margins lie too low to tell the
    # nearby points apart.
    variable ratios {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}
    variable source_lengths {21.6}
    variable nmirror_lengths {20}
    variable pmirrors {{16 8}}
    variable filters {{96 20 4}}
    variable vrefs {0.86}
    variable loads {15e3}
    variable paper_ratio [expr {1.0 / 3}]

    # res_xhigh_po bodies whose noise the predictions give one by one
    variable resistor_columns {R_L Rf1 Rf2 Rf3 Rf4 Rr}

    # resistors that share the source family's length, and the half units
    variable source_family {Rp1 Rn1 Rb2 Rb3 Rb4 Rfp}
    variable half_family {Rb9 Rb12 Rb14 Rb16 Rb17 Rb18}
}

proc size::total_width {entry} {
    return [expr {[dict get $entry width] * [dict get $entry units]}]
}

# R_L at a corner: the xhigh_po resistor's value there against typical
proc size::load_at {corner_name load_ohm} {
    return [expr {$load_ohm * [reference::resistance $corner_name] / [reference::resistance tt]}]
}

# Operating point and small-signal figures of one sizing at one corner, with
# the output held at vref. The design's vref and R_L are applied later.
proc size::corner_state {sizing corner_name vref} {
    set point [operating::point $sizing $corner_name $vref]
    return [dict create point $point signal [operating::signal $point] corner $corner_name]
}

# Predictions of one corner state for a design: vref and R_L.
proc size::evaluate {corner_state specification design} {
    variable output_pole_s
    set conditions [dict get $specification conditions]
    set corner_name [dict get $corner_state corner]
    set point [dict get $corner_state point]
    set signal [dict get $corner_state signal]
    set vref [dict get $design vref]
    dict set point vref $vref
    set load_ohm [load_at $corner_name [dict get $design load_ohm]]
    set output_f [expr {$output_pole_s / [dict get $design load_ohm]}]
    set kelvin [dict get $point state kelvin]

    # input and output
    set ri [equations::input_resistance [dict get $signal gms_ni] [dict get $signal gms_pi]]
    set ci [equations::input_capacitance [dict get $signal ni cgs] [dict get $signal pi cgs]]
    set ro [expr {1.0 / [dict get $signal output_conductance]}]
    set load [equations::parallel_resistance $load_ohm $ro]

    # chain of the bench
    set capacitance [expr {[dict get $conditions cdet] + $ci}]
    set tau_in [equations::time_constant $ri $capacitance]
    # The mirrors' pole joins the output pole. Two poles far apart act on a
    # pulse about like one of their summed time constants.
    set tau_out [expr {$load * $output_f + [dict get $signal mirror_pole_s]}]
    set channel [chain::channel $load $tau_in $tau_out $capacitance [dict get $conditions tshape]]
    # the gain rows read the output itself, without the ENC weighting, which
    # a triangle of 1 ps leaves out
    set bare [chain::channel $load $tau_in $tau_out $capacitance 1e-12]
    set gain [expr {1e3 * [dict get $conditions qmip] * [chain::peak_per_charge $bare]}]

    # noise
    set after [expr {4.0 * $equations::boltzmann_j_per_k * $kelvin / $load_ohm}]
    set contributions [dict create R_L $after]
    foreach term [dict get $signal terms] {
        lassign $term name density
        set after [expr {$after + $density}]
        dict set contributions $name $density
    }
    set series [equations::series_density_tables [dict get $signal ni sid] [dict get $signal pi sid] \
        [dict get $signal gms_ni] [dict get $signal gms_pi]]
    set enc [chain::enc $channel [dict create input_a2_hz 0.0 after_a2_hz $after series_v2_hz $series]]
    set bias_e 0.0
    set resistors [dict create R_L [expr {[chain::output_rms $channel after [dict get $contributions R_L]]
        / ([chain::peak_per_charge $channel] * $equations::electron_c)}]]
    foreach line [dict get $signal bias] {
        lassign [chain::filtered_enc $channel bias [list [dict get $line density] [dict get $line filter_density]] \
            [dict get $line corner_hz]] devices filter
        set bias_e [expr {sqrt($bias_e ** 2 + $devices ** 2)}]
        dict set resistors [dict get $line filter] $filter
    }
    foreach gate [dict get $signal gates] {
        dict set resistors [dict get $gate filter] [lindex [chain::filtered_enc $channel gate \
            [list [dict get $gate density]] [dict get $gate corner_hz]] 0]
    }
    set reference_noise [dict get $signal reference_noise]
    dict set resistors Rr [lindex [chain::filtered_enc $channel bias \
        [list [dict get $reference_noise density]] [dict get $reference_noise corner_hz]] 0]

    # the leakage loop's integrator, with branch b's output resistance
    # across Rbs
    set integrator_e 0.0
    set integrator [dict get $signal integrator]
    if {[dict size $integrator]} {
        set ratio [dict get $integrator ratio]
        set sense [equations::parallel_resistance [dict get $integrator sense_ohm] [expr {$ratio * $ro}]]
        set integrator_e [chain::power_enc $channel [equations::integrator_noise_v2 $kelvin \
            [dict get $integrator slope_factor] [dict get $integrator sink_gm_s] $ratio $load $sense \
            [dict get $integrator capacitance_f]]]
    }

    # with and without the res_xhigh_po bodies, which only the noise
    # bench's injectors let ngspice see
    set resistors_e 0.0
    foreach value [dict values $resistors] {
        set resistors_e [expr {sqrt($resistors_e ** 2 + $value ** 2)}]
    }
    set without [expr {sqrt(max(0.0, [dict get $enc total] ** 2 - [dict get $resistors R_L] ** 2)
        + $bias_e ** 2 + $integrator_e ** 2)}]
    set total [expr {sqrt($without ** 2 + $resistors_e ** 2)}]

    # margins with the full-scale swing on the output devices
    set swing [expr {1e-3 * $gain * [dict get $conditions qfull] / [dict get $conditions qmip]}]
    set margins [operating::margins $point $swing]
    set tightest [tcl::mathfunc::min {*}[dict values $margins]]

    return [dict create i_total_ua [expr {1e6 * ([dict get $point total_p] + [dict get $point total_n]) / 2}] \
        i_in_ua [expr {1e6 * [dict get $point input_n]}] i_bm_ua [expr {1e6 * [dict get $point branch_n]}] \
        ri_ohm $ri ci_pf [expr {1e12 * $ci}] tau_in_ns [expr {1e9 * $tau_in}] ro_ohm $ro \
        mirror_pole_ns [expr {1e9 * [dict get $signal mirror_pole_s]}] \
        gain_mv $gain enc_e $total enc_series_e [dict get $enc series] enc_after_e [dict get $enc after] \
        enc_bias_e $bias_e enc_integrator_e $integrator_e enc_resistors_e $resistors_e enc_without_resistors_e $without \
        resistors $resistors contributions $contributions margins $margins margin_min_v $tightest \
        swing_v $swing vref $vref load_ohm [dict get $design load_ohm] output_f $output_f \
        node_in [dict get $point in] node_a [dict get $point a] node_b [dict get $point b] \
        loop_offset_ua [expr {1e6 * [dict get $point offset]}]]
}

# Predictions of one sizing at one corner for a design
proc size::predict {sizing specification corner_name design} {
    return [evaluate [corner_state $sizing $corner_name [dict get $design vref]] $specification $design]
}

# The sizing with the input pair and its replica scaled by a factor. The
# finger width moves and the finger counts stay, so the pair stays exactly
# five times its replica on both sides.
proc size::scaled {sizing factor} {
    foreach name {Mni Mpi Mrn Mrp} {
        set entry [dict get $sizing $name]
        set fingers [dict get $entry fingers]
        set finger [expr {max(0.42, round(100.0 * [dict get $entry width] / $fingers * $factor) / 100.0)}]
        dict set entry width [format %g [expr {round(100.0 * $finger * $fingers) / 100.0}]]
        dict set sizing $name $entry
    }
    return $sizing
}

# Segments of a resistor: two, or four once each can be 3 um long, the
# shortest segment whose extracted length the layout knows.
proc size::segments {length} {
    if {$length < 6} {
        error "a source resistor of $length um is shorter than two segments of 3 um"
    }
    return [expr {$length < 12 ? 2 : 4}]
}

# The sizing with the source family's, the half units' and the mirrors'
# resistors at given lengths. The half units carry half a unit's current
# and so take twice the length.
proc size::resistors {sizing source nmirror pmirror} {
    variable source_family
    variable half_family
    foreach {names length} [list $source_family $source $half_family [expr {2 * $source}] \
            {Rn2 Rn3 Rn4} $nmirror {Rp2 Rp3 Rp4} $pmirror] {
        foreach name $names {
            dict set sizing $name length [format %g $length]
            dict set sizing $name fingers [segments $length]
        }
    }
    return $sizing
}

# The sizing with PMOS mirror units of a width and with gate filter
# capacitors of a size
proc size::variant {sizing pmirror_width filter} {
    foreach name {Mp2 Mp3 Mp4} {
        dict set sizing $name width [format %g $pmirror_width]
        dict set sizing $name fingers [expr {$pmirror_width > 8 ? 2 : 1}]
    }
    lassign $filter width length fingers
    foreach name {Cf1 Cf2} {
        dict set sizing $name width $width
        dict set sizing $name length $length
        dict set sizing $name fingers $fingers
    }
    return $sizing
}

# Every corner of a sizing for a design, with its worst figures and whether
# it meets the targets. Corner states may be given to spare their solving.
proc size::judge {sizing specification design {states {}}} {
    set corners [dict create]
    set worst_enc 0
    set lowest_gain 1e9
    set tightest 1e9
    set highest 0
    set lowest 1e9
    dict for {name corner} [dict get $specification corners] {
        if {[dict exists $states $name]} {
            set prediction [evaluate [dict get $states $name] $specification $design]
        } else {
            set prediction [predict $sizing $specification $name $design]
        }
        dict set corners $name $prediction
        set worst_enc [expr {max($worst_enc, [dict get $prediction enc_e])}]
        set lowest_gain [expr {min($lowest_gain, [dict get $prediction gain_mv])}]
        set tightest [expr {min($tightest, [dict get $prediction margin_min_v])}]
        set highest [expr {max($highest, [dict get $design vref] + [dict get $prediction swing_v])}]
        set lowest [expr {min($lowest, [dict get $design vref] - [dict get $prediction swing_v])}]
    }
    return [dict create corners $corners worst_enc $worst_enc lowest_gain $lowest_gain \
        margin_min_v $tightest span [list $lowest $highest] \
        faults [faults $lowest_gain $worst_enc $tightest [list $lowest $highest]]]
}

proc size::states {sizing specification vref} {
    set states [dict create]
    foreach name [dict keys [dict get $specification corners]] {
        dict set states $name [corner_state $sizing $name $vref]
    }
    return $states
}

# Targets that the worst corner misses
proc size::faults {lowest_gain_mv worst_enc_e {margin_v 1} {span {}}} {
    variable gain_min_mv
    variable enc_max_e
    variable enc_margin
    variable margin_min_v
    variable column_range
    set result {}
    if {$lowest_gain_mv < $gain_min_mv} {
        lappend result [format "gain %.3f mV under %.2f mV" $lowest_gain_mv $gain_min_mv]
    }
    if {$worst_enc_e > $enc_margin * $enc_max_e} {
        lappend result [format "ENC %.0f e over %.0f e" $worst_enc_e [expr {$enc_margin * $enc_max_e}]]
    }
    if {$margin_v < $margin_min_v} {
        lappend result [format "margin %.0f mV under %.0f mV" [expr {1e3 * $margin_v}] [expr {1e3 * $margin_min_v}]]
    }
    if {[llength $span]} {
        lassign $span low high
        lassign $column_range bottom top
        if {$low < $bottom || $high > $top} {
            lappend result [format "output %.2f to %.2f V outside the column's %.2f to %.2f V" $low $high $bottom $top]
        }
    }
    return $result
}

# How far a verdict falls short of the targets, each miss taken relative to
# a scale of its own and the misses summed. Zero for a verdict that meets them.
proc size::shortfall {verdict} {
    variable gain_min_mv
    variable enc_max_e
    variable enc_margin
    variable margin_min_v
    variable column_range
    set enc_limit [expr {$enc_margin * $enc_max_e}]
    set sum [expr {max(0.0, [dict get $verdict worst_enc] / $enc_limit - 1.0)
        + max(0.0, 1.0 - [dict get $verdict lowest_gain] / $gain_min_mv)
        + max(0.0, ($margin_min_v - [dict get $verdict margin_min_v]) / 0.05)}]
    if {[dict exists $verdict span]} {
        lassign [dict get $verdict span] low high
        lassign $column_range bottom top
        set sum [expr {$sum + max(0.0, $bottom - $low) / 0.05 + max(0.0, $high - $top) / 0.05}]
    }
    return $sum
}

# Of rows that meet nothing in full, the one that falls shortest; the first
# of two equal ones in the order given.
proc size::closest {rows} {
    set best ""
    foreach row $rows {
        if {[dict exists $row error]} {
            continue
        }
        set miss [shortfall [dict get $row verdict]]
        if {$best eq "" || $miss < [dict get $best shortfall]} {
            set best [dict merge $row [dict create shortfall $miss]]
        }
    }
    return $best
}

# Least area among the rows that meet every target; the first of two equal
# areas in the order given.
proc size::choose {rows} {
    set best ""
    foreach row $rows {
        if {[dict exists $row error] || [llength [dict get $row verdict faults]]} {
            continue
        }
        if {$best eq "" || [dict get $row area] < [dict get $best area]} {
            set best $row
        }
    }
    return $best
}

# The electrical choices at the starting pair: source and mirror resistors,
# PMOS mirror units, gate filter capacitors, vref and R_L. Returns one row
# per choice.
proc size::electrical {sizing specification} {
    variable source_lengths
    variable nmirror_lengths
    variable pmirrors
    variable filters
    variable vrefs
    variable loads
    set rows {}
    foreach source $source_lengths {
        foreach nmirror $nmirror_lengths {
            foreach pmirror $pmirrors {
                lassign $pmirror pwidth plength
                foreach filter $filters {
                    set candidate [variant [resistors $sizing $source $nmirror $plength] $pwidth $filter]
                    set choice [dict create source $source nmirror $nmirror pmirror $pmirror filter $filter \
                        sizing $candidate area [area::core $candidate]]
                    if {[catch {states $candidate $specification [lindex $vrefs 0]} states]} {
                        lappend rows [dict merge $choice [dict create error $states \
                            design [dict create vref [lindex $vrefs 0] load_ohm [lindex $loads 0]]]]
                        continue
                    }
                    foreach vref $vrefs {
                        foreach load $loads {
                            set row [dict merge $choice [dict create design [dict create vref $vref load_ohm $load]]]
                            if {[catch {judge $candidate $specification [dict get $row design] $states} verdict]} {
                                dict set row error $verdict
                            } else {
                                dict set row verdict $verdict
                            }
                            lappend rows $row
                        }
                    }
                }
            }
        }
    }
    return $rows
}

# The trade over Ci/Cdet for one design. Returns one row per ratio.
proc size::trade {sizing specification design} {
    variable ratios
    set cdet [dict get $specification conditions cdet]
    set first [predict $sizing $specification tt $design]
    set first_ratio [expr {1e-12 * [dict get $first ci_pf] / $cdet}]
    set rows {}
    foreach ratio $ratios {
        set candidate [scaled $sizing [expr {$ratio / $first_ratio}]]
        if {[catch {judge $candidate $specification $design} verdict]} {
            lappend rows [dict create ratio $ratio sizing $candidate error $verdict]
            continue
        }
        set actual [expr {1e-12 * [dict get $verdict corners tt ci_pf] / $cdet}]
        lappend rows [dict create ratio $ratio actual $actual sizing $candidate verdict $verdict \
            area [area::core $candidate] design $design]
    }
    return $rows
}

# Large-signal check at every corner
# Corner states may be given to spare their solving.
proc size::large_signal {sizing specification design {states {}}} {
    variable output_pole_s
    set conditions [dict get $specification conditions]
    set results [dict create]
    dict for {name corner} [dict get $specification corners] {
        if {[dict exists $states $name]} {
            set state [dict get $states $name]
        } else {
            set state [corner_state $sizing $name [dict get $design vref]]
        }
        set point [dict get $state point]
        set signal [dict get $state signal]
        set process [dict get [reference::corner $name] process]
        set tables [dict create]
        foreach type {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            dict set tables $type [reference::table $process $type]
        }
        set ci [equations::input_capacitance [dict get $signal ni cgs] [dict get $signal pi cgs]]
        set corner_values [dict create name $name process $process \
            temperature_c [dict get $point state temp] supply_v [dict get $point state vdd] \
            total_a [expr {([dict get $point total_p] + [dict get $point total_n]) / 2}] \
            input_a [dict get $point input_n] in_v [dict get $point in] a_v [dict get $point a] \
            b_v [dict get $point b] vref_v [dict get $design vref] \
            load_ohm [load_at $name [dict get $design load_ohm]] \
            output_f [expr {$output_pole_s / [dict get $design load_ohm]}] \
            cdet_f [dict get $conditions cdet] ci_f $ci sizing $sizing tables $tables \
            resistances [dict get $point state resistances]]
        if {[catch {largesignal::check $corner_values} result]} {
            dict set results $name [dict create error $result]
        } else {
            dict set results $name $result
        }
    }
    set judged [dict filter $results script {name result} {expr {![dict exists $result error]}}]
    if {[dict size $judged] != [dict size $results]} {
        set failed [dict filter $results script {name result} {dict exists $result error}]
        set verdict [list 0 "the check failed at [join [dict keys $failed] {, }]:\
            [dict get [lindex [dict values $failed] 0] error]"]
    } else {
        set verdict [largesignal::accept $judged]
    }
    return [dict create results $results verdict $verdict]
}

proc size::write_table {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by tclsh sizer/size.tcl."
    puts $channel [join $header \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

proc size::prediction_rows {verdict} {
    variable resistor_columns
    set rows {}
    dict for {name prediction} [dict get $verdict corners] {
        lappend rows [list $name [format %.1f [dict get $prediction ri_ohm]] [format %.3g [dict get $prediction ro_ohm]] \
            [format %.3f [dict get $prediction gain_mv]] [format %.0f [dict get $prediction enc_e]] \
            [format %.0f [dict get $prediction enc_without_resistors_e]] \
            [format %.0f [dict get $prediction enc_integrator_e]] \
            {*}[lmap resistor $resistor_columns {format %.0f [dict get $prediction resistors $resistor]}] \
            [format %.2f [dict get $prediction tau_in_ns]] [format %.2f [dict get $prediction ci_pf]] \
            [format %.1f [dict get $prediction i_total_ua]] [format %.1f [dict get $prediction i_in_ua]] \
            [format %.1f [dict get $prediction i_bm_ua]] [format %.0f [expr {1e3 * [dict get $prediction margin_min_v]}]] \
            [format %.3f [dict get $prediction vref]] [format %.0f [dict get $prediction load_ohm]]]
    }
    return $rows
}

# The specification of a limits file, whose corners the reference module
# takes too, with its detector pulse and weighting given to the chain
proc size::specification {limits tables} {
    set specification [spec::read $limits $tables]
    set reference::limits $limits
    chain::configure [dict get $specification conditions]
    return $specification
}

proc size::run {sizing_path out {limits {}}} {
    variable root
    variable paper_ratio
    variable resistor_columns
    if {$limits eq ""} {
        set limits $spec::limits
    }
    set specification [specification $limits [file join $root build tables]]
    set sizing [params::read $sizing_path]
    set report [list "starting sizing: [file tail $sizing_path]"]

    # tables and resistor runs of every corner, side by side
    set corners [dict get $specification corners]
    reference::preload [lmap corner [dict values $corners] {dict get $corner process}] [dict keys $corners]

    # electrical choices at the starting pair
    set choices [electrical $sizing $specification]
    set rows {}
    foreach row $choices {
        set design [dict get $row design]
        set head [list [dict get $row source] [dict get $row nmirror] [join [dict get $row pmirror] /] \
            [join [dict get $row filter] /] [dict get $design vref] [format %.0f [dict get $design load_ohm]] \
            [format %.0f [dict get $row area]]]
        if {[dict exists $row error]} {
            lappend rows [concat $head - - - no [list [dict get $row error]]]
            continue
        }
        set faults [dict get $row verdict faults]
        lappend rows [concat $head [format %.0f [dict get $row verdict worst_enc]] \
            [format %.3f [dict get $row verdict lowest_gain]] [format %.0f [expr {1e3 * [dict get $row verdict margin_min_v]}]] \
            [expr {[llength $faults] ? "no" : "yes"}] [list [expr {[llength $faults] ? [join $faults {, }] : "-"}]]]
    }
    write_table [file join $out choices.tsv] \
        {source_um nmirror_um pmirror_unit_um/resistor_um filter_w/l/fingers vref_v load_ohm area_um2 worst_enc_e lowest_gain_mv margin_mv meets faults} $rows
    set electrical [choose $choices]
    set label "electrical choice"
    if {$electrical eq ""} {
        set electrical [closest $choices]
        set label [format "no electrical choice meets every target, so the closest (short by %.3f)" \
            [dict get $electrical shortfall]]
    }
    if {$electrical eq ""} {
        error "every electrical choice failed to solve; see choices.tsv"
    }
    set design [dict get $electrical design]
    set start [dict get $electrical sizing]
    lappend report [format "%s: source resistors %s um, mirror resistors %s and %s um,\
        PMOS mirror units %s um wide, gate filters %s, vref %.2f V, R_L %.0f Ohm" $label \
        [dict get $electrical source] [dict get $electrical nmirror] [lindex [dict get $electrical pmirror] 1] \
        [lindex [dict get $electrical pmirror] 0] [join [dict get $electrical filter] /] \
        [dict get $design vref] [dict get $design load_ohm]]

    # the trade over Ci/Cdet
    set trade [trade $start $specification $design]
    set rows {}
    foreach row $trade {
        if {[dict exists $row error]} {
            lappend rows [list [dict get $row ratio] - - - - no "[dict get $row error]"]
            continue
        }
        set faults [dict get $row verdict faults]
        lappend rows [list [dict get $row ratio] [format %.3f [dict get $row actual]] [format %.0f [dict get $row area]] \
            [format %.0f [dict get $row verdict worst_enc]] [format %.3f [dict get $row verdict lowest_gain]] \
            [expr {[llength $faults] ? "no" : "yes"}] [expr {[llength $faults] ? [join $faults {, }] : "-"}]]
    }
    write_table [file join $out pareto.tsv] {ci_cdet ci_cdet_actual area_um2 worst_enc_e lowest_gain_mv meets faults} $rows
    set chosen [choose $trade]
    if {$chosen eq ""} {
        lappend report "trade: no Ci/Cdet from [lindex $size::ratios 0] to [lindex $size::ratios end] meets every target;\
            the starting pair stays"
        set final $start
    } else {
        set final [dict get $chosen sizing]
        lappend report "trade: least area at Ci/Cdet = [dict get $chosen ratio]"
    }
    set states [states $final $specification [dict get $design vref]]
    set final_verdict [judge $final $specification $design $states]

    # The large-signal check judges the chosen point last, as it takes a
    # transient of every charge at every corner.
    set large [large_signal $final $specification $design $states]
    lassign [dict get $large verdict] accepted reason
    if {!$accepted} {
        dict lappend final_verdict faults "large-signal check: $reason"
    }
    set rows {}
    dict for {name result} [dict get $large results] {
        if {[dict exists $result error]} {
            lappend rows [list $name - - - [dict get $result error]]
            continue
        }
        lappend rows [list $name [format %.3f [dict get $result inl_pct]] \
            [format %.2f [expr {1e6 * [dict get $result lowest_branch_a]}]] \
            [format %.2f [expr {0.25e6 * [dict get $result bm_a]}]] [format %.3f [dict get $result highest_v]]]
    }
    write_table [file join $out largesignal.tsv] {corner inl_pct lowest_branch_ua quarter_bm_ua highest_v} $rows
    lappend report "large-signal check: $reason"
    if {[llength [dict get $final_verdict faults]]} {
        lappend report "the chosen point misses: [join [dict get $final_verdict faults] {, }]"
    }
    lappend report [format "the paper's Ci/Cdet is %.3f" $paper_ratio]

    # predictions of the chosen sizing
    set verdict $final_verdict
    write_table [file join $out predictions.tsv] \
        [list corner ri_ohm ro_ohm gain_mv enc_e enc_without_resistors_e enc_integrator_e \
            {*}[lmap resistor $resistor_columns {string cat enc_ [string tolower [string map {_ {}} $resistor]] _e}] tau_in_ns ci_pf i_total_ua i_in_ua i_bm_ua margin_mv vref_v load_ohm] \
        [prediction_rows $verdict]
    dict for {name prediction} [dict get $verdict corners] {
        lappend report [format "  %-8s Ri %6.1f Ohm  Ro %8.3g Ohm  gain %.3f mV  ENC %5.0f e (%5.0f e without the resistors)  tau_in %.2f ns  margin %3.0f mV" $name \
            [dict get $prediction ri_ohm] [dict get $prediction ro_ohm] [dict get $prediction gain_mv] \
            [dict get $prediction enc_e] [dict get $prediction enc_without_resistors_e] \
            [dict get $prediction tau_in_ns] [expr {1e3 * [dict get $prediction margin_min_v]}]]
    }

    # the chosen sizing for the writers
    set channel [open [file join $out chosen.tcl] w]
    puts $channel "# Generated by tclsh sizer/size.tcl from [file tail $sizing_path]: the trade's chosen point."
    puts $channel "# Widths and lengths in um. The fingers of a resistor are its segments, an even count."
    puts $channel "#      name  type               width  length  fingers  units"
    dict for {name entry} $final {
        puts $channel [format "device %-5s %-18s %-6s %-7s %-8s %s" $name [dict get $entry type] \
            [dict get $entry width] [dict get $entry length] [dict get $entry fingers] [dict get $entry units]]
    }
    close $channel
    set channel [open [file join $out design.tcl] w]
    puts $channel "# Generated by tclsh sizer/size.tcl: vref, R_L and the output pole of the chosen point."
    puts $channel "vref [dict get $design vref]"
    puts $channel "load_ohm [format %.0f [dict get $design load_ohm]]"
    puts $channel "output_pole_s $size::output_pole_s"
    close $channel
    return [join $report \n]
}

if {[info exists argv0] && [file tail $argv0] eq "size.tcl"} {
    set sizing [file join $size_root sizer first_cut.tcl]
    set out [file join $size_root build sizing]
    set limits ""
    for {set index 0} {$index < [llength $argv]} {incr index} {
        switch -- [lindex $argv $index] {
            --sizing { set sizing [lindex $argv [incr index]] }
            --out { set out [lindex $argv [incr index]] }
            --limits { set limits [lindex $argv [incr index]] }
            default {
                puts stderr "size: unknown argument '[lindex $argv $index]'"
                exit 1
            }
        }
    }
    if {[catch {size::run $sizing $out $limits} report]} {
        puts stderr "size: $report"
        exit 1
    }
    puts $report
}
