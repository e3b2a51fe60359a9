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
source [file join $size_root sizer verify.tcl]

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
    # The pair runs in weak inversion near Ci/Cdet 0.012, so the ratios lie
    # around it and far below the paper's 0.05 to 0.5, where the pair's
    # gates leave the tables.
    variable ratios {0.012 0.018 0.027}
    variable source_lengths {21.6}
    variable nmirror_lengths {20}
    variable pmirrors {{16 8} {16 6}}
    variable filters {{200 16e-12} {400 8e-12} {800 8e-12} {800 16e-12}}
    variable vrefs {0.86}
    variable loads {15e3}
    variable paper_ratio [expr {1.0 / 3}]

    # Gate filters of Mn1 and Mp1, resistor length in um and capacitance in
    # F. A MOS pseudo-resistor held neither line at ss_cold (R25), so each
    # keeps a res_xhigh_po of 20 um segments and the trade sets its length
    # against the line's capacitance. Each line
    # may take a MOS gate on its own rail, which its bias holds in
    # inversion, or a MIM plate, and takes the one of least area.
    variable filter_segment_um 20
    variable filter_types {Cf1 {nfet_01v8_lvt cap_mim_m3_1} Cf2 {pfet_01v8_lvt cap_mim_m3_1}}

    # MOS gate capacitors: fingers at most this wide, at this length
    variable gate_finger_um 24
    variable gate_length_um 20

    # res_xhigh_po bodies whose noise the predictions give one by one
    variable resistor_columns {R_L Rf1 Rf2 Rf3 Rf4 Rr}

    # Crossings of the specification's ranges that the locked corners leave
    # out (R33), each a locked corner with another supply or other passives
    variable crossings {
        ff_hot_1v4      ff_hot  {vdd 1.4}
        ff_hot_1v4_high ff_hot  {vdd 1.4 res high cap high}
        ss_cold_low     ss_cold {res low cap low}
        ss_hot_low      ss_hot  {res low cap low}
    }

    # The trade's bench verification (R24): rounds of candidates up the
    # front, and a count of large-signal checks that it may spend
    variable verify_round 3
    variable verify_rounds 2
    variable large_signal_checks 12

    # benches at two locked corners, and those at the worst two crossings
    variable bench_corners {ss_hot {pulse linearity} ff_hot {noise}}
    variable crossing_benches {linearity noise}

    # caches of a run: the corner states of each DC choice and the
    # large-signal results
    variable solved_states {}
    variable large_signal_results [dict create]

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

    # The leakage loop's crossover, with branch b's output resistance
    # across Rbs. Below it the loop removes the bias lines' noise.
    set loop_hz 0.0
    set integrator [dict get $signal integrator]
    if {[dict size $integrator]} {
        set ratio [dict get $integrator ratio]
        set sense [equations::parallel_resistance [dict get $integrator sense_ohm] [expr {$ratio * $ro}]]
        set loop_hz [equations::loop_crossover [dict get $integrator transconductance_s] \
            [dict get $integrator sink_gm_s] $sense $ratio [dict get $integrator capacitance_f]]
        dict set channel loop_corner_hz $loop_hz
    }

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

    # the leakage loop's integrator
    set integrator_e 0.0
    if {[dict size $integrator]} {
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
        loop_crossover_hz $loop_hz gain_mv $gain enc_e $total enc_series_e [dict get $enc series] enc_after_e [dict get $enc after] \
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

# PMOS mirror units of a width
proc size::variant {sizing pmirror_width} {
    foreach name {Mp2 Mp3 Mp4} {
        dict set sizing $name width [format %g $pmirror_width]
        dict set sizing $name fingers [expr {$pmirror_width > 8 ? 2 : 1}]
    }
    return $sizing
}

# Capacitor entry of a capacitance
proc size::capacitor {type capacitance} {
    variable gate_finger_um
    variable gate_length_um
    if {$capacitance <= 0} {
        error "a capacitor of [format %g $capacitance] F"
    }
    if {[string match cap_mim_* $type]} {
        set side [expr {ceil(10.0 * sqrt($capacitance / ($equations::mim_f_per_um2 * 1.0))) / 10.0}]
        return [dict create type $type width [format %g $side] length [format %g $side] fingers 1 units 1]
    }
    set probe [dict create type $type width 1 length $gate_length_um fingers 1 units 1]
    set width [expr {$capacitance / [operating::capacitance $probe]}]
    set fingers [expr {max(1, int(ceil($width / $gate_finger_um)))}]
    set finger [expr {ceil(100.0 * $width / $fingers) / 100.0}]
    return [dict create type $type width [format %g [expr {round(100.0 * $finger * $fingers) / 100.0}]] \
        length [format %g $gate_length_um] fingers $fingers units 1]
}

# Least-area capacitor type
proc size::capacitor_choice {types capacitance} {
    set best ""
    set areas [dict create]
    foreach type $types {
        set entry [capacitor $type $capacitance]
        set area [area::core [dict create probe $entry]]
        dict set areas $type $area
        if {$best eq "" || $area < [dict get $areas [dict get $best type]]} {
            set best $entry
        }
    }
    return [list $best $areas]
}

# Gate filters of Mn1 and Mp1
proc size::filtered {sizing length capacitance} {
    variable filter_segment_um
    variable filter_types
    set segments [expr {max(2, 2 * int(round($length / (2.0 * $filter_segment_um))))}]
    foreach name {Rf1 Rf2} {
        dict set sizing $name length [format %g $length]
        dict set sizing $name fingers $segments
    }
    dict for {name types} $filter_types {
        dict set sizing $name [lindex [capacitor_choice $types $capacitance] 0]
    }
    return $sizing
}

# Every corner of a sizing for a design, with its worst figures and whether
# it meets the targets. Corner states may be given to spare their solving.
proc size::judge {sizing specification design {states {}}} {
    set corners [dict create]
    set crossings [dict create]
    set worst_enc 0
    set lowest_gain 1e9
    set tightest 1e9
    set highest 0
    set lowest 1e9
    foreach name [judged $specification] {
        if {[dict exists $states $name]} {
            set prediction [evaluate [dict get $states $name] $specification $design]
        } else {
            set prediction [predict $sizing $specification $name $design]
        }
        if {[dict exists $specification corners $name]} {
            dict set corners $name $prediction
        } else {
            dict set crossings $name $prediction
        }
        set worst_enc [expr {max($worst_enc, [dict get $prediction enc_e])}]
        set lowest_gain [expr {min($lowest_gain, [dict get $prediction gain_mv])}]
        set tightest [expr {min($tightest, [dict get $prediction margin_min_v])}]
        set highest [expr {max($highest, [dict get $design vref] + [dict get $prediction swing_v])}]
        set lowest [expr {min($lowest, [dict get $design vref] - [dict get $prediction swing_v])}]
    }
    return [dict create corners $corners crossings $crossings worst_enc $worst_enc lowest_gain $lowest_gain \
        margin_min_v $tightest span [list $lowest $highest] \
        faults [faults $lowest_gain $worst_enc $tightest [list $lowest $highest]]]
}

# Corners the tool judges
proc size::judged {specification} {
    set names [dict keys [dict get $specification corners]]
    if {[dict exists $specification crossings]} {
        lappend names {*}[dict keys [dict get $specification crossings]]
    }
    return $names
}

proc size::states {sizing specification vref} {
    set states [dict create]
    foreach name [judged $specification] {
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

# Least model shortfall first, then area
proc size::nearest {rows} {
    set scored [lmap row $rows {dict merge $row [dict create shortfall [shortfall [dict get $row verdict]]]}]
    return [lsort -command {apply {{a b} {
        foreach key {shortfall area} {
            set x [dict get $a $key]
            set y [dict get $b $key]
            if {$x != $y} {
                return [expr {$x < $y ? -1 : 1}]
            }
        }
        return 0
    }}} $scored]
}

# Corner states of a sizing whose DC point is that of the states given:
# only the gate filters differ, so the signal is worked out again on the
# same point.
proc size::refiltered {states sizing} {
    set result [dict create]
    dict for {name state} $states {
        set point [dict get $state point]
        set inner [dict get $point state]
        dict set inner sizing $sizing
        dict set inner resistances [operating::resistors $name $sizing]
        dict set point state $inner
        dict set state point $point
        dict set state signal [operating::signal $point]
        dict set result $name $state
    }
    return $result
}

# Every candidate of the trade: Ci/Cdet, source and mirror resistors, PMOS
# mirror units, gate filters, vref and R_L. The DC point is solved once for
# each choice of the devices that set it, at the first vref. Returns one row
# per candidate with its model verdict, small-signal only.
proc size::candidates {sizing specification} {
    variable ratios
    variable source_lengths
    variable nmirror_lengths
    variable pmirrors
    variable filters
    variable vrefs
    variable loads
    set cdet [dict get $specification conditions cdet]
    set first [predict $sizing $specification tt [dict create vref [lindex $vrefs 0] load_ohm [lindex $loads 0]]]
    set first_ratio [expr {1e-12 * [dict get $first ci_pf] / $cdet}]
    set rows {}
    set dc_states {}
    foreach ratio $ratios {
        set paired [scaled $sizing [expr {$ratio / $first_ratio}]]
        foreach source $source_lengths {
            foreach nmirror $nmirror_lengths {
                foreach pmirror $pmirrors {
                    lassign $pmirror pwidth plength
                    set base [variant [resistors $paired $source $nmirror $plength] $pwidth]
                    set choice [dict create ratio $ratio source $source nmirror $nmirror pmirror $pmirror]
                    if {[catch {states $base $specification [lindex $vrefs 0]} states]} {
                        lappend rows [dict merge $choice [dict create error $states sizing $base \
                            filter - design [dict create vref [lindex $vrefs 0] load_ohm [lindex $loads 0]]]]
                        continue
                    }
                    dict set choice dc [llength $dc_states]
                    lappend dc_states $states
                    foreach filter $filters {
                        set candidate [filtered $base {*}$filter]
                        if {[catch {refiltered $states $candidate} filtered_states]} {
                            lappend rows [dict merge $choice [dict create error $filtered_states sizing $candidate \
                                filter $filter design [dict create vref [lindex $vrefs 0] load_ohm [lindex $loads 0]]]]
                            continue
                        }
                        set area [area::core $candidate]
                        foreach vref $vrefs {
                            foreach load $loads {
                                set row [dict merge $choice [dict create filter $filter sizing $candidate area $area \
                                    design [dict create vref $vref load_ohm $load]]]
                                if {[catch {judge $candidate $specification [dict get $row design] $filtered_states} verdict]} {
                                    dict set row error $verdict
                                } else {
                                    dict set row verdict $verdict
                                    dict set row actual [expr {1e-12 * [dict get $verdict corners tt ci_pf] / $cdet}]
                                }
                                lappend rows $row
                            }
                        }
                    }
                }
            }
        }
    }
    variable solved_states $dc_states
    return $rows
}

# Corner states of a candidate
proc size::row_states {row specification} {
    variable solved_states
    if {[dict exists $row dc] && [dict get $row dc] < [llength $solved_states]
            && [dict get $row design vref] == [lindex $size::vrefs 0]} {
        return [refiltered [lindex $solved_states [dict get $row dc]] [dict get $row sizing]]
    }
    return [states [dict get $row sizing] $specification [dict get $row design vref]]
}

# A candidate in words
proc size::describe {row} {
    set text [format "Ci/Cdet %s, source resistors %s um, NMOS mirror resistors %s um, PMOS mirror units %s um with %s um,\
        gate filters %s um and %s pF, vref %s V, R_L %.0f Ohm" [dict get $row ratio] [dict get $row source] \
        [dict get $row nmirror] {*}[dict get $row pmirror] [lindex [dict get $row filter] 0] \
        [format %g [expr {1e12 * [lindex [dict get $row filter] 1]}]] [dict get $row design vref] \
        [dict get $row design load_ohm]]
    if {[dict exists $row area]} {
        append text [format ", %.0f um2" [dict get $row area]]
    }
    return $text
}

# A line of candidates.tsv
proc size::candidate_row {row} {
    set design [dict get $row design]
    set filter [dict get $row filter]
    set head [list [dict get $row ratio] [dict get $row source] [dict get $row nmirror] \
        [join [dict get $row pmirror] /] \
        [expr {$filter eq "-" ? "-" : [format "%s/%g" [lindex $filter 0] [expr {1e12 * [lindex $filter 1]}]]}] \
        [dict get $design vref] [format %.0f [dict get $design load_ohm]]]
    if {[dict exists $row error]} {
        return [concat $head - - - - no [list [dict get $row error]]]
    }
    set faults [dict get $row verdict faults]
    return [concat $head [format %.0f [dict get $row area]] [format %.0f [dict get $row verdict worst_enc]] \
        [format %.3f [dict get $row verdict lowest_gain]] [format %.0f [expr {1e3 * [dict get $row verdict margin_min_v]}]] \
        [expr {[llength $faults] ? "no" : "yes"}] [list [expr {[llength $faults] ? [join $faults {, }] : "-"}]]]
}

# Rows on the front of area against worst ENC: least area first, each with
# less ENC than every row before it. Equal areas keep the order given.
proc size::front {rows} {
    set sorted [lsort -command {apply {{a b} {
        expr {[dict get $a area] < [dict get $b area] ? -1 : [dict get $a area] > [dict get $b area] ? 1 : 0}
    }}} $rows]
    set result {}
    set lowest Inf
    foreach row $sorted {
        set enc [dict get $row verdict worst_enc]
        if {$enc < $lowest} {
            lappend result $row
            set lowest $enc
        }
    }
    return $result
}

# Solved and accepted rows
proc size::solved {rows} {
    return [lsearch -all -inline -not -exact [lmap row $rows {expr {[dict exists $row error] ? "-" : $row}}] -]
}

proc size::accepted {rows} {
    set result {}
    foreach row [solved $rows] {
        if {![llength [dict get $row verdict faults]]} {
            lappend result $row
        }
    }
    return $result
}

# The two crossings that the model finds worst for a candidate: the highest
# of large-signal INL and ENC, each against its target. Ties go by name.
proc size::worst_crossings {row specification} {
    variable enc_max_e
    variable enc_margin
    set scores {}
    foreach name [lsort [dict keys [dict get $specification crossings]]] {
        set enc [dict get $row verdict crossings $name enc_e]
        set score [expr {$enc / ($enc_margin * $enc_max_e)}]
        if {[dict exists $row large results $name inl_pct]} {
            set score [expr {max($score, [dict get $row large results $name inl_pct] / $largesignal::inl_limit_pct)}]
        }
        lappend scores [list $name $score]
    }
    return [lmap item [lrange [lsort -real -decreasing -index 1 $scores] 0 1] {lindex $item 0}]
}

# Predictions at every judged corner
proc size::prediction_text {verdict} {
    variable resistor_columns
    set merged [dict create corners [dict merge [dict get $verdict corners] [dict get $verdict crossings]]]
    set lines [list "# Generated by tclsh sizer/size.tcl: the model's predictions of a candidate." \
        [join [list corner ri_ohm ro_ohm gain_mv enc_e enc_without_resistors_e enc_integrator_e \
            {*}[lmap resistor $resistor_columns {string cat enc_ [string tolower [string map {_ {}} $resistor]] _e}] \
            tau_in_ns ci_pf i_total_ua i_in_ua i_bm_ua margin_mv vref_v load_ohm] \t]]
    foreach row [prediction_rows $merged] {
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# Bench figures of one candidate against the tool's targets: the misses and
# their summed shortfall, each relative to its target. A bench that failed is
# a miss of its own.
proc size::bench_verdict {figures} {
    variable gain_min_mv
    variable enc_max_e
    variable enc_margin
    set misses {}
    set shortfall 0.0
    set enc_limit [expr {$enc_margin * $enc_max_e}]
    dict for {key result} $figures {
        lassign $key corner bench
        if {[dict exists $result error]} {
            lappend misses "$bench at $corner failed: [dict get $result error]"
            set shortfall [expr {$shortfall + 1.0}]
            continue
        }
        switch -- $bench {
            pulse {
                set gain [expr {min([dict get $result gain_pos_mv], [dict get $result gain_neg_mv])}]
                if {$gain < $gain_min_mv} {
                    lappend misses [format "gain %.3f mV at %s under %.2f mV" $gain $corner $gain_min_mv]
                    set shortfall [expr {$shortfall + 1.0 - $gain / $gain_min_mv}]
                }
            }
            linearity {
                set inl [dict get $result inl_pct]
                if {$inl > $largesignal::inl_limit_pct} {
                    lappend misses [format "INL %.2f %% at %s over %.2f %%" $inl $corner $largesignal::inl_limit_pct]
                    set shortfall [expr {$shortfall + $inl / $largesignal::inl_limit_pct - 1.0}]
                }
            }
            noise {
                set enc [dict get $result enc_e]
                if {$enc > $enc_limit} {
                    lappend misses [format "ENC %.0f e at %s over %.0f e" $enc $corner $enc_limit]
                    set shortfall [expr {$shortfall + $enc / $enc_limit - 1.0}]
                }
            }
            default {
                error "no target for bench $bench"
            }
        }
    }
    return [dict create misses $misses shortfall $shortfall]
}

# Bench figures in words
proc size::bench_text {figures} {
    set parts {}
    dict for {key result} $figures {
        lassign $key corner bench
        if {[dict exists $result error]} {
            lappend parts "$bench at $corner failed"
            continue
        }
        switch -- $bench {
            pulse { lappend parts [format "gain %.3f/%.3f mV at %s" [dict get $result gain_pos_mv] [dict get $result gain_neg_mv] $corner] }
            linearity { lappend parts [format "INL %.2f %% at %s" [dict get $result inl_pct] $corner] }
            noise { lappend parts [format "ENC %.0f e at %s" [dict get $result enc_e] $corner] }
        }
    }
    return [join $parts ", "]
}

# One round of short benches
proc size::bench_round {rows specification folder first} {
    variable bench_corners
    variable crossing_benches
    set jobs {}
    set plans {}
    set index $first
    foreach row $rows {
        set candidate [file join $folder candidate_$index]
        set plan $bench_corners
        foreach name [worst_crossings $row $specification] {
            dict set plan $name $crossing_benches
        }
        verify::prepare $candidate [dict get $row sizing] [dict get $row design] \
            [prediction_text [dict get $row verdict]] [dict keys $plan]
        dict for {corner benches} $plan {
            foreach bench $benches {
                lappend jobs [list $candidate $corner $bench]
            }
        }
        lappend plans [list $candidate $plan]
        incr index
    }
    set jobs_at_once 2
    if {[info exists ::env(SIZER_JOBS)] && [string is integer -strict $::env(SIZER_JOBS)] && $::env(SIZER_JOBS) > 0} {
        set jobs_at_once $::env(SIZER_JOBS)
    }
    set results [verify::run_jobs $jobs $jobs_at_once $reference::limits]
    set done {}
    foreach row $rows item $plans {
        lassign $item candidate plan
        set figures [dict create]
        dict for {corner benches} $plan {
            foreach bench $benches {
                dict set figures [list $corner $bench] [dict get $results [list $candidate $corner $bench]]
            }
        }
        dict set row folder $candidate
        dict set row figures $figures
        dict set row bench [bench_verdict $figures]
        lappend done $row
    }
    return $done
}

# The walk up the front: the large-signal check on each candidate the model
# accepts, least area first, and the benches on those it passes, in rounds.
# The first candidate whose benches meet every target is chosen. If none
# does, the one of least bench shortfall is kept and its misses listed. If
# the model accepts none, or the check refuses all it takes, the walk takes
# the candidates of least model shortfall instead and refuses none of them.
proc size::verification {rows specification folder} {
    set folder [file normalize $folder]
    file delete -force $folder
    set report {}
    set simulated {}
    set walk [front [accepted $rows]]
    set strict [llength $walk]
    lappend report "trade: [llength [accepted $rows]] candidates meet the model's small-signal targets,\
        [llength $walk] of them on the front of area against ENC"
    if {!$strict} {
        set walk [nearest [solved $rows]]
        lappend report "trade: so the benches take the candidates that the model finds closest to the targets"
    }
    lassign [walk_rounds $walk $strict $specification $folder] chosen simulated lines
    lappend report {*}$lines

    # every candidate refused by the large-signal check: the closest instead
    if {![llength $simulated] && $strict} {
        lappend report "trade: the large-signal check refused every candidate it took, so the benches take\
            the candidates that the model finds closest to the targets"
        lassign [walk_rounds [nearest [solved $rows]] 0 $specification $folder] chosen simulated lines
        lappend report {*}$lines
    }

    set misses {}
    if {![llength $simulated]} {
        error "no candidate reached the benches; see candidates.tsv"
    }
    if {$chosen eq ""} {
        set chosen [lindex [lsort -command {apply {{a b} {
            set x [dict get $a bench shortfall]
            set y [dict get $b bench shortfall]
            expr {$x < $y ? -1 : $x > $y ? 1 : 0}
        }}} $simulated] 0]
        set misses [dict get $chosen bench misses]
        lappend report "trade: no benched candidate meets every target, so the one of least shortfall is kept"
    }

    # every benched candidate with the model's figures and the benches'
    foreach row $simulated {
        set verdict [dict get $row verdict]
        set worst_inl [expr {[dict exists $row large] ? [worst_inl [dict get $row large]] : "-"}]
        if {$row eq $chosen} {
            set outcome "taken"
            if {[llength $misses]} {
                append outcome ", short: [join $misses {; }]"
            }
        } elseif {[llength [dict get $row bench misses]]} {
            set outcome "refused: [join [dict get $row bench misses] {; }]"
        } else {
            set outcome "refused: a candidate of less area passed first"
        }
        lappend report "  candidate [file tail [dict get $row folder]] (round [dict get $row round]): [describe $row]" \
            [format "    model: worst ENC %.0f e, lowest gain %.3f mV, margin %.0f mV, large-signal INL %s" \
                [dict get $verdict worst_enc] [dict get $verdict lowest_gain] [expr {1e3 * [dict get $verdict margin_min_v]}] $worst_inl] \
            "    benches: [bench_text [dict get $row figures]]" \
            "    $outcome"
    }
    return [dict create chosen $chosen report $report simulated $simulated misses $misses]
}

# Rounds of the walk: up to three candidates a round, each through the
# large-signal check and then the short benches, until one passes. A strict
# walk passes over a candidate that the check refuses. Returns the chosen
# row or nothing, the benched rows and the report's lines.
proc size::walk_rounds {walk strict specification folder} {
    variable verify_round
    variable verify_rounds
    variable large_signal_checks
    set report {}
    set simulated {}
    set queue {}
    set checked 0
    set round 0
    set chosen ""
    set walk_index 0
    while {$chosen eq "" && $round < $verify_rounds} {
        # fill a round
        while {[llength $queue] < $verify_round && $walk_index < [llength $walk] && $checked < $large_signal_checks} {
            set row [lindex $walk $walk_index]
            incr walk_index
            incr checked
            set states [row_states $row $specification]
            set large [large_signal [dict get $row sizing] $specification [dict get $row design] $states]
            dict set row large $large
            lassign [dict get $large verdict] accepted reason
            if {$strict && !$accepted} {
                lappend report "  refused by the large-signal check: [describe $row]: $reason"
                continue
            }
            lappend queue $row
        }
        if {![llength $queue]} {
            break
        }
        incr round
        set benched [bench_round $queue $specification $folder [expr {[llength $simulated] + 1}]]
        set queue {}
        foreach row $benched {
            dict set row round $round
            lappend simulated $row
            if {$chosen eq "" && ![llength [dict get $row bench misses]]} {
                set chosen $row
            }
        }
    }
    return [list $chosen $simulated $report]
}

# Worst large-signal INL
proc size::worst_inl {large} {
    set worst -1
    set where -
    dict for {name result} [dict get $large results] {
        if {[dict exists $result inl_pct] && [dict get $result inl_pct] > $worst} {
            set worst [dict get $result inl_pct]
            set where $name
        }
    }
    return [expr {$worst < 0 ? "-" : [format "%.2f %% at %s" $worst $where]}]
}

# Rows of pareto.tsv
proc size::front_rows {rows simulated} {
    set marked [dict create]
    foreach row $simulated {
        dict set marked [dict get $row sizing] [dict get $row design] [list [dict get $row round] \
            [expr {[llength [dict get $row bench misses]] ? "miss" : "pass"}]]
    }
    set front [front [solved $rows]]
    set listed {}
    set result {}
    foreach row [concat $front [lmap row $simulated {dict remove $row large figures bench round folder}]] {
        set key [list [dict get $row sizing] [dict get $row design]]
        if {$key in $listed} {
            continue
        }
        lappend listed $key
        set on_front [expr {[lsearch -exact [lmap item $front {list [dict get $item sizing] [dict get $item design]}] $key] >= 0}]
        lassign [expr {[dict exists $marked {*}$key] ? [dict get $marked {*}$key] : {- -}}] round outcome
        lappend result [list [format %.0f [dict get $row area]] [format %.0f [dict get $row verdict worst_enc]] \
            [format %.3f [dict get $row verdict lowest_gain]] \
            [expr {[llength [dict get $row verdict faults]] ? "no" : "yes"}] [expr {$on_front ? "yes" : "no"}] $round $outcome]
    }
    return [lsort -real -index 0 $result]
}

# Large-signal check at every corner
# Corner states may be given to spare their solving.
proc size::large_signal {sizing specification design {states {}}} {
    variable output_pole_s
    variable large_signal_results
    set conditions [dict get $specification conditions]
    set results [dict create]
    foreach name [judged $specification] {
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
        # The check does not see the gate filters, so candidates that differ
        # only there share its result.
        set key [list $name [dict remove $corner_values sizing tables resistances] \
            [dict remove $sizing Rf1 Rf2 Cf1 Cf2] [dict remove [dict get $corner_values resistances] Rf1 Rf2]]
        if {[dict exists $large_signal_results $key]} {
            dict set results $name [dict get $large_signal_results $key]
            continue
        }
        if {[catch {largesignal::check $corner_values} result]} {
            dict set results $name [dict create error $result]
        } else {
            dict set results $name $result
        }
        dict set large_signal_results $key [dict get $results $name]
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

# Sizing as a parameter file
proc size::sizing_text {sizing what} {
    set lines [list "# Generated by tclsh sizer/size.tcl $what." \
        "# Widths and lengths in um. The fingers of a resistor are its segments, an even count."]
    return [join [concat $lines [write::device_lines $sizing]] \n]\n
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
    variable crossings
    set specification [spec::read $limits $tables]
    set reference::limits $limits
    chain::configure [dict get $specification conditions]
    set judged [dict create]
    foreach {name base changes} $crossings {
        dict set judged $name [reference::add_corner $name $base $changes]
    }
    dict set specification crossings $judged
    return $specification
}

proc size::run {sizing_path out {limits {}}} {
    variable root
    variable paper_ratio
    variable resistor_columns
    if {$limits eq ""} {
        set limits $spec::limits
    }
    set started [clock milliseconds]
    set specification [specification $limits [file join $root build tables]]
    set sizing [params::read $sizing_path]
    set report [list "starting sizing: [file tail $sizing_path]"]

    # tables and resistor runs of every corner, side by side
    set corners [dict merge [dict get $specification corners] [dict get $specification crossings]]
    reference::preload [lmap corner [dict values $corners] {dict get $corner process}] [dict keys $corners]

    # every candidate by the model
    set rows [candidates $sizing $specification]
    write_table [file join $out candidates.tsv] {ci_cdet source_um nmirror_um pmirror_unit_um/resistor_um \
        filter_um/pf vref_v load_ohm area_um2 worst_enc_e lowest_gain_mv margin_mv meets faults} \
        [lmap row $rows {candidate_row $row}]
    set solved [llength [lsearch -all -not [lmap row $rows {dict exists $row error}] 1]]
    lappend report "trade: [llength $rows] candidates, $solved solved by the model"

    # the large-signal check up the front, and the benches in rounds
    set walk [verification $rows $specification [file join $out verify]]
    lappend report {*}[dict get $walk report]
    set chosen [dict get $walk chosen]
    set final [dict get $chosen sizing]
    set design [dict get $chosen design]
    set states [row_states $chosen $specification]
    set final_verdict [judge $final $specification $design $states]
    if {[dict exists $chosen large]} {
        set large [dict get $chosen large]
    } else {
        set large [large_signal $final $specification $design $states]
    }
    lassign [dict get $large verdict] accepted reason
    if {!$accepted} {
        dict lappend final_verdict faults "large-signal check: $reason"
    }
    foreach miss [dict get $walk misses] {
        dict lappend final_verdict faults "benches: $miss"
    }
    write_table [file join $out pareto.tsv] {area_um2 worst_enc_e lowest_gain_mv meets front simulated bench} \
        [front_rows $rows [dict get $walk simulated]]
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
    lappend report "chosen: [describe $chosen]"
    dict for {name types} $size::filter_types {
        lassign [capacitor_choice $types [lindex [dict get $chosen filter] 1]] entry areas
        lappend report "  $name takes [dict get $entry type] by area:[join [lmap {type area} $areas {format " %s %.0f um2" $type $area}] ,]"
    }
    lappend report "large-signal check of the chosen point: $reason"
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
    puts -nonewline $channel [sizing_text $final "from [file tail $sizing_path]: the trade's chosen point"]
    close $channel
    set channel [open [file join $out design.tcl] w]
    puts $channel "# Generated by tclsh sizer/size.tcl: vref, R_L and the output pole of the chosen point."
    puts $channel "vref [dict get $design vref]"
    puts $channel "load_ohm [format %.0f [dict get $design load_ohm]]"
    puts $channel "output_pole_s $size::output_pole_s"
    close $channel
    lappend report [format "sizing run: %.0f s wall" [expr {([clock milliseconds] - $started) / 1000.0}]]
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
