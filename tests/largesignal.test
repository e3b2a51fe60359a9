source [file join $root sizer largesignal.tcl]
source [file join $root layout params.tcl]
source [file join $root tests slice.tcl]

# the weighting and pulse of the plan's bench
chain::configure {tshape 25e-9 te 7e-9 th 20e-9}

proc case {name} {
    return [file join $::root tests cases $name]
}

# slice tables at tt, loaded once
proc slice_tables {} {
    if {![info exists ::largesignal_tables]} {
        set ::largesignal_tables [largesignal::load_tables [slice] tt]
    }
    return $::largesignal_tables
}

# The slice grid stops at VSB = 0.3 V, so the test corner puts the input
# node at 0.15 V and uses a small pair (tests/cases/largesignal_slice.tcl)
# that carries I_in there with its gates inside the tables. The output
# mirrors are the first cut's.
proc slice_corner {args} {
    set corner [dict create name slice process tt temperature_c 27 supply_v 1.5 \
        total_a 86e-6 input_a 32e-6 in_v 0.15 a_v 0.6 b_v 0 vref_v 0.92 \
        load_ohm 16e3 output_f 1.125e-12 cdet_f 5e-12 ci_f 0.5e-12 \
        sizing [params::read [case largesignal_slice.tcl]] tables [slice_tables]]
    return [dict merge $corner $args]
}

proc slice_curves {} {
    if {![info exists ::largesignal_curves]} {
        set ::largesignal_curves [largesignal::curves [slice_corner]]
    }
    return $::largesignal_curves
}

# The first cut at tt with the operating point of doc/fcicon.rst.
proc first_cut_tt {} {
    return [dict create name tt process tt temperature_c 27 supply_v 1.5 \
        total_a 86e-6 input_a 32e-6 in_v 0.754 a_v 1.034 b_v 0.423 vref_v 0.92 \
        load_ohm 16e3 output_f 1.125e-12 cdet_f 5e-12 ci_f 0.5e-12 \
        sizing [params::read [file join $::root design fcicon_params.tcl]] tables [slice_tables]]
}

proc verdict_result {inl lowest bm} {
    return [dict create inl_pct $inl lowest_branch_a $lowest bm_a $bm lowest_branch Mn2]
}

# sizes
test largesignal-scale {a device's factor is its width times its units over 5 um} -body {
    set corner [first_cut_tt]
    list [format %.4g [dict get [largesignal::device $corner Mp2] scale]] \
        [format %.4g [dict get [largesignal::device $corner Mni] scale]]
} -result {12.8 18.58}

test largesignal-types {the signal path of the first cut needs three tables} -body {
    lsort [largesignal::sizing_types [params::read [file join $::root design fcicon_params.tcl]]]
} -result {nfet_01v8_lvt nfet_03v3_nvt pfet_01v8_lvt}

# linear stand-in
test largesignal-linear {straight device curves and exact mirrors give INL below 0.01 %} -body {
    set result [largesignal::check [slice_corner] -linear 1]
    set inl [dict get $result inl_pct]
    expr {$inl < 0.01 ? "ok" : "INL $inl %"}
} -result ok

test largesignal-linear-sign {positive charges give positive signed amplitudes} -body {
    set result [largesignal::check [slice_corner] -linear 1]
    set signs {}
    foreach charge [dict get $result charges_c] amplitude [dict get $result amplitudes_v] {
        lappend signs [expr {$charge == 0 ? 0 : ($charge * $amplitude > 0 ? 1 : -1)}]
    }
    lsort -unique $signs
} -result {0 1}

# sign of the channel
test largesignal-sign-positive {+qmip makes the output fall and never rise} -body {
    set run [largesignal::response [slice_curves] 4e-15]
    set fall [expr {[dict get $run baseline_v] - [dict get $run lowest_v]}]
    set rise [expr {[dict get $run highest_v] - [dict get $run baseline_v]}]
    list [expr {$fall > 1e-3}] [expr {$rise < 1e-9}]
} -result {1 1}

test largesignal-sign-negative {-qmip makes the output rise and never fall} -body {
    set run [largesignal::response [slice_curves] -4e-15]
    set fall [expr {[dict get $run baseline_v] - [dict get $run lowest_v]}]
    set rise [expr {[dict get $run highest_v] - [dict get $run baseline_v]}]
    list [expr {$rise > 1e-3}] [expr {$fall < 1e-9}]
} -result {1 1}

test largesignal-rest {without charge the output stays on its baseline for the whole run} -body {
    set run [largesignal::response [slice_curves] 0.0]
    set spread [expr {[dict get $run highest_v] - [dict get $run lowest_v]}]
    expr {$spread < 1e-9 ? "ok" : "moved by $spread V"}
} -result ok

test largesignal-rest-vref {at rest branch a balances at vref} -body {
    set offset [expr {abs([dict get [slice_curves] baseline_v] - 0.92)}]
    expr {$offset < 1e-9 ? "ok" : "baseline $offset V off vref"}
} -result ok

# the whole check on table curves
test largesignal-check-table {the table curves give 17 amplitudes that rise with the charge} -body {
    set result [largesignal::check [slice_corner]]
    set amplitudes [dict get $result amplitudes_v]
    set rising 1
    foreach low [lrange $amplitudes 0 end-1] high [lrange $amplitudes 1 end] {
        if {$high <= $low} {
            set rising 0
        }
    }
    list [llength $amplitudes] $rising [expr {[dict get $result highest_v] > 0.92}] \
        [expr {[dict get $result lowest_branch_a] > 0}]
} -result {17 1 1 1}

# the fit
test largesignal-fit {one point off a line by d gives INL of 16/17 d over the full-scale output} -body {
    set charges {}
    set amplitudes {}
    for {set k -8} {$k <= 8} {incr k} {
        set charge [expr {$k * 50e-15}]
        lappend charges $charge
        lappend amplitudes [expr {4e11 * $charge + ($k == 0 ? 1e-3 : 0.0)}]
    }
    set inl [dict get [largesignal::fit $charges $amplitudes 400e-15] inl_pct]
    set expected [expr {100.0 * 16.0 / 17.0 * 1e-3 / (4e11 * 400e-15)}]
    expr {abs($inl - $expected) < 1e-9 ? "ok" : "INL $inl %, expected $expected %"}
} -result ok

test largesignal-fit-sign {a channel that does not invert is refused} -body {
    largesignal::fit {-1e-13 0 1e-13} {1e-3 0 -1e-3} 400e-15
} -returnCodes error -match glob -result {*not positive, so the channel does not invert}

# the verdict
test largesignal-accept-inl-over {INL just past 0.8 % is rejected} -body {
    lindex [largesignal::accept [dict create tt [verdict_result 0.8001 20e-6 40e-6]]] 0
} -result 0

test largesignal-accept-inl-under {INL just inside 0.8 % is accepted} -body {
    lindex [largesignal::accept [dict create tt [verdict_result 0.7999 20e-6 40e-6]]] 0
} -result 1

test largesignal-accept-branch-under {a branch current just under a quarter of I_bm is rejected} -body {
    largesignal::accept [dict create tt [verdict_result 0.5 9.99e-6 40e-6]]
} -match glob -result {0 {smallest branch current Mn2 9.99 uA at tt against a quarter of I_bm, 10.00 uA is too small}}

test largesignal-accept-branch-over {a branch current just over a quarter of I_bm is accepted} -body {
    lindex [largesignal::accept [dict create tt [verdict_result 0.5 10.01e-6 40e-6]]] 0
} -result 1

test largesignal-accept-worst-inl {the worst INL decides in either order} -body {
    set one [largesignal::accept [dict create ss_hot [verdict_result 0.70 20e-6 40e-6] \
        ss_cold [verdict_result 0.85 20e-6 40e-6]]]
    set two [largesignal::accept [dict create ss_cold [verdict_result 0.85 20e-6 40e-6] \
        ss_hot [verdict_result 0.70 20e-6 40e-6]]]
    list [expr {$one eq $two}] $one
} -result {1 {0 {INL 0.850 % at ss_cold is above 0.8 %}}}

test largesignal-accept-worst-branch {the branch furthest below its own quarter of I_bm decides in either order} -body {
    set one [largesignal::accept [dict create ff_hot [verdict_result 0.5 8e-6 30e-6] \
        ss_cold [verdict_result 0.5 9.9e-6 40e-6]]]
    set two [largesignal::accept [dict create ss_cold [verdict_result 0.5 9.9e-6 40e-6] \
        ff_hot [verdict_result 0.5 8e-6 30e-6]]]
    list [expr {$one eq $two}] [lindex $one 0] [string match {*at ss_cold*} [lindex $one 1]]
} -result {1 0 1}

test largesignal-accept-tie {a tie goes to the corner first by name in either order} -body {
    set one [largesignal::accept [dict create ss_hot [verdict_result 0.9 20e-6 40e-6] \
        ff_cold [verdict_result 0.9 20e-6 40e-6]]]
    set two [largesignal::accept [dict create ff_cold [verdict_result 0.9 20e-6 40e-6] \
        ss_hot [verdict_result 0.9 20e-6 40e-6]]]
    list [expr {$one eq $two}] $one
} -result {1 {0 {INL 0.900 % at ff_cold is above 0.8 %}}}

test largesignal-accept-both {an accepted sizing names its worst corners in either order} -body {
    set one [largesignal::accept [dict create tt [verdict_result 0.4 15e-6 40e-6] \
        ss_cold [verdict_result 0.6 12e-6 40e-6]]]
    set two [largesignal::accept [dict create ss_cold [verdict_result 0.6 12e-6 40e-6] \
        tt [verdict_result 0.4 15e-6 40e-6]]]
    list [expr {$one eq $two}] $one
} -result {1 {1 {INL 0.600 % at ss_cold and smallest branch current Mn2 12.00 uA at ss_cold against a quarter of I_bm, 10.00 uA}}}

test largesignal-accept-empty {no corners are refused} -body {
    largesignal::accept {}
} -returnCodes error -result {no corner results to judge}

test largesignal-accept-incomplete {a result without INL is refused} -body {
    largesignal::accept [dict create tt [dict create lowest_branch_a 1e-5 bm_a 4e-5]]
} -returnCodes error -result {the result of corner tt has no inl_pct}

# refusals
test largesignal-missing-table {a corner without the native's table is refused} -body {
    largesignal::check [slice_corner tables [dict remove [slice_tables] nfet_03v3_nvt]]
} -returnCodes error -result {corner slice: no table of nfet_03v3_nvt is loaded for Mni}

test largesignal-missing-file {a table file that is not there is refused} -body {
    largesignal::load_tables [slice] ss
} -returnCodes error -match glob -result {*ss/nfet_01v8_lvt.tsv: cannot read table}

test largesignal-wrong-process {tt tables are refused for an ss corner} -body {
    largesignal::check [slice_corner process ss]
} -returnCodes error -match glob -result {corner slice: the table given for * is no sky130A ss * table}

test largesignal-missing-key {a corner without R_L is refused} -body {
    largesignal::check [dict remove [slice_corner] load_ohm]
} -returnCodes error -result {corner slice gives no load_ohm}

test largesignal-zero-load {a zero R_L is refused} -body {
    largesignal::check [slice_corner load_ohm 0]
} -returnCodes error -result {corner slice: load_ohm must be positive, got 0.0}

test largesignal-option {an unknown option is refused} -body {
    largesignal::check [slice_corner] -fast 1
} -returnCodes error -result {unknown option '-fast' (known: -linear)}

test largesignal-input-window {an input node driven past the tables stops the check} -body {
    largesignal::check [slice_corner in_v 0.28]
} -returnCodes error -match glob -result {corner slice: the input node reached * V, past 0.300000 V, where Mni's VSB leaves its table}

test largesignal-output-window {an output driven past its curves stops the check} -body {
    largesignal::check [slice_corner load_ohm 100e3 output_f 0.3e-12]
} -returnCodes error -match glob -result {corner slice: the output reached * V, past * V, where *}

test largesignal-first-cut-tt {the first cut at tt is refused, its input node beyond the slice} -body {
    largesignal::check [first_cut_tt]
} -returnCodes error -match glob -result {corner tt: Mni: *vsbs coordinate 0.754 is outside 0 to 0.3}

# mirrors with source resistors
test largesignal-degenerated-copy {a degenerated array copies its input current at the input's own VDS} -body {
    set corner [slice_corner resistances [dict create Rn2 20e3 Rn3 20e3]]
    set input [largesignal::device $corner Mn2]
    set output [largesignal::device $corner Mn3]
    set wanted 20e-6
    set gate [largesignal::degenerated_gate $corner $input $wanted]
    set source [expr {$wanted / [largesignal::units $corner $input] * 20e3}]
    set copy [largesignal::degenerated_current $corner $output $gate [expr {$source + $largesignal::input_unit_vds}]]
    expr {abs($copy / $wanted * [largesignal::units $corner $input] / [largesignal::units $corner $output] - 1) < 0.01}
} -result 1

test largesignal-degenerated-sense {a larger source resistor carries less at the same gate} -body {
    set small [slice_corner resistances [dict create Rn3 10e3]]
    set large [slice_corner resistances [dict create Rn3 40e3]]
    set device [largesignal::device $small Mn3]
    list [expr {[largesignal::degenerated_current $large $device 0.9 0.8]
        < [largesignal::degenerated_current $small $device 0.9 0.8]}]
} -result 1

test largesignal-degenerated-missing {a mirror without its resistor's value is refused} -body {
    set corner [slice_corner resistances [dict create Rn2 20e3]]
    largesignal::degenerated_current $corner [largesignal::device $corner Mn3] 0.9 0.8
} -returnCodes error -match glob -result {*no value of Rn3*}
