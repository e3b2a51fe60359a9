# Device rules of the specification, applied to a SPICE netlist.
#
# Only three transistor types and the kit's passives may appear, with the
# length limits of the specification and of the kit's model bins. A netlist
# that cannot be read line by line is refused, never passed.

namespace eval devrules {
    variable kits {sky130}

    # allowed transistors with their length window in um
    variable transistors {
        nfet_01v8_lvt {0.15 100}
        pfet_01v8_lvt {0.35 100}
        nfet_03v3_nvt {0.5 0.9}
    }

    # the kit's passives
    variable passives {
        res_xhigh_po_0p35 res_xhigh_po_0p69 res_xhigh_po_1p41
        res_high_po_0p35 res_high_po_0p69 res_high_po_1p41
        cap_mim_m3_1 cap_mim_m3_2
    }

    # ideal elements that a signed-off block may not hold
    variable ideal {r c l v i e f g h b k}
}

# SI suffixes
proc devrules::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# Logical lines with continuations joined, as {line-number text}.
proc devrules::lines {path} {
    if {![file readable $path]} {
        error "cannot read netlist '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        # inline comments
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path:$number: continuation with nothing before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Check one netlist; returns the count of devices or raises an error that
# lists every fault found.
proc devrules::check {path {kit sky130}} {
    variable kits
    variable transistors
    variable passives
    variable ideal

    if {$kit ni $kits} {
        error "kit '$kit' is not on this machine (known: $kits)"
    }
    set faults {}
    set devices 0
    set subcircuits {}
    set lines [lines $path]

    # own subcircuit names
    foreach entry $lines {
        lassign $entry number line
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend subcircuits [string tolower $name]
        }
    }

    set depth 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt { incr depth; continue }
            .ends { incr depth -1; continue }
            .lib - .include - .inc {
                if {![string match "*$kit*" [lindex $words 1]]} {
                    lappend faults "$path:$number: '$first' names no file of kit $kit: [lindex $words 1]"
                }
                continue
            }
            .* { continue }
        }
        set letter [string index $first 0]
        if {$letter eq "m"} {
            lappend faults "$path:$number: a bare MOS card; the kit's devices are subcircuits"
            continue
        }
        if {$letter ne "x"} {
            if {$depth > 0 && $letter in $ideal} {
                lappend faults "$path:$number: ideal element '[lindex $words 0]' inside a subcircuit"
            } elseif {$depth > 0} {
                lappend faults "$path:$number: cannot read '$line'"
            }
            continue
        }

        # instance: nodes, then a model, then key=value pairs
        set model ""
        set parameters {}
        set garbled 0
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
                    set garbled 1
                    break
                }
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] == 0} {
                set model [string tolower $word]
            } else {
                set garbled 1
                break
            }
        }
        if {$garbled || $model eq ""} {
            lappend faults "$path:$number: cannot read '$line'"
            continue
        }
        if {$model in $subcircuits} {
            if {[dict exists $parameters m]} {
                lappend faults "$path:$number: m= on own subcircuit '$model'; repeat the instance"
            }
            continue
        }
        incr devices
        if {![regexp "^${kit}_fd_pr__(.+)\$" $model -> type]} {
            lappend faults "$path:$number: '$model' is no device of kit $kit"
            continue
        }
        if {[dict exists $transistors $type]} {
            lassign [dict get $transistors $type] lmin lmax
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    lappend faults "$path:$number: $type without $key"
                    continue
                }
            }
            if {![dict exists $parameters l]} {
                continue
            }
            if {[catch {number [dict get $parameters l]} length]} {
                lappend faults "$path:$number: $length"
                continue
            }
            # lengths are in um; a tolerance of 1 nm
            if {$length < $lmin - 1e-3 || $length > $lmax + 1e-3} {
                lappend faults "$path:$number: $type L = $length um is outside $lmin to $lmax um"
            }
        } elseif {$type ni $passives} {
            lappend faults "$path:$number: $type is not an allowed device"
        }
    }
    if {$depth != 0} {
        lappend faults "$path: .subckt and .ends do not pair"
    }
    if {$devices == 0} {
        lappend faults "$path: no device found"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $devices
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status 0
    foreach path $argv {
        if {[catch {devrules::check $path} result]} {
            puts stderr $result
            puts "devrules: FAIL $path"
            set status 1
        } else {
            puts "devrules: PASS $path ($result devices)"
        }
    }
    if {![llength $argv]} {
        puts stderr "usage: tclsh sizer/devrules.tcl NETLIST ..."
        set status 2
    }
    exit $status
}
