# Range of the leakage loop from the leakage bench's two DC sweeps.
#
# Each sweep runs from no leakage outward and gives outb minus vref. The loop
# holds outb near vref until its feedback device runs out of range, and we take
# the leakage where outb first lies a window away from vref as the loop's edge.
# The margin is that edge less the specified leakage, so it is what the loop has
# left when the detector leaks ileak of that sign.

source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval leakage {
    # outb off vref where the loop counts as lost, in V
    variable window 0.02
}

# rows of leakage and outb minus vref, as ngspice's wrdata writes them
proc leakage::read_sweep {path} {
    set text [reading::text $path "the sweep"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![reading::finite [lindex $line 0]] || ![reading::finite [lindex $line 1]]} {
            error "$path, line $number: '$line' is no pair of numbers"
        }
        lappend rows [list {*}$line]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] points, too few for an edge"
    }
    return $rows
}

# leakage magnitude where |outb - vref| first reaches the window, and the
# number of lone points passed over on the way
#
# Every point of the sweep goes through ngspice's gmin stepping, which now and
# then lands on a false solution for one point. So a point outside the window
# counts as the edge only when the next point lies outside it too.
proc leakage::edge {rows} {
    variable window

    # sweep order and direction
    set first [lindex $rows 0 0]
    if {abs($first) > 1e-9} {
        error "the sweep starts at [format %g $first] A, not at zero leakage"
    }
    set direction [expr {[lindex $rows end 0] > 0 ? 1 : -1}]
    set previous_leakage 0.0
    set previous_offset [expr {abs([lindex $rows 0 1])}]
    set lone 0
    if {$previous_offset >= $window} {
        if {abs([lindex $rows 1 1]) >= $window} {
            return [list 0.0 0]
        }
        incr lone
    }
    set count [llength $rows]
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $rows $index] leakage offset
        if {($leakage - [lindex $rows [expr {$index - 1}] 0]) * $direction <= 0} {
            error "the sweep is not monotonic at [format %g $leakage] A"
        }
        set offset [expr {abs($offset)}]
        if {$offset < $window} {
            set previous_leakage $leakage
            set previous_offset $offset
            continue
        }

        # a lone point outside the window
        if {$index + 1 < $count && abs([lindex $rows [expr {$index + 1}] 1]) < $window} {
            incr lone
            continue
        }

        # linear crossing of the window from the last point inside it
        set fraction [expr {($window - $previous_offset) / ($offset - $previous_offset)}]
        set crossing [expr {$previous_leakage + $fraction * ($leakage - $previous_leakage)}]
        return [list [expr {abs($crossing)}] $lone]
    }
    error "outb stays within [expr {$window * 1000}] mV of vref up to\
        [format %g [expr {abs($previous_leakage)}]] A, so the sweep does not reach the loop's edge"
}

# margins in uA from the folder of one run, as name = number lines
proc leakage::margins {folder ileak} {
    lassign [edge [read_sweep [file join $folder leakage_plus.txt]]] plus plus_lone
    lassign [edge [read_sweep [file join $folder leakage_minus.txt]]] minus minus_lone
    set plus_margin [expr {1e6 * ($plus - $ileak)}]
    set minus_margin [expr {1e6 * ($minus - $ileak)}]
    set lines {}
    lappend lines [format "lcc_edge_plus_ua = %.4g" [expr {1e6 * $plus}]]
    lappend lines [format "lcc_edge_minus_ua = %.4g" [expr {1e6 * $minus}]]
    lappend lines [format "lcc_margin_plus_ua = %.4g" $plus_margin]
    lappend lines [format "lcc_margin_minus_ua = %.4g" $minus_margin]
    lappend lines [format "lcc_margin_ua = %.4g" [expr {min($plus_margin, $minus_margin)}]]
    lappend lines "lcc_lone_points = [expr {$plus_lone + $minus_lone}]"
    return [join $lines \n]
}

# command line, as signoff's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_ILEAK} {
        if {![info exists env($name)]} {
            puts stderr "leakage_margin: $name is not set"
            exit 1
        }
    }
    if {![reading::finite $env(SIGNOFF_ILEAK)] || $env(SIGNOFF_ILEAK) <= 0} {
        puts stderr "leakage_margin: SIGNOFF_ILEAK '$env(SIGNOFF_ILEAK)' is no positive current"
        exit 1
    }
    if {[catch {leakage::margins $env(SIGNOFF_DIR) $env(SIGNOFF_ILEAK)} result]} {
        puts stderr "leakage_margin: $result"
        exit 1
    }
    puts $result
}
