source [file join $root sizer size.tcl]
source [file join $root tests slice.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# A row of the trade with an area, a worst ENC and faults
proc trade_row {name area enc {faults {}}} {
    return [dict create name $name area $area verdict [dict create worst_enc $enc faults $faults \
        lowest_gain 1.7 margin_min_v 0.05]]
}

# crossings of the specification's ranges
test trade-crossing-added {a crossing takes its base corner with the changes given} -body {
    set corner [reference::add_corner test_crossing ff_hot {vdd 1.4 res high}]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] \
        [dict get $corner cap] [dict exists [reference::corners] test_crossing]
} -result {ff 1.4 85 high low 1}

test trade-crossing-locked {a crossing may not take the name of a locked corner} -body {
    reference::add_corner ss_hot ff_hot {vdd 1.4}
} -returnCodes error -result {corner 'ss_hot' is the limits file's own and cannot be redefined}

test trade-crossing-base {a crossing of an unknown corner is refused} -body {
    reference::add_corner test_other nokit_hot {vdd 1.4}
} -returnCodes error -match glob -result {unknown corner 'nokit_hot' *}

test trade-crossing-key {a crossing may not change the process} -body {
    reference::add_corner test_other ss_hot {process ff}
} -returnCodes error -result {corner 'test_other' changes 'process', and only vdd, temp, res and cap may change}

test trade-crossing-passive {a passive corner the kit does not have is refused} -body {
    reference::add_corner test_other ss_hot {res nokit}
} -returnCodes error -match glob -result {corner 'test_other' has res 'nokit' *}

test trade-crossing-number {a supply that is no number is refused} -body {
    reference::add_corner test_other ss_hot {vdd low}
} -returnCodes error -result {corner 'test_other' has vdd 'low', no number}

# The specification's copy with empty table files, which its reader only
# looks for
proc trade_specification {} {
    set empty [file join $::root build tests trade_empty_tables]
    foreach process $spec::processes {
        file mkdir [file join $empty $process]
        foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            close [open [file join $empty $process $device.tsv] w]
        }
    }
    return [size::specification $spec::limits $empty]
}

test trade-crossings-judged {the specification judges the four crossings after the locked corners} -body {
    size::judged [trade_specification]
} -result {tt ss_cold ss_hot ff_hot ff_cold ff_hot_1v4 ff_hot_1v4_high ss_cold_low ss_hot_low}

# capacitors by area
test trade-capacitance-mim {a MIM plate of 10 by 10 um holds 200 fF} -body {
    format %.4g [operating::capacitance {type cap_mim_m3_1 width 10 length 10 fingers 1 units 1}]
} -result 2e-13

test trade-capacitance-gate {a MOS gate of 10 by 10 um holds 840 fF at 4.1 nm of oxide} -body {
    format %.4g [operating::capacitance {type nfet_01v8_lvt width 10 length 10 fingers 2 units 1}]
} -result 8.4e-13

test trade-capacitance-unknown {a capacitor of a type without a rule is refused} -body {
    operating::capacitance {type nfet_03v3_nvt width 10 length 10 fingers 1 units 1}
} -returnCodes error -result {no capacitance rule for a capacitor of type nfet_03v3_nvt}

test trade-capacitor-gate {a MOS gate capacitor reaches its capacitance in fingers of 24 um at most} -body {
    set entry [size::capacitor pfet_01v8_lvt 8e-12]
    list [expr {abs([operating::capacitance $entry] / 8e-12 - 1) < 0.01}] [dict get $entry fingers] \
        [expr {[dict get $entry width] / [dict get $entry fingers] <= 24}] [dict get $entry length]
} -result {1 2 1 20}

test trade-capacitor-mim {a MIM capacitor is square and reaches its capacitance} -body {
    set entry [size::capacitor cap_mim_m3_1 2e-12]
    list [dict get $entry width] [dict get $entry length] [expr {[operating::capacitance $entry] >= 2e-12}]
} -result {31.7 31.7 1}

test trade-capacitor-zero {a capacitor of no capacitance is refused} -body {
    size::capacitor cap_mim_m3_1 0
} -returnCodes error -result {a capacitor of 0 F}

test trade-capacitor-choice {the gate's four times denser oxide wins over the MIM plate in either order} -body {
    list [dict get [lindex [size::capacitor_choice {nfet_01v8_lvt cap_mim_m3_1} 8e-12] 0] type] \
        [dict get [lindex [size::capacitor_choice {cap_mim_m3_1 nfet_01v8_lvt} 8e-12] 0] type]
} -result {nfet_01v8_lvt nfet_01v8_lvt}

test trade-filtered {the gate filters take the resistor's length in even segments of about 20 um} -body {
    set sizing [size::filtered [params::read [file join $::root sizer first_cut.tcl]] 400 4e-12]
    list [dict get $sizing Rf1 length] [dict get $sizing Rf1 fingers] [dict get $sizing Rf2 length] \
        [dict get $sizing Cf1 type] [dict get $sizing Cf2 type] [dict get $sizing Rf3 length]
} -result {400 20 400 nfet_01v8_lvt pfet_01v8_lvt 200}

# the front and the order of the walk
test trade-front-order {the front is the same in either order of the rows} -body {
    set rows [list [trade_row a 100 5000] [trade_row b 200 4000] [trade_row c 300 4500] [trade_row d 400 3000]]
    list [lmap row [size::front $rows] {dict get $row name}] \
        [lmap row [size::front [lreverse $rows]] {dict get $row name}]
} -result {{a b d} {a b d}}

test trade-front-equal {of two rows of equal area and ENC the first given stays} -body {
    lmap row [size::front [list [trade_row a 100 5000] [trade_row b 100 5000]]] {dict get $row name}
} -result a

test trade-nearest {the walk without accepted rows takes the least shortfall first, in either order} -body {
    set near [trade_row near 300 4600]
    set far [trade_row far 100 5200]
    list [lmap row [size::nearest [list $near $far]] {dict get $row name}] \
        [lmap row [size::nearest [list $far $near]] {dict get $row name}]
} -result {{near far} {near far}}

test trade-accepted {only solved rows without faults are accepted} -body {
    set rows [list [trade_row a 100 5000 {{ENC 5000 e over 4500 e}}] [dict create name b error oops] [trade_row c 300 4000]]
    list [lmap row [size::solved $rows] {dict get $row name}] [lmap row [size::accepted $rows] {dict get $row name}]
} -result {{a c} c}

# the two worst crossings
proc crossing_row {scores} {
    set crossings [dict create]
    set results [dict create]
    foreach {name enc inl} $scores {
        dict set crossings $name enc_e $enc
        dict set results $name inl_pct $inl
    }
    return [dict create verdict [dict create crossings $crossings] large [dict create results $results]]
}

test trade-worst-crossings {the two worst crossings are found in either order} -body {
    set specification [dict create crossings {w {} x {} y {} z {}}]
    set first [crossing_row {w 4000 0.5 x 4600 0.3 y 3000 1.2 z 4000 0.6}]
    set second [crossing_row {z 4000 0.6 y 3000 1.2 x 4600 0.3 w 4000 0.5}]
    list [size::worst_crossings $first $specification] [size::worst_crossings $second $specification]
} -result {{y x} {y x}}

# bench figures against the targets
test trade-bench-inside {figures on the targets pass} -body {
    dict get [size::bench_verdict [dict create {ss_hot pulse} {gain_pos_mv 1.6 gain_neg_mv 1.7} \
        {ss_hot linearity} {inl_pct 0.8} {ff_hot noise} {enc_e 4500}]] misses
} -result {}

test trade-bench-gain {a gain just under 1.6 mV on either sign is a miss} -body {
    list [dict get [size::bench_verdict [dict create {ss_hot pulse} {gain_pos_mv 1.599 gain_neg_mv 1.7}]] misses] \
        [dict get [size::bench_verdict [dict create {ss_hot pulse} {gain_pos_mv 1.7 gain_neg_mv 1.599}]] misses]
} -result {{{gain 1.599 mV at ss_hot under 1.60 mV}} {{gain 1.599 mV at ss_hot under 1.60 mV}}}

test trade-bench-inl {an INL just over 0.8 % is a miss} -body {
    dict get [size::bench_verdict [dict create {ss_hot_low linearity} {inl_pct 0.801}]] misses
} -result {{INL 0.80 % at ss_hot_low over 0.80 %}}

test trade-bench-enc {an ENC just over 4500 e is a miss} -body {
    dict get [size::bench_verdict [dict create {ff_hot noise} {enc_e 4501}]] misses
} -result {{ENC 4501 e at ff_hot over 4500 e}}

test trade-bench-failed {a bench that failed is a miss, never a pass} -body {
    set verdict [size::bench_verdict [dict create {ff_hot noise} {error {ngspice failed}}]]
    list [dict get $verdict misses] [dict get $verdict shortfall]
} -result {{{noise at ff_hot failed: ngspice failed}} 1.0}

test trade-bench-shortfall {two misses add their relative shortfalls} -body {
    format %.3f [dict get [size::bench_verdict [dict create {ss_hot linearity} {inl_pct 1.2} {ff_hot noise} {enc_e 4950}]] shortfall]
} -result 0.600

# short forms of the benches
test trade-short-linearity {the linearity bench's short form runs nine charges over 150 ns} -body {
    set text [verify::short linearity.sp [reading::text [file join $::root benches linearity.sp] bench]]
    list [regexp -line {^foreach step -8 -6 -4 -2 0 2 4 6 8$} $text] [regexp -line {finish=\{first\+150n\}} $text] \
        [regexp -line {^foreach step -8 -7} $text]
} -result {1 1 0}

test trade-short-missing {a bench without the line its short form changes stops the trade} -body {
    verify::short noise.sp "title\n.control\nnoise v(out) idet dec 10 1 1g\n.endc\n"
} -returnCodes error -match glob -result {benches/noise.sp has no line 'noise v(weighted) idet dec 100 100 10g 1'*}

test trade-figures-garbled {a garbled figure line is refused} -body {
    verify::figures [case trade_figures_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'inl_pct is high'}

test trade-figures-missing {a job without its figures is refused} -body {
    verify::figures [case trade_figures_nowhere.txt]
} -returnCodes error -match glob -result {*cannot read the bench's figures*}

# the degenerated mirror's root against bisection on the slice
test trade-degenerated-bisection {false position gives bisection's current to 1e-6} -body {
    source [file join $::root sizer largesignal.tcl]
    set corner [dict create name slice process tt temperature_c 27 supply_v 1.5 \
        sizing [params::read [case largesignal_slice.tcl]] tables [largesignal::load_tables [slice] tt] \
        resistances [dict create Rn3 20e3]]
    set device [largesignal::device $corner Mn3]
    set fast [largesignal::degenerated_current $corner $device 0.9 0.8]
    set units [largesignal::units $corner $device]
    set low 0.0
    set high [lindex [largesignal::span $device vsbs] 1]
    for {set step 0} {$step < 50} {incr step} {
        set source [expr {($low + $high) / 2}]
        if {[largesignal::unit_excess $device $units 20e3 0.9 0.8 $source] > 0} {
            set low $source
        } else {
            set high $source
        }
    }
    set slow [expr {$units * $low / 20e3}]
    list [expr {abs($fast / $slow - 1) < 1e-6}] [expr {$slow > 1e-6}]
} -result {1 1}

# decks of a candidate
test trade-deck-includes {a candidate's deck takes its header, its cells and its own benches' includes} -body {
    set folder [file join $::root build tests trade_candidate]
    file delete -force $folder
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches pulse.sp] w]
    puts $channel "Title line\n.include ../design/channel_params.spice\n.include nodeset_channel.sp\n.end"
    close $channel
    set lines [split [verify::deck $folder ss_hot pulse] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4]
} -result [list "Title line" ".include [file join $::root build tests trade_candidate ss_hot header.spice]" \
    ".include [file join $::root build tests trade_candidate ss_hot cells.spice]" \
    ".include [file join $::root build tests trade_candidate design channel_params.spice]" \
    ".include [file join $::root build tests trade_candidate benches nodeset_channel.sp]"]

test trade-header-crossing {a crossing's header has its own supply and the kit's low passives} -body {
    trade_specification
    set text [verify::header ss_hot_low]
    list [regexp -line {^\.param vdd=1.4$} $text] [regexp -line {^\.temp 85$} $text] \
        [regexp {res_low__cap_low} $text] [regexp -line {^\.param cdet=5e-12$} $text]
} -result {1 1 1 1}

# The walk with the model's checks and the benches stood in for. Each
# candidate's bench shortfall is given by name, and a shortfall of zero
# passes.
proc trade_walk {rows shortfalls {accepted 1}} {
    set ::trade_shortfalls $shortfalls
    set ::trade_accepted $accepted
    rename size::row_states trade_saved_states
    rename size::large_signal trade_saved_large
    rename size::bench_round trade_saved_round
    proc size::row_states {row specification} { return {} }
    proc size::large_signal {sizing specification design states} {
        set accepted $::trade_accepted
        if {[info exists ::trade_refused] && [dict get $sizing name] eq $::trade_refused} {
            set accepted 0
        }
        return [dict create results {} verdict [list $accepted "stood in"]]
    }
    proc size::bench_round {rows specification folder first} {
        set done {}
        set index $first
        foreach row $rows {
            set miss [dict get $::trade_shortfalls [dict get $row name]]
            dict set row folder candidate_$index
            dict set row figures {}
            dict set row bench [dict create shortfall $miss misses [expr {$miss > 0 ? [list "short by $miss"] : {}}]]
            lappend done $row
            incr index
        }
        return $done
    }
    set failed [catch {size::verification $rows {} [file join $::root build tests trade_walk]} result]
    rename size::row_states {}
    rename size::large_signal {}
    rename size::bench_round {}
    rename trade_saved_states size::row_states
    rename trade_saved_large size::large_signal
    rename trade_saved_round size::bench_round
    if {$failed} {
        error $result
    }
    return [list [dict get $result chosen name] [lmap row [dict get $result simulated] {dict get $row name}]]
}

proc walk_row {name area enc} {
    return [dict merge [trade_row $name $area $enc] [dict create ratio 0.012 source 21.6 nmirror 20 \
        pmirror {16 8} filter {200 16e-12} sizing [dict create name $name] design {vref 0.86 load_ohm 15000}]]
}

test trade-walk-first {the first candidate up the front that passes its benches is taken} -body {
    set rows [list [walk_row a 100 4400] [walk_row b 200 4300] [walk_row c 300 4200] [walk_row d 400 4100]]
    trade_walk $rows {a 0.2 b 0 c 0 d 0}
} -result {b {a b c}}

test trade-walk-second-round {with no pass in the first three, three more run} -body {
    set rows [lmap name {a b c d e f g} area {100 200 300 400 500 600 700} enc {4490 4480 4470 4460 4450 4440 4430} {
        walk_row $name $area $enc
    }]
    trade_walk $rows {a 0.3 b 0.2 c 0.1 d 0.4 e 0 f 0 g 0}
} -result {e {a b c d e f}}

test trade-walk-least {with no pass in six, the least shortfall is kept, in either order} -body {
    set rows [lmap name {a b c d e f} area {100 200 300 400 500 600} enc {4490 4480 4470 4460 4450 4440} {
        walk_row $name $area $enc
    }]
    list [lindex [trade_walk $rows {a 0.3 b 0.05 c 0.1 d 0.4 e 0.2 f 0.6}] 0] \
        [lindex [trade_walk $rows {a 0.6 b 0.2 c 0.4 d 0.1 e 0.05 f 0.3}] 0]
} -result {b e}

test trade-walk-refused {a candidate that the large-signal check refuses is passed over while another is not} -body {
    set ::trade_refused a
    set result [trade_walk [list [walk_row a 100 4400] [walk_row b 200 4300]] {a 0 b 0.1}]
    unset ::trade_refused
    set result
} -result {b b}

test trade-walk-all-refused {with every candidate refused by the check, the closest by the model are benched} -body {
    trade_walk [list [walk_row a 100 4400]] {a 0} 0
} -result {a a}

test trade-walk-none {rows that the model could not solve leave nothing to bench, which stops the trade} -body {
    trade_walk [list [dict create name a error oops]] {a 0}
} -returnCodes error -result {no candidate reached the benches; see candidates.tsv}

# jobs of the benches
test trade-job-usage {a job without its four arguments stops with its usage} -body {
    list [catch {exec [info nameofexecutable] [file join $::root sizer verify.tcl] a b} message] \
        [string match *usage:* $message]
} -result {1 1}

test trade-job-missing {a job whose candidate folder is missing comes back as an error, never as figures} -body {
    set job [list [file join $::root build tests trade_nowhere] ss_hot pulse]
    set results [verify::run_jobs [list $job] 1 $spec::limits]
    list [dict exists $results $job error] [string match {*verify: ss_hot pulse: *} [dict get $results $job error]]
} -result {1 1}
