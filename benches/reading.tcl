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
