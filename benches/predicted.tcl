# The sizer's predictions against the simulated figures of one corner, run
# by signoff after the ac, pulse and noise benches. Anything missing or
# unreadable is an error, never a zero.

source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval predicted {
    # figure of the bench, column of the predictions, printed name
    variable pairs {
        ac {{ri_ohm ri_ohm ri_error_pct} {ro_ohm ro_ohm ro_error_pct}}
        pulse {{gain_pos_mv gain_mv gain_error_pct}}
        noise {{enc_e enc_e enc_error_pct}}
    }

    variable default_predictions [file join build sizing predictions.tsv]
}

# One corner's row of the prediction table as a dict of column to text.
proc predicted::row {path corner} {
    set header {}
    set found {}
    set number 0
    foreach line [split [reading::text $path "the predictions"] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            if {[lindex $header 0] ne "corner"} {
                error "$path:$number: the header does not begin with corner"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields under [llength $header] columns"
        }
        if {[lindex $fields 0] eq $corner} {
            if {$found ne ""} {
                error "$path:$number: a second row for corner $corner"
            }
            foreach column $header field $fields {
                dict set found $column $field
            }
        }
    }
    if {$header eq ""} {
        error "$path: no header line"
    }
    if {$found eq ""} {
        error "$path: no row for corner '$corner'"
    }
    return $found
}

# The figures 'name = number' of a log, each name once.
proc predicted::figures {path} {
    set result [dict create]
    set number 0
    foreach line [split [reading::text $path "the bench's log"] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $result $name]} {
            error "$path:$number: $name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

# Lines 'name = number' of a bench's prediction errors in percent.
proc predicted::compare {bench corner log predictions} {
    variable pairs
    if {![dict exists $pairs $bench]} {
        error "no predictions for bench '$bench' (known: [dict keys $pairs])"
    }
    set row [row $predictions $corner]
    set figures [figures $log]
    set lines {}
    foreach pair [dict get $pairs $bench] {
        lassign $pair figure column name
        if {![dict exists $row $column]} {
            error "$predictions: no column $column"
        }
        if {![dict exists $figures $figure]} {
            error "$log: no line '$figure = number'"
        }
        set predicted [reading::number [dict get $row $column] "$predictions, $corner, $column"]
        set simulated [reading::number [dict get $figures $figure] "$log, $figure"]
        if {$simulated == 0} {
            error "$log: $figure is zero, so no error can be taken against it"
        }
        set stem [string range $name 0 end-[string length _error_pct]]
        lappend lines "${stem}_predicted = $predicted from column $column"
        lappend lines [format "%s = %.4g" $name [expr {100.0 * abs($simulated - $predicted) / abs($simulated)}]]
    }
    return $lines
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set predictions $predicted::default_predictions
    set arguments $argv
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "--predictions"} {
        set predictions [lindex $arguments 2]
        set arguments [lrange $arguments 0 0]
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh benches/predicted.tcl BENCH \[--predictions FILE\]"
        exit 2
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "predicted: $name is not set"
            exit 1
        }
    }
    if {[catch {
        predicted::compare [lindex $arguments 0] $env(SIGNOFF_CORNER) \
            [file join $env(SIGNOFF_DIR) run.log] $predictions
    } lines]} {
        puts stderr "predicted: $lines"
        exit 1
    }
    puts [join $lines \n]
}
