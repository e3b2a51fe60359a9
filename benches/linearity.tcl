# The least-squares line through the linearity bench's 17 signed peak
# amplitudes and the largest residual from it, run by signoff after the
# bench. Full scale comes from SIGNOFF_QFULL, the corner's qfull.

source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval linearity {
    # charges of the plan, -qfull to +qfull in 16 steps
    variable points 17

    # numbers of a point line, in the order the deck prints them
    variable fields {charge amplitude in_swing mp2_low mn2_low mp2_rest mn2_rest highest lowest}
}

# Point lines of the log, each a dict of the fields above.
proc linearity::read_points {path} {
    variable fields
    set text [reading::text $path "the bench's log"]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[lindex [split [string trim $line]] 0] ne "linearity_point"} {
            continue
        }
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] != [llength $fields]} {
            error "$path:$number: [llength $words] numbers where [llength $fields] belong"
        }
        set point [dict create]
        foreach name $fields word $words {
            dict set point $name [reading::number $word "$path:$number, $name"]
        }
        lappend result $point
    }
    return $result
}

# Least-squares line through charges and amplitudes: slope, intercept and
# the residual of each point, in the order given.
proc linearity::fit {charges amplitudes} {
    set count [llength $charges]
    if {$count != [llength $amplitudes]} {
        error "$count charges against [llength $amplitudes] amplitudes"
    }
    if {$count < 3} {
        error "a line through $count points has no residual"
    }

    # means, then centred sums
    set charge_mean [expr {[tcl::mathop::+ {*}$charges] / double($count)}]
    set amplitude_mean [expr {[tcl::mathop::+ {*}$amplitudes] / double($count)}]
    set spread 0.0
    set product 0.0
    foreach charge $charges amplitude $amplitudes {
        set offset [expr {$charge - $charge_mean}]
        set spread [expr {$spread + $offset * $offset}]
        set product [expr {$product + $offset * ($amplitude - $amplitude_mean)}]
    }
    if {$spread == 0} {
        error "every charge is the same, so there is no line"
    }
    set slope [expr {$product / $spread}]
    set intercept [expr {$amplitude_mean - $slope * $charge_mean}]

    set residuals {}
    foreach charge $charges amplitude $amplitudes {
        lappend residuals [expr {$amplitude - ($slope * $charge + $intercept)}]
    }
    return [dict create slope $slope intercept $intercept residuals $residuals]
}

# INL in percent of the fitted output at full scale, and the charge of the
# largest residual. The amplitudes carry the channel's sign, so a working
# channel has a positive slope.
proc linearity::inl {charges amplitudes full} {
    set line [fit $charges $amplitudes]
    set scale [expr {[dict get $line slope] * $full}]
    if {$scale <= 0} {
        error "the fitted output at full scale is [format %.4g $scale], so the channel has the wrong sign or no gain"
    }
    set worst 0.0
    set worst_charge {}
    foreach charge $charges residual [dict get $line residuals] {
        if {abs($residual) >= $worst} {
            set worst [expr {abs($residual)}]
            set worst_charge $charge
        }
    }
    return [dict create inl_pct [expr {100.0 * $worst / $scale}] worst_charge $worst_charge \
        slope [dict get $line slope] intercept [dict get $line intercept]]
}

# Figure lines of the bench from its points.
proc linearity::report {points full} {
    if {[llength $points] != $linearity::points} {
        error "[llength $points] charges where the plan asks for $linearity::points"
    }
    set charges [lmap point $points {dict get $point charge}]
    set amplitudes [lmap point $points {dict get $point amplitude}]
    set sorted [lsort -real $charges]
    if {abs([lindex $sorted 0] + $full) > 1e-6 * $full || abs([lindex $sorted end] - $full) > 1e-6 * $full} {
        error "the charges run from [lindex $sorted 0] to [lindex $sorted end] C, not over +/- $full C"
    }
    set result [inl $charges $amplitudes $full]

    # extremes over all charges
    set negative [lindex $points [lsearch -exact -real $charges [lindex $sorted 0]]]
    set positive [lindex $points [lsearch -exact -real $charges [lindex $sorted end]]]
    set in_swing [tcl::mathfunc::max {*}[lmap point $points {dict get $point in_swing}]]
    set mp2_low [tcl::mathfunc::min {*}[lmap point $points {dict get $point mp2_low}]]
    set mn2_low [tcl::mathfunc::min {*}[lmap point $points {dict get $point mn2_low}]]

    set lines {}
    lappend lines [format "inl_pct = %.4g" [dict get $result inl_pct]]
    lappend lines [format "inl_worst_fc = %.4g" [expr {1e15 * [dict get $result worst_charge]}]]
    lappend lines [format "slope_mv_per_fc = %.5g" [expr {1e-12 * [dict get $result slope]}]]
    lappend lines [format "in_excursion_mv = %.4g" [expr {1e3 * $in_swing}]]
    lappend lines [format "mp2_unit_min_ua = %.4g" [expr {1e6 * $mp2_low}]]
    lappend lines [format "mn2_unit_min_ua = %.4g" [expr {1e6 * $mn2_low}]]
    lappend lines [format "mp2_min_of_rest = %.4g" [expr {$mp2_low / [dict get $negative mp2_rest]}]]
    lappend lines [format "mn2_min_of_rest = %.4g" [expr {$mn2_low / [dict get $negative mn2_rest]}]]
    lappend lines [format "out_high_v = %.5g" [dict get $negative highest]]
    lappend lines [format "out_low_v = %.5g" [dict get $positive lowest]]
    return $lines
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/linearity.tcl \[LOG\]"
        exit 2
    }
    if {[catch {
        if {[llength $argv]} {
            set log [lindex $argv 0]
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set log [file join $env(SIGNOFF_DIR) run.log]
        } else {
            error "SIGNOFF_DIR is not set and no log is given"
        }
        if {![info exists env(SIGNOFF_QFULL)]} {
            error "SIGNOFF_QFULL is not set"
        }
        set full [reading::number $env(SIGNOFF_QFULL) "SIGNOFF_QFULL"]
        linearity::report [linearity::read_points $log] $full
    } lines]} {
        puts stderr "linearity: $lines"
        exit 1
    }
    puts [join $lines \n]
}
