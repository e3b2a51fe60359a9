source [file join $root sizer reference.tcl]
source [file join $root tests slice.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# run folders of this suite
set reference_build [file join $root build tests reference]
set reference::folder [file join $reference_build run]
set reference_inputs [list $reference::limits $reference::notes $reference::tables]

proc restore_inputs {} {
    lassign $::reference_inputs reference::limits reference::notes reference::tables
    reference::forget
}

# The card's numbers, copied from the model card resbody of
# sky130_fd_pr__res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 per K2
# from 25 C, with rs = 2000 Ohm at the typical corner.
proc card_factor {temp {sheet 2000}} {
    set tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    set offset [expr {$temp - 25.0}]
    return [expr {1 + $tc1 * $offset + 2.7e-6 * $offset ** 2}]
}

proc within {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# the model card
test reference-card {the kit's card of res_xhigh_po gives the coefficients copied here} -body {
    set card [reference::card]
    list [expr {[dict get $card base] == -1.47e-3}] [expr {[dict get $card slope] == -5e-7}] \
        [expr {[dict get $card tc2] == 2.7e-6}] [expr {[dict get $card tnom] == 25}]
} -result {1 1 1 1}

test reference-sheet {the kit's sheet resistance is 2000, 2300 and 1700 Ohm at typ, high and low} -body {
    lmap res {typ high low} {expr {round([reference::sheet $res])}}
} -result {2000 2300 1700}

# the silicon factor
test reference-factor-card {the factor at -40 C and 85 C is the card's within 0.1 %} -body {
    lmap temp {-40 85} {within [reference::tc_factor $temp] [card_factor $temp] 0.001}
} -result {1 1}

test reference-factor-high {at the high resistor corner the factor follows the card's rs term} -body {
    lmap temp {-40 85} {within [reference::tc_factor $temp high] [card_factor $temp 2300] 0.001}
} -result {1 1}

test reference-factor-plan {the factor is the plan's +17 % and -14 % within 1.5 points} -body {
    lmap {temp planned} {-40 17 85 -14} {
        expr {abs(100 * ([reference::tc_factor $temp] - 1) - $planned) <= 1.5}
    }
} -result {1 1}

test reference-check-card {the card's own factors pass the check} -body {
    lmap temp {-40 85} {within [reference::check_factor $temp [card_factor $temp]] [card_factor $temp] 1e-12}
} -result {1 1}

test reference-check-1p19 {a factor of 1.19 at -40 C is judged wrong} -body {
    reference::check_factor -40 1.19
} -returnCodes error -match glob -result {factor 1.1900 at -40 C is +1.54 % off the model card's 1.1720}

test reference-check-card-inside {a factor 0.09 % off the card at 85 C passes} -body {
    within [reference::check_factor 85 [expr {[card_factor 85] * 1.0009}]] [card_factor 85] 1e-12
} -result 1

test reference-check-card-past {a factor 0.11 % off the card at 85 C is judged wrong} -body {
    reference::check_factor 85 [expr {[card_factor 85] * 1.0011}]
} -returnCodes error -match glob -result {factor 0.8625 at 85 C is +0.11 % off the model card's 0.8615}

# With a loose card tolerance only the plan's swing decides.
test reference-check-plan-inside {factors 1.49 points from the plan's swing pass} -body {
    list [within [reference::check_factor -40 1.1849 0.05] [card_factor -40] 1e-12] \
        [within [reference::check_factor 85 0.8451 0.05] [card_factor 85] 1e-12]
} -result {1 1}

test reference-check-plan-cold {a factor 1.51 points above +17 % at -40 C is judged wrong} -body {
    reference::check_factor -40 1.1851 0.05
} -returnCodes error -match glob -result {*means +18.5 %, the plan says about +17 %}

test reference-check-plan-hot {a factor 1.51 points below -14 % at 85 C is judged wrong} -body {
    reference::check_factor 85 0.8449 0.05
} -returnCodes error -match glob -result {*means -15.5 %, the plan says about -14 %}

test reference-check-text {a factor that is no number is refused} -body {
    reference::check_factor -40 high
} -returnCodes error -result {factor 'high' is no number}

# the lowest corner
test reference-lowest-order {the lowest of two corners is found in both orders} -body {
    list [reference::lowest_corner {ss_hot 4.74e-6 ss_cold 5.46e-6}] \
        [reference::lowest_corner {ss_cold 5.46e-6 ss_hot 4.74e-6}] \
        [reference::lowest_corner {ss_cold 4.61e-6 ss_hot 5.67e-6}] \
        [reference::lowest_corner {ss_hot 5.67e-6 ss_cold 4.61e-6}]
} -result {ss_hot ss_hot ss_cold ss_cold}

test reference-lowest-tie {a tie goes to the same corner in both orders} -body {
    list [reference::lowest_corner {ss_hot 5e-6 ss_cold 5e-6}] [reference::lowest_corner {ss_cold 5e-6 ss_hot 5e-6}]
} -result {ss_cold ss_cold}

test reference-lowest-empty {no corner to choose from is refused} -body {
    reference::lowest_corner {}
} -returnCodes error -result {no corner to choose from}

test reference-lowest-text {a current that is no number is refused} -body {
    reference::lowest_corner {tt 5.7e-6 ss_hot low}
} -returnCodes error -result {current 'low' at ss_hot is no number}

# corners of the limits file
test reference-limits {the locked limits give five corners with their resistor corners} -body {
    set corners [reference::corners]
    list [dict keys $corners] [lmap name [dict keys $corners] {dict get $corners $name res}] \
        [dict get $corners ss_cold temp] [dict get $corners ff_hot vdd]
} -result {{tt ss_cold ss_hot ff_hot ff_cold} {typ high high low low} -40 1.6}

test reference-unknown-corner {an unknown corner is refused} -body {
    reference::current nowhere
} -returnCodes error -match glob -result {unknown corner 'nowhere' in *channel.limits.toml (known: tt ss_cold ss_hot ff_hot ff_cold)}


# figures of the core notes
test reference-notes {the core notes give the simulated reference and node B} -body {
    list [reference::figure "Currents in uA" reference tt] [reference::figure "Nodes in V" B ss_cold]
} -result {5.69 0.447}

test reference-notes-text {a figure that is no number is refused} -setup {
    set reference::notes [case reference_notes_text.rst]
} -body {
    reference::simulated "Currents in uA"
} -cleanup restore_inputs -returnCodes error -match glob -result {*reference at ss_hot in table 'Currents in uA' is 'low / 4.80', no number}

test reference-notes-short {a row that lacks a corner is refused} -setup {
    set reference::notes [case reference_notes_short.rst]
} -body {
    reference::figure "Nodes in V" B ss_hot
} -cleanup restore_inputs -returnCodes error -match glob -result {*row A of table 'Nodes in V' has 1 values for 2 columns}

test reference-notes-gap {a figure that runs into the gap between two columns is refused} -setup {
    set reference::notes [case reference_notes_gap.rst]
} -body {
    reference::simulated "Nodes in V"
} -cleanup restore_inputs -returnCodes error -match glob -result {*cannot read 'A     1.034 / 1.0341  0.9 / 0.9' in table 'Nodes in V'}

test reference-notes-open {a table without its closing rule is refused} -setup {
    set reference::notes [case reference_notes_open.rst]
} -body {
    reference::simulated "Nodes in V"
} -cleanup restore_inputs -returnCodes error -match glob -result {*table 'Nodes in V' is not closed}

test reference-notes-missing {a table that the notes do not hold is refused} -body {
    reference::simulated "Nodes in mV"
} -returnCodes error -match glob -result {*no table 'Nodes in mV'}

# ngspice runs of the resistor
test reference-spice-errors {an ngspice error in a log is found} -body {
    set channel [open [case reference_ngspice_error.txt] r]
    set text [read $channel]
    close $channel
    llength [reference::spice_errors $text]
} -result 3

test reference-resistor-probe {Rr of 3.5 um at tt is the plan's probe of 25.56 kOhm within 0.5 %} -body {
    within [reference::resistance tt 3.5] 25.56e3 0.005
} -result 1

test reference-resistor-corners {Rr moves with the resistor corner but not with temperature} -body {
    set high_cold [reference::resistance ss_cold]
    set high_hot [reference::resistance ss_hot]
    set typical [reference::resistance tt]
    set low [reference::resistance ff_hot]
    list [within $high_hot $high_cold 0.001] [expr {$high_cold > 1.1 * $typical && $low < 0.9 * $typical}]
} -result {1 1}

# currents from the tables
test reference-missing-table {a missing table is refused} -setup {
    set reference::tables [file join $reference_build no_tables]
} -body {
    reference::current tt
} -cleanup restore_inputs -returnCodes error -match glob -result {*no_tables/tt/nfet_01v8_lvt.tsv: cannot read table*}

# A factor of 2 in the resistor or in the current lands far outside 15 %.
# Mr1's own width hardly matters (doubled, it moves the current by 5 %), but
# a factor of 2 in the unit scaling shows in Mp1 and Mn1 below. The slice
# gives 4 % above the simulated 5.69 uA.
test reference-current-tt {the reference current at tt is the simulated 5.69 uA within 15 %} -setup {
    set reference::tables [slice]
} -body {
    within [reference::current tt] 5.69e-6 0.15
} -cleanup restore_inputs -result 1

test reference-bias-tt {Mp1 and Mn1 at tt are the simulated 79.7 and 80.5 uA within 15 %} -setup {
    set reference::tables [slice]
} -body {
    set bias [reference::bias tt]
    list [within [dict get $bias mp1] 79.7e-6 0.15] [within [dict get $bias mn1] 80.5e-6 0.15]
} -cleanup restore_inputs -result {1 1}

test reference-loop-range-tt {the loop's range at tt is 10 uA plus the imbalance of Mp1 and Mn1} -setup {
    set reference::tables [slice]
} -body {
    set bias [reference::bias tt]
    set imbalance [expr {abs([dict get $bias mp1] - [dict get $bias mn1])}]
    list [within [reference::loop_range tt] [expr {10e-6 + $imbalance}] 1e-12] [expr {$imbalance < 5e-6}]
} -cleanup restore_inputs -result {1 1}

# Caches of the loop's solution and of the bias. A parameter file rewritten
# in place must not be answered from the cache.
proc write_parameters {path mn1_units} {
    set channel [open [file join $::root design fcicon_params.tcl] r]
    set text [read $channel]
    close $channel
    regsub -line {^(device Mn1 +\S+ +\S+ +\S+ +\S+ +)\S+} $text "\\1$mn1_units" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test reference-bias-cached {a second bias is the first, and a rewritten parameter file is worked out afresh} -setup {
    set reference::tables [slice]
    set saved_parameters $reference::parameters
    set reference::parameters [file join $reference_build fcicon_params.tcl]
    write_parameters $reference::parameters 14
} -body {
    set first [reference::bias tt]
    set second [reference::bias tt]
    write_parameters $reference::parameters 7
    set third [reference::bias tt]
    list [expr {$first eq $second}] [within [dict get $third mn1] [expr {[dict get $first mn1] / 2}] 1e-12]
} -cleanup {
    set reference::parameters $saved_parameters
    restore_inputs
} -result {1 1}

test reference-solve-drain {a changed drain voltage of Mr1 is not answered from the cache} -setup {
    set reference::tables [slice]
    set saved_drain $reference::drain
} -body {
    set first [reference::solve tt]
    set reference::drain 0.6
    set second [reference::solve tt]
    expr {[dict get $first gate] != [dict get $second gate]}
} -cleanup {
    set reference::drain $saved_drain
    restore_inputs
} -result 1

test reference-forget-caches {forget empties the caches of solutions and biases with the tables} -setup {
    set reference::tables [slice]
} -body {
    reference::bias tt
    set before [list [dict size $reference::solutions] [dict size $reference::biases]]
    reference::forget
    list $before [dict size $reference::solutions] [dict size $reference::biases] [dict size $reference::loaded]
} -cleanup restore_inputs -result {{1 1} 0 0 0}

# tables and resistor runs side by side
test reference-preload {tables read side by side give the bias of tables read one by one} -setup {
    set reference::tables [slice]
} -body {
    set single [reference::bias tt]
    reference::forget
    set count [reference::preload {tt tt} {}]
    list $count [expr {[reference::bias tt] eq $single}]
} -cleanup restore_inputs -result {3 1}

test reference-preload-missing {a missing table is refused by the preload as by the table reader} -setup {
    set reference::tables [file join $reference_build no_tables]
} -body {
    reference::preload {tt}
} -cleanup restore_inputs -returnCodes error -match glob -result {*no_tables/tt/nfet_01v8_lvt.tsv: cannot read table (make tables writes the tables)}

test reference-resistors-side-by-side {resistor runs side by side give the values of single runs} -body {
    set reference::resistances [dict create]
    reference::finish_resistors [reference::start_resistors {tt ff_hot tt}]
    set together [dict values $reference::resistances]
    set reference::resistances [dict create]
    list [llength $together] [expr {$together eq [list [reference::resistance tt] [reference::resistance ff_hot]]}]
} -result {2 1}

test reference-resistors-unknown {a corner that cannot start is left to resistance, which refuses it} -body {
    list [reference::start_resistors {nowhere}] [catch {reference::resistance nowhere} message] $message
} -match glob -result {{} 1 {unknown corner 'nowhere'*}}

# A resistor run's log, copied beside where its deck would be
proc resistor_log {name} {
    set run [file join $::reference_build logs]
    file mkdir $run
    file copy -force [case $name.txt] [file join $run $name.log]
    return $run
}

test reference-resistor-values {a resistor run's values in deck order, a bare integer read as a real} -body {
    set values [reference::resistor_values tt [resistor_log resistors_values] resistors_values 2 0 {}]
    list [lindex $values 0] [expr {[lindex $values 1] / 2}]
} -result {15190.99 1.5}

test reference-resistor-values-short {a log without the last resistor's value is refused} -body {
    reference::resistor_values tt [resistor_log resistors_values] resistors_values 3 0 {}
} -returnCodes error -match glob -result {ngspice gave no value of resistor 2 at tt*}

test reference-resistor-values-garbled {a garbled value is refused} -body {
    reference::resistor_values tt [resistor_log resistors_garbled] resistors_garbled 1 0 {}
} -returnCodes error -match glob -result {ngspice gave no value of resistor 0 at tt*}

test reference-resistor-values-missing {a run without a log is refused} -body {
    reference::resistor_values tt [file join $reference_build logs] no_such_run 1 1 {child killed}
} -returnCodes error -match glob -result {ngspice failed on the resistors at tt: child killed*}
