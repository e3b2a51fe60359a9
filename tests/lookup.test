source [file join $root tables lookup.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# The two slices are tables of tables/sweep.tcl on a 0.2 V grid. The small
# lookup_*.tsv cases hold nine rows of the nfet slice on a 0.8 V grid.
# lookup_good.tsv is whole, lookup_nan.tsv has no noise at VDS = 0 and each
# of the others carries one fault.
set nfet [lookup::load [case tables_slice_tt_nfet_01v8_lvt.tsv] sky130A tt nfet_01v8_lvt]
set pfet [lookup::load [case tables_slice_tt_pfet_01v8_lvt.tsv] sky130A tt pfet_01v8_lvt]

proc good {device} {
    return [lookup::load [case lookup_good.tsv] sky130A tt $device]
}

# The fields of one row of a table file, found by its five coordinates.
proc row {name temp l vsb vgs vds} {
    set channel [open [case $name] r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -glob $lines [join [list $temp $l $vsb $vgs $vds *] \t]]
    if {$index < 0} {
        error "$name has no row at $temp $l $vsb $vgs $vds"
    }
    return [split [lindex $lines $index] \t]
}

# Interpolation between two neighbours along one axis, at the middle and a
# quarter of the way. Returns whether the quantity rises or falls between
# them and whether each interpolated value is within 1e-12 of the weighted
# mean. The quarter point would show the two weights swapped.
proc midway {table quantity axis low high {point {}}} {
    set point [dict merge {temp 27 l 0.5 vsb 0 vgs 0.8 vds 0.8} $point]
    set values {}
    foreach fraction {0 1 0.5 0.25} {
        dict set point $axis [expr {$low + $fraction * ($high - $low)}]
        lappend values [lookup::value $table $quantity {*}[dict values $point]]
    }
    lassign $values first second middle quarter
    set result [expr {$first < $second ? "rising" : "falling"}]
    foreach {value weight} [list $middle 0.5 $quarter 0.25] {
        set mean [expr {(1 - $weight) * $first + $weight * $second}]
        lappend result [expr {abs($value - $mean) <= 1e-12 * abs($mean)}]
    }
    return $result
}

# loading
test lookup-load-nfet {the nfet slice loads with every row} -body {
    list [llength [dict get $nfet column id_a]] [dict get $nfet lengths] [dict get $nfet width]
} -result {2376 {0.15 0.25 0.35 0.5 1 2} 5}

test lookup-load-pfet {the pfet slice loads with every row} -body {
    list [llength [dict get $pfet column id_a]] [dict get $pfet lengths]
} -result {1584 {0.35 0.5 1 2}}

test lookup-header {the header gives the grid of the first line} -body {
    set header [lookup::header $nfet]
    list [dict get $header corner] [dict get $header temperatures] [dict get $header vsbs] \
        [dict get $header step] [dict get $header bottom] [dict get $header top] \
        [llength [dict get $header vgs]] [llength [dict get $header vds]]
} -result {tt {27 85} {0 0.3} 0.2 -0.4 1.6 11 9}

test lookup-load-small {the small case table loads} -body {
    llength [dict get [good nfet_01v8_lvt] column sid_a2_hz]
} -result 9

# interpolation between neighbours
test lookup-mean-vgs {along VGS the interpolation is the mean, rising and falling} -body {
    list [midway $nfet id_a vgs 0.6 0.8] [midway $nfet gm_s vgs 1.4 1.6 {vds 0.2}]
} -result {{rising 1 1} {falling 1 1}}

test lookup-mean-vds {along VDS the interpolation is the mean, rising and falling} -body {
    list [midway $nfet id_a vds 0.6 0.8] [midway $nfet gds_s vds 0.6 0.8]
} -result {{rising 1 1} {falling 1 1}}

test lookup-mean-length {along L the interpolation is the mean, rising and falling} -body {
    list [midway $nfet cgg_f l 0.5 1] [midway $nfet id_a l 0.5 1]
} -result {{rising 1 1} {falling 1 1}}

test lookup-mean-temperature {along temperature the interpolation is the mean, rising and falling} -body {
    list [midway $nfet id_a temp 27 85] [midway $nfet gm_s temp 27 85]
} -result {{rising 1 1} {falling 1 1}}

test lookup-mean-vsb {along VSB the interpolation is the mean, rising and falling} -body {
    list [midway $nfet vth_v vsb 0 0.3] [midway $nfet id_a vsb 0 0.3]
} -result {{rising 1 1} {falling 1 1}}

test lookup-mean-pfet {the pfet interpolates the same way} -body {
    list [midway $pfet id_a vgs 0.6 0.8] [midway $pfet id_a l 0.5 1]
} -result {{rising 1 1} {falling 1 1}}

# grid points
test lookup-grid-point {a grid point gives the table's own values} -body {
    set fields [row tables_slice_tt_nfet_01v8_lvt.tsv 85 1 0.3 1.2 0.4]
    set result {}
    foreach quantity {id_a gm_s gmbs_s gds_s cgg_f cgs_f cgd_f vth_v} field [lrange $fields 5 12] {
        lappend result [expr {[lookup::value $nfet $quantity 85 1 0.3 1.2 0.4] == $field}]
    }
    lappend result [expr {[lookup::value $nfet sid 85 1 0.3 1.2 0.4] == [lindex $fields 13]}]
} -result {1 1 1 1 1 1 1 1 1}

test lookup-grid-gm-id {gm/ID at a grid point is gm over ID of that row} -body {
    lassign [lrange [row tables_slice_tt_nfet_01v8_lvt.tsv 27 0.5 0 0.6 1] 5 6] current gm
    expr {[lookup::value $nfet gm_id 27 0.5 0 0.6 1] == $gm / $current}
} -result 1

test lookup-grid-pfet {a pfet grid point gives the table's own ID and gds/ID} -body {
    set fields [row tables_slice_tt_pfet_01v8_lvt.tsv 27 0.35 0.3 1 0.6]
    list [expr {[lookup::value $pfet id_a 27 0.35 0.3 1 0.6] == [lindex $fields 5]}] \
        [expr {[lookup::value $pfet gds_id 27 0.35 0.3 1 0.6] == [lindex $fields 8] / [lindex $fields 5]}]
} -result {1 1}

test lookup-per-width {the per-width quantities divide by the table's 5 um} -body {
    set fields [row tables_slice_tt_nfet_01v8_lvt.tsv 27 0.15 0 0.8 0.8]
    list [expr {[lookup::value $nfet id_w 27 0.15 0 0.8 0.8] == [lindex $fields 5] / 5.0}] \
        [expr {[lookup::value $nfet cgg_w 27 0.15 0 0.8 0.8] == [lindex $fields 9] / 5.0}] \
        [expr {[lookup::value $nfet cgs_w 27 0.15 0 0.8 0.8] == [lindex $fields 10] / 5.0}] \
        [expr {[lookup::value $nfet sid_w 27 0.15 0 0.8 0.8] == [lindex $fields 13] / 5.0}]
} -result {1 1 1 1}

# range edges
test lookup-top-inside {a VGS just below the top is inside} -body {
    string is double -strict [lookup::value $nfet id_a 27 0.5 0 [expr {1.6 - 1e-6}] 0.8]
} -result 1

test lookup-top-past {a VGS just past the top is refused} -body {
    lookup::value $nfet id_a 27 0.5 0 1.601 0.8
} -returnCodes error -match glob -result {*vgs coordinate 1.601 is outside -0.4 to 1.6}

test lookup-bottom-inside {a VGS just above the bottom of the axis is inside} -body {
    string is double -strict [lookup::value $nfet id_a 27 0.5 0 -0.399 0.8]
} -result 1

test lookup-bottom-past {a VGS just below the bottom of the axis is refused} -body {
    lookup::value $nfet id_a 27 0.5 0 -0.401 0.8
} -returnCodes error -match glob -result {*vgs coordinate -0.401 is outside -0.4 to 1.6}

test lookup-vds-past {a VDS just past the top is refused} -body {
    lookup::value $nfet id_a 27 0.5 0 0.8 1.601
} -returnCodes error -match glob -result {*vds coordinate 1.601 is outside 0 to 1.6}

test lookup-vsb-edge {a VSB of exactly zero is inside} -body {
    string is double -strict [lookup::value $nfet id_a 27 0.5 0 0.8 0.8]
} -result 1

test lookup-vsb-below {a VSB just below zero is refused} -body {
    lookup::value $nfet id_a 27 0.5 -0.001 0.8 0.8
} -returnCodes error -match glob -result {*vsbs coordinate -0.001 is outside 0 to 0.3}

test lookup-length-short {an L below the shortest is refused} -body {
    lookup::value $pfet id_a 27 0.34 0 0.8 0.8
} -returnCodes error -match glob -result {*lengths coordinate 0.34 is outside 0.35 to 2}

test lookup-temperature-past {a temperature above the hottest is refused} -body {
    lookup::value $nfet id_a 86 0.5 0 0.8 0.8
} -returnCodes error -match glob -result {*temperatures coordinate 86 is outside 27 to 85}

# requests that have no answer
test lookup-unknown {an unknown quantity is refused} -body {
    lookup::value $nfet gm_w 27 0.5 0 0.8 0.8
} -returnCodes error -match glob -result {*unknown quantity 'gm_w'*}

test lookup-zero-current {gm/ID where ID is zero is refused} -body {
    lookup::value $nfet gm_id 27 0.5 0 0.8 0
} -returnCodes error -match glob -result {*gm_id is undefined where ID is zero}

# files that are refused
test lookup-missing {a missing table is refused} -body {
    lookup::load [case lookup_no_such_table.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_no_such_table.tsv: cannot read table}

test lookup-nokit {a request for the kit nokit is refused} -body {
    lookup::load [case lookup_good.tsv] nokit tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_good.tsv:1: table is for kit sky130A, not nokit}

test lookup-corner {a request for another corner is refused} -body {
    lookup::load [case lookup_good.tsv] sky130A ss nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_good.tsv:1: table is for corner tt, not ss}

test lookup-device {a request for another device is refused} -body {
    good pfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_good.tsv:1: table is for device nfet_01v8_lvt, not pfet_01v8_lvt}

test lookup-no-generator {a file without the generator line is refused} -body {
    lookup::load [case lookup_no_generator.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_no_generator.tsv:1: first line is not the header of tables/sweep.tcl}

test lookup-columns {a column header with a renamed column is refused} -body {
    lookup::load [case lookup_columns.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_columns.tsv:2: column header is not*}

test lookup-garbled-row {a row with a field missing is refused} -body {
    lookup::load [case lookup_garbled_row.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_garbled_row.tsv:7: expected 14 fields, found 13}

test lookup-text-row {nan outside the noise column is refused} -body {
    lookup::load [case lookup_text_row.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_text_row.tsv:7: gm_s 'nan' is no number}

test lookup-short {a table with a row missing is refused} -body {
    lookup::load [case lookup_short.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_short.tsv: 8 rows, the grid of the first line needs 9}

test lookup-order {a table with two rows swapped is refused} -body {
    lookup::load [case lookup_order.tsv] sky130A tt nfet_01v8_lvt
} -returnCodes error -match glob -result {*lookup_order.tsv:4: row is at 27 0.15 0 0 1.6, the grid expects 27 0.15 0 0 0.8}

# noise next to nan points
test lookup-nan-between {noise between a nan point and a number is refused} -body {
    set table [lookup::load [case lookup_nan.tsv] sky130A tt nfet_01v8_lvt]
    lookup::value $table sid 27 0.15 0 0.8 0.4
} -returnCodes error -match glob -result {*sid_a2_hz has no value at row 6, which the interpolation needs}

test lookup-nan-point {noise at a nan point is refused} -body {
    set table [lookup::load [case lookup_nan.tsv] sky130A tt nfet_01v8_lvt]
    lookup::value $table sid_w 27 0.15 0 1.6 0
} -returnCodes error -match glob -result {*sid_a2_hz has no value at row 9,*}

test lookup-nan-neighbour {noise beside a nan point reads its own row} -body {
    set table [lookup::load [case lookup_nan.tsv] sky130A tt nfet_01v8_lvt]
    list [lookup::value $table sid 27 0.15 0 0.8 0.8] [lookup::value $table id_a 27 0.15 0 0.8 0]
} -result {4.613e-23 0.0}

# VGS from gm/ID
test lookup-gmid-round-trip {the VGS of a grid point comes back from its gm/ID} -body {
    set gmid [lookup::value $nfet gm_id 27 0.5 0 0.8 0.8]
    expr {abs([lookup::vgs_at_gmid $nfet 27 0.5 0 $gmid 0.8] - 0.8) < 1e-3}
} -result 1

test lookup-gmid-between {a VGS between grid points comes back from its gm/ID} -body {
    set gmid [lookup::value $nfet gm_id 85 0.35 0.15 0.53 1.1]
    expr {abs([lookup::vgs_at_gmid $nfet 85 0.35 0.15 $gmid 1.1] - 0.53) < 1e-3}
} -result 1

test lookup-gmid-pfet {a pfet VGS comes back from its gm/ID} -body {
    set gmid [lookup::value $pfet gm_id 27 1 0.3 0.6 0.8]
    expr {abs([lookup::vgs_at_gmid $pfet 27 1 0.3 $gmid 0.8] - 0.6) < 1e-3}
} -result 1

test lookup-gmid-quantity {at_gmid gives the quantity at that VGS} -body {
    set gmid [lookup::value $nfet gm_id 27 0.5 0 1.2 0.8]
    set wanted [lookup::value $nfet id_w 27 0.5 0 1.2 0.8]
    expr {abs([lookup::at_gmid $nfet id_w 27 0.5 0 $gmid 0.8] - $wanted) < 1e-9 * $wanted}
} -result 1

test lookup-gmid-high {a gm/ID above weak inversion is refused} -body {
    lookup::vgs_at_gmid $nfet 27 0.5 0 40 0.8
} -returnCodes error -match glob -result {*gm/ID 40 is outside the reachable*}

test lookup-gmid-low {a gm/ID below that of the top VGS is refused} -body {
    lookup::at_gmid $nfet id_w 27 0.5 0 1 0.8
} -returnCodes error -match glob -result {*gm/ID 1 is outside the reachable*}

# drain current and gate voltage at a current
test lookup-current-grid {the current at a grid point is the table's own} -body {
    set own [lookup::value $nfet id_a 27 0.5 0 0.8 0.8]
    expr {abs([lookup::current $nfet 27 0.5 0 0.8 0.8] - $own) < 1e-12 * $own}
} -result 1

test lookup-current-between {between two grid points the current lies between them} -body {
    set low [lookup::current $nfet 27 0.5 0 0.6 0.8]
    set high [lookup::current $nfet 27 0.5 0 0.8 0.8]
    set middle [lookup::current $nfet 27 0.5 0 0.7 0.8]
    expr {$low < $middle && $middle < $high}
} -result 1

test lookup-vgs-round-trip {the gate voltage of a grid point's current is that point} -body {
    format %.4f [lookup::vgs_at_current $nfet 27 0.5 0 0.8 [lookup::value $nfet id_a 27 0.5 0 1.0 0.8]]
} -result 1.0000

test lookup-vgs-diode {a diode's gate voltage has its drain on its gate} -body {
    format %.4f [lookup::vgs_at_current $nfet 27 0.5 0 diode [lookup::value $nfet id_a 27 0.5 0 0.6 0.6]]
} -result 0.6000

test lookup-vgs-too-much {a current beyond the top of the VGS axis is refused} -body {
    lookup::vgs_at_current $nfet 27 0.5 0 0.8 1.0
} -returnCodes error -match glob -result {*needs more than VGS 1.6 V*}

test lookup-vgs-too-little {a current below the bottom of the VGS axis is refused} -body {
    lookup::vgs_at_current $nfet 27 0.5 0 0.8 1e-25
} -returnCodes error -match glob -result {*needs VGS below -0.4 V*}

# Two tables with the same grid and values, wherever they were read from.
# Children send numbers, so values are compared as numbers and nan as the
# word.
proc same_table {first second} {
    if {[dict remove [lookup::header $first] path] ne [dict remove [lookup::header $second] path]} {
        return "headers differ"
    }
    foreach name [lrange $lookup::columns 5 end] {
        set ours [dict get $first column $name]
        set theirs [dict get $second column $name]
        if {[llength $ours] != [llength $theirs]} {
            return "$name has [llength $ours] rows against [llength $theirs]"
        }
        foreach a $ours b $theirs {
            if {$a eq "nan" || $b eq "nan" ? $a ne $b : $a != $b} {
                return "$name differs, $a against $b"
            }
        }
    }
    return same
}

set many_requests [list \
    [list [case lookup_good.tsv] sky130A tt nfet_01v8_lvt] \
    [list [case lookup_nan.tsv] sky130A tt nfet_01v8_lvt] \
    [list [case tables_slice_tt_nfet_01v8_lvt.tsv] sky130A tt nfet_01v8_lvt] \
    [list [case tables_slice_tt_pfet_01v8_lvt.tsv] sky130A tt pfet_01v8_lvt]]

test lookup-many-same {tables read by children are the tables read here, nan included} -body {
    lmap request $many_requests table [lookup::load_many $many_requests 2] {
        same_table [lookup::load {*}$request] $table
    }
} -result {same same same same}

test lookup-many-nan {a nan that children send is still refused by the interpolation} -body {
    set table [lindex [lookup::load_many $many_requests 2] 1]
    lookup::value $table sid_w 27 0.15 0 1.6 0
} -returnCodes error -match glob -result {*sid_a2_hz has no value at row 9,*}

test lookup-many-fault {a table that a child cannot read raises the error of lookup::load} -body {
    lookup::load_many [list [lindex $many_requests 0] [list [case lookup_garbled_row.tsv] sky130A tt nfet_01v8_lvt]] 2
} -returnCodes error -match glob -result {*lookup_garbled_row.tsv:7: expected 14 fields, found 13}

test lookup-many-first {of two faulty tables the first asked for is named} -body {
    lookup::load_many [list [list [case lookup_short.tsv] sky130A tt nfet_01v8_lvt] \
        [list [case lookup_garbled_row.tsv] sky130A tt nfet_01v8_lvt]] 2
} -returnCodes error -match glob -result {*lookup_short.tsv: 8 rows, the grid of the first line needs 9}

# The clean reading takes only rows spelled as the grid. A row spelled
# otherwise is left to the row loop, which reads the same numbers.
proc clean_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [lrange [split $text \n] 0 end-1]
    set table [lookup::first_line $path [lindex $lines 0] sky130A tt nfet_01v8_lvt]
    return [lookup::clean_columns $text $lines $table]
}

test lookup-clean-spelling {a grid coordinate spelled 0.80 goes to the row loop and reads the same} -setup {
    set folder [file join $root build tests lookup]
    file mkdir $folder
    set respelled [file join $folder lookup_respelled.tsv]
    set channel [open [case lookup_good.tsv] r]
    set text [read $channel]
    close $channel
    set channel [open $respelled w]
    puts -nonewline $channel [string map [list "\t0.8\t" "\t0.80\t"] $text]
    close $channel
} -body {
    list [expr {[llength [clean_of [case lookup_good.tsv]]] > 0}] [llength [clean_of $respelled]] \
        [same_table [good nfet_01v8_lvt] [lookup::load $respelled sky130A tt nfet_01v8_lvt]]
} -result {1 0 same}

# the bracket's bisection against a walk along the axis
proc walked {table axis value} {
    set points [dict get $table $axis]
    set index 0
    while {$index < [llength $points] - 2 && $value > [lindex $points $index+1] - $lookup::tolerance} {
        incr index
    }
    return $index
}

test lookup-bracket-walk {the bisection finds the interval that a walk along VGS finds} -body {
    set wrong {}
    foreach gate [dict get $nfet vgs] {
        foreach value [list $gate [expr {$gate + 1e-10}] [expr {$gate - 1e-10}] [expr {$gate + 0.07}]] {
            if {$value < -0.4 || $value > 1.6} {
                continue
            }
            if {[lindex [lookup::bracket $nfet vgs $value] 0] != [walked $nfet vgs $value]} {
                lappend wrong $value
            }
        }
    }
    set wrong
} -result {}
