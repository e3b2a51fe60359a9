# Predictions of the FCICON core at the locked corners and the Ci/Cdet trade.
#
#   tclsh sizer/size.tcl ?--sizing FILE? ?--out FOLDER?

set size_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $size_root tables lookup.tcl]
source [file join $size_root layout params.tcl]
source [file join $size_root sizer spec.tcl]
source [file join $size_root sizer equations.tcl]
source [file join $size_root sizer chain.tcl]
source [file join $size_root sizer reference.tcl]

namespace eval size {
    variable root $::size_root

    # The channel around the core is not built yet. Its load and output
    # capacitance are the plan's first-cut values (section First cut).
    variable load_ohm 16e3
    variable output_f 1.125e-12

    # Node targets of the plan's headroom table, and vref
    variable node_in 0.72
    variable node_a 1.05
    variable node_b 0.4
    variable vref 0.92

    # targets, with room left for the benches
    variable gain_min_mv 1.6
    variable enc_max_e 5000
    variable enc_margin 0.9

    # area of the drawn first cut and the footprint sum it was fitted to
    variable drawn_area_um2 19606
    variable ratios {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}
    variable paper_ratio [expr {1.0 / 3}]
}

# Gate voltage at a drain current for a device of total width
proc size::gate_for {table temp length vsb vds width current} {
    return [lookup::vgs_at_current $table $temp $length $vsb $vds [expr {$current * [dict get $table width] / $width}]]
}

# Small-signal values of a device at a current: gm, gmbs, gds, cgs and the
# drain noise density, all for the total width.
proc size::device_at {table temp length vsb vds width current} {
    set vgs [gate_for $table $temp $length $vsb $vds $width $current]
    set scale [expr {$width / 5.0}]
    set result [dict create vgs $vgs]
    foreach {name column} {gm gm_s gmbs gmbs_s gds gds_s cgs cgs_f sid sid} {
        dict set result $name [expr {$scale * [lookup::value $table $column $temp $length $vsb $vgs $vds]}]
    }
    return $result
}

proc size::total_width {entry} {
    return [expr {[dict get $entry width] * [dict get $entry units]}]
}

# Predictions of one sizing at one corner: Ri, Ro, gain at qmip and ENC
# through the bench's chain.
proc size::predict {sizing specification corner_name} {
    variable load_ohm
    variable output_f
    variable node_in
    variable node_a
    variable node_b
    variable vref
    set corner [dict get $specification corners $corner_name]
    set quantities [dict get $specification quantities]
    set process [dict get $corner process]
    set temp [dict get $corner temperature]
    set vdd [dict get $corner supply]
    set nfet [reference::table $process nfet_01v8_lvt]
    set pfet [reference::table $process pfet_01v8_lvt]
    set native [reference::table $process nfet_03v3_nvt]

    # currents from the reference and the replica ratio
    set bias [reference::bias $corner_name]
    set total [expr {([dict get $bias mp1] + [dict get $bias mn1]) / 2}]
    set unit [expr {$total / [dict get $sizing Mp1 units]}]
    set input [expr {$unit * [total_width [dict get $sizing Mni]] / [total_width [dict get $sizing Mrn]]}]
    set branch [expr {$total - $input}]
    if {$branch <= 0} {
        error "$corner_name: the input pair takes all of I_total"
    }

    # input pair
    set ni [device_at $native $temp [dict get $sizing Mni length] $node_in \
        [expr {$node_a - $node_in}] [total_width [dict get $sizing Mni]] $input]
    set pi [device_at $pfet $temp [dict get $sizing Mpi length] 0 \
        [expr {$node_in - $node_b}] [total_width [dict get $sizing Mpi]] $input]
    set gms_ni [expr {[dict get $ni gm] + [dict get $ni gmbs] + [dict get $ni gds]}]
    set gms_pi [expr {[dict get $pi gm] + [dict get $pi gds]}]
    set ri [equations::input_resistance $gms_ni $gms_pi]
    set ci [equations::input_capacitance [dict get $ni cgs] [dict get $pi cgs]]

    # current sources, mirrors and output branch
    set p1 [device_at $pfet $temp [dict get $sizing Mp1 length] 0 [expr {$vdd - $node_a}] [total_width [dict get $sizing Mp1]] $total]
    set n1 [device_at $nfet $temp [dict get $sizing Mn1 length] 0 $node_b [total_width [dict get $sizing Mn1]] $total]
    set n2_gate [gate_for $nfet $temp [dict get $sizing Mn2 length] 0 0.5 [total_width [dict get $sizing Mn2]] $branch]
    set n2 [device_at $nfet $temp [dict get $sizing Mn2 length] 0 $n2_gate [total_width [dict get $sizing Mn2]] $branch]
    set p2_gate [gate_for $pfet $temp [dict get $sizing Mp2 length] 0 0.7 [total_width [dict get $sizing Mp2]] $branch]
    set p2 [device_at $pfet $temp [dict get $sizing Mp2 length] 0 $p2_gate [total_width [dict get $sizing Mp2]] $branch]
    set n3 [device_at $nfet $temp [dict get $sizing Mn3 length] 0 $vref [total_width [dict get $sizing Mn3]] $branch]
    set p3 [device_at $pfet $temp [dict get $sizing Mp3 length] 0 [expr {$vdd - $vref}] [total_width [dict get $sizing Mp3]] $branch]
    set ro [equations::output_resistance [dict get $p3 gds] [dict get $n3 gds]]
    set load [equations::parallel_resistance $load_ohm $ro]

    # chain of the bench
    set capacitance [expr {[dict get $quantities cdet] + $ci}]
    set tau_in [equations::time_constant $ri $capacitance]
    set channel [chain::channel $load $tau_in [expr {$load * $output_f}] $capacitance [dict get $quantities tshape]]
    # the gain rows read the output itself, without the ENC weighting, which
    # a triangle of 1 ps leaves out
    set bare [chain::channel $load $tau_in [expr {$load * $output_f}] $capacitance 1e-12]
    set gain [expr {1e3 * [dict get $quantities qmip] * [chain::peak_per_charge $bare]}]
    set series [equations::series_density_tables [dict get $ni sid] [dict get $pi sid] $gms_ni $gms_pi]
    set after 0.0
    foreach device {p1 n1 n2 p2 n3 p3} {
        set after [expr {$after + [dict get [set $device] sid]}]
    }
    set enc [chain::enc $channel [dict create input_a2_hz 0.0 after_a2_hz $after series_v2_hz $series]]

    return [dict create i_total_ua [expr {1e6 * $total}] i_in_ua [expr {1e6 * $input}] \
        ri_ohm $ri ci_pf [expr {1e12 * $ci}] tau_in_ns [expr {1e9 * $tau_in}] ro_ohm $ro \
        gain_mv $gain enc_e [dict get $enc total] enc_series_e [dict get $enc series] \
        enc_after_e [dict get $enc after] vgs_ni [dict get $ni vgs] vsg_pi [dict get $pi vgs]]
}

# Footprint of a sizing: gate area plus a fixed overhead per device, scaled
# by one routing factor fitted to the drawn first cut.
proc size::footprint {sizing} {
    set sum 0.0
    dict for {name entry} $sizing {
        set units [dict get $entry units]
        set width [dict get $entry width]
        set length [dict get $entry length]
        switch -glob -- [dict get $entry type] {
            res_* { set area [expr {0.83 * $length + 20}] }
            cap_* { set area [expr {($width + 1.5) * ($length + 1.5)}] }
            default { set area [expr {($width + 1.0) * ($length + 1.2) + 6 * [dict get $entry fingers]}] }
        }
        set sum [expr {$sum + $units * $area}]
    }
    return $sum
}

proc size::area {sizing reference_sizing} {
    variable drawn_area_um2
    return [expr {$drawn_area_um2 * [footprint $sizing] / [footprint $reference_sizing]}]
}

# The sizing with the input pair and its replica scaled by a factor, in
# whole fingers of the first cut's finger width.
proc size::scaled {sizing factor} {
    foreach name {Mni Mpi Mrn Mrp} {
        set entry [dict get $sizing $name]
        set finger [expr {double([dict get $entry width]) / [dict get $entry fingers]}]
        set fingers [expr {max(1, round([dict get $entry fingers] * $factor))}]
        if {$name in {Mrn Mrp} && $fingers % 2 && $fingers > 1} {
            incr fingers
        }
        dict set entry fingers $fingers
        dict set entry width [format %g [expr {$finger * $fingers}]]
        dict set sizing $name $entry
    }
    return $sizing
}

# Every corner of a sizing, with its worst figures and whether it meets the
# targets.
proc size::judge {sizing specification} {
    set corners [dict create]
    set worst_enc 0
    set lowest_gain 1e9
    dict for {name corner} [dict get $specification corners] {
        set prediction [predict $sizing $specification $name]
        dict set corners $name $prediction
        set worst_enc [expr {max($worst_enc, [dict get $prediction enc_e])}]
        set lowest_gain [expr {min($lowest_gain, [dict get $prediction gain_mv])}]
    }
    return [dict create corners $corners worst_enc $worst_enc lowest_gain $lowest_gain \
        faults [faults $lowest_gain $worst_enc]]
}

# Targets that the worst corner misses
proc size::faults {lowest_gain_mv worst_enc_e} {
    variable gain_min_mv
    variable enc_max_e
    variable enc_margin
    set result {}
    if {$lowest_gain_mv < $gain_min_mv} {
        lappend result [format "gain %.3f mV under %.2f mV" $lowest_gain_mv $gain_min_mv]
    }
    if {$worst_enc_e > $enc_margin * $enc_max_e} {
        lappend result [format "ENC %.0f e over %.0f e" $worst_enc_e [expr {$enc_margin * $enc_max_e}]]
    }
    return $result
}

# The trade over Ci/Cdet at tt. Returns one row per ratio.
proc size::trade {sizing specification} {
    variable ratios
    set cdet [dict get $specification quantities cdet]
    set first [predict $sizing $specification tt]
    set first_ratio [expr {1e-12 * [dict get $first ci_pf] / $cdet}]
    set rows {}
    foreach ratio $ratios {
        set candidate [scaled $sizing [expr {$ratio / $first_ratio}]]
        set prediction [predict $candidate $specification tt]
        set candidate [scaled $candidate [expr {$ratio / (1e-12 * [dict get $prediction ci_pf] / $cdet)}]]
        if {[catch {judge $candidate $specification} verdict]} {
            lappend rows [dict create ratio $ratio sizing $candidate error $verdict]
            continue
        }
        lappend rows [dict create ratio $ratio sizing $candidate verdict $verdict \
            area [area $candidate $sizing]]
    }
    return $rows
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

proc size::run {sizing_path out} {
    variable root
    variable paper_ratio
    set specification [spec::read [file join $root sizer specification.tcl] [file join $root build tables]]
    set sizing [params::read $sizing_path]

    # tables and resistor runs of every corner, side by side
    set corners [dict get $specification corners]
    reference::preload [lmap corner [dict values $corners] {dict get $corner process}] [dict keys $corners]

    # predictions of the sizing in use
    set verdict [judge $sizing $specification]
    set rows {}
    dict for {name prediction} [dict get $verdict corners] {
        lappend rows [list $name [format %.1f [dict get $prediction ri_ohm]] [format %.3g [dict get $prediction ro_ohm]] \
            [format %.3f [dict get $prediction gain_mv]] [format %.0f [dict get $prediction enc_e]] \
            [format %.2f [dict get $prediction tau_in_ns]] [format %.2f [dict get $prediction ci_pf]] \
            [format %.1f [dict get $prediction i_total_ua]] [format %.1f [dict get $prediction i_in_ua]]]
    }
    write_table [file join $out predictions.tsv] \
        {corner ri_ohm ro_ohm gain_mv enc_e tau_in_ns ci_pf i_total_ua i_in_ua} $rows

    # the trade
    set trade [trade $sizing $specification]
    set rows {}
    foreach row $trade {
        if {[dict exists $row error]} {
            lappend rows [list [dict get $row ratio] - - - - "[dict get $row error]"]
            continue
        }
        set faults [dict get $row verdict faults]
        lappend rows [list [dict get $row ratio] [format %.0f [dict get $row area]] \
            [format %.0f [dict get $row verdict worst_enc]] [format %.3f [dict get $row verdict lowest_gain]] \
            [expr {[llength $faults] ? "no" : "yes"}] [expr {[llength $faults] ? [join $faults {, }] : "-"}]]
    }
    write_table [file join $out pareto.tsv] {ci_cdet area_um2 worst_enc_e lowest_gain_mv meets faults} $rows

    set chosen [choose $trade]
    set report [list "sizing in use: [file tail $sizing_path]"]
    dict for {name prediction} [dict get $verdict corners] {
        lappend report [format "  %-8s Ri %6.1f Ohm  Ro %8.3g Ohm  gain %.3f mV  ENC %5.0f e  tau_in %.2f ns" $name \
            [dict get $prediction ri_ohm] [dict get $prediction ro_ohm] [dict get $prediction gain_mv] \
            [dict get $prediction enc_e] [dict get $prediction tau_in_ns]]
    }
    if {$chosen eq ""} {
        lappend report "trade: no Ci/Cdet from [lindex $size::ratios 0] to [lindex $size::ratios end] meets every target;\
            the sizing in use stays"
    } else {
        lappend report "trade: least area at Ci/Cdet = [dict get $chosen ratio]"
    }
    lappend report [format "the paper's Ci/Cdet is %.3f" $paper_ratio]
    return [join $report \n]
}

if {[info exists argv0] && [file tail $argv0] eq "size.tcl"} {
    set sizing [file join $size_root sizer first_cut.tcl]
    set out [file join $size_root build sizing]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        switch -- [lindex $argv $index] {
            --sizing { set sizing [lindex $argv [incr index]] }
            --out { set out [lindex $argv [incr index]] }
            default {
                puts stderr "size: unknown argument '[lindex $argv $index]'"
                exit 1
            }
        }
    }
    if {[catch {size::run $sizing $out} report]} {
        puts stderr "size: $report"
        exit 1
    }
    puts $report
}
