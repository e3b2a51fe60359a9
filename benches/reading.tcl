# Readers shared by the benches' post scripts. Each fails on what it cannot
# read, so that a figure is never taken from a missing or garbled input.

namespace eval reading {}

# A decimal number that is finite. Tcl's own double test takes hex, nan and
# inf, which no bench prints.
proc reading::finite {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) != Inf}]
}

# A finite number, or an error naming where it came from.
proc reading::number {text where} {
    if {![finite $text]} {
        error "$where: '$text' is no finite number"
    }
    return [expr {double($text)}]
}

# A deck's lines after its title, with its relative includes made absolute
# from the deck's own folder
proc reading::deck_body {path what} {
    set body {}
    foreach line [lrange [split [text $path $what] \n] 1 end] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> head name] && [file pathtype $name] ne "absolute"} {
            set line "$head[file normalize [file join [file dirname $path] $name]]"
        }
        lappend body $line
    }
    return $body
}

# Lines before a deck's .endc
proc reading::before_endc {body extra where} {
    set ends [lsearch -all -regexp -nocase $body {^\s*\.endc\s*$}]
    if {[llength $ends] != 1} {
        error "$where has [llength $ends] ends of its control section, not one"
    }
    set end [lindex $ends 0]
    return [concat [lrange $body 0 $end-1] $extra [lrange $body $end end]]
}

# The whole text of a file.
proc reading::text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read $what"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
