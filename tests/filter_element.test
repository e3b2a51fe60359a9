# Rewriter of the filter element study on netlists of its own. No test here
# runs ngspice.

source [file join $root tests decks.tcl]

# The study in an interpreter of its own, so that its copy of the sizer's
# reference module leaves the other tests' state alone.
set filter_study [interp create]
$filter_study eval [list source [file join $root benches filter_element.tcl]]

proc filter_rewrite {name} {
    set path [case $name]
    return [$::filter_study eval [list filter_element::rewrite [reading::text $path "the case"] $path]]
}

# Instance lines of a text whose names match a pattern, each its words.
proc filter_lines {text pattern} {
    set result {}
    foreach line [split $text \n] {
        if {[string match -nocase $pattern [lindex $line 0]]} {
            lappend result [regexp -all -inline {\S+} $line]
        }
    }
    return $result
}

# replacement
test filter-element-both {both filter resistors become two diode-connected pfets between their own nets} -body {
    set text [filter_rewrite filter_core.spice]
    list [llength [filter_lines $text XRf?]] [lmap words [filter_lines $text XRf?_?] {lrange $words 0 5}]
} -result {0 {{XRf1_a rf1_mid rf1_mid nbias vdd sky130_fd_pr__pfet_01v8_lvt} {XRf1_b rf1_mid rf1_mid n1_gate vdd sky130_fd_pr__pfet_01v8_lvt} {XRf2_a rf2_mid rf2_mid pbias vdd sky130_fd_pr__pfet_01v8_lvt} {XRf2_b rf2_mid rf2_mid p1_gate vdd sky130_fd_pr__pfet_01v8_lvt}}}

test filter-element-sizes {each device of the element is 1/2 um with the diffusion of one finger} -body {
    lmap words [filter_lines [filter_rewrite filter_core.spice] XRf?_?] {lrange $words 6 end}
} -result [lrepeat 4 {W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58}]

test filter-element-switches {the preset switches gain the diffusion of their fingers} -body {
    lmap words [filter_lines [filter_rewrite filter_core.spice] XMw?] {lrange $words 6 end}
} -result {{W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58} {W=2 L=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16}}

test filter-element-rest {every other line comes through unchanged and in its place} -body {
    set original [split [reading::text [case filter_core.spice] "the case"] \n]
    set rewritten [split [filter_rewrite filter_core.spice] \n]
    set kept [lsearch -all -inline -not -regexp $original {^(XRf|XMw|\+)}]
    set left [lsearch -all -inline -not -regexp $rewritten {^(XRf|XMw|\* Rf. as )}]
    expr {$left eq $kept && [llength $kept] == 7}
} -result 1

# junctions that the study prints
test filter-element-junctions {the middle node and the far end belong to the filtered line, the diode node to none} -body {
    set text [filter_rewrite filter_core.spice]
    set lines {}
    foreach junction [$filter_study eval [list filter_element::junctions_of $text]] {
        lassign $junction figure - - - net line
        lappend lines $figure $net $line
    }
    set lines
} -result {junction_rf1_a_d_fa rf1_mid n1_gate junction_rf1_a_s_fa nbias {} junction_rf1_b_d_fa rf1_mid n1_gate junction_rf1_b_s_fa n1_gate n1_gate junction_rf2_a_d_fa rf2_mid p1_gate junction_rf2_a_s_fa pbias {} junction_rf2_b_d_fa rf2_mid p1_gate junction_rf2_b_s_fa p1_gate p1_gate junction_mw1_d_fa nbias {} junction_mw1_s_fa n1_gate n1_gate junction_mw2_d_fa pbias {} junction_mw2_s_fa p1_gate p1_gate}

# refusals
test filter-element-no-rf1 {a netlist without Rf1 is refused by name} -body {
    filter_rewrite filter_no_rf1.spice
} -returnCodes error -match glob -result {*filter_no_rf1.spice: no instance XRf1}

test filter-element-garbled {a filter resistor of two nodes is refused with its line} -body {
    filter_rewrite filter_garbled.spice
} -returnCodes error -match glob -result {*filter_garbled.spice:5: cannot read XRf1 *: 2 nodes where r0, r1 and sub are expected}

interp delete $filter_study
