# Reader of the layout parameter files that the sizing tool writes for Magic.
#
# A file that cannot be read in full is refused with every fault it holds,
# so that no layout is ever drawn from half a parameter set.

namespace eval params {
    variable here [file dirname [file normalize [info script]]]

    # the passives that the layouts draw
    variable passives {res_xhigh_po_0p35 res_high_po_0p35 cap_mim_m3_1}

    # limits in um beyond the length windows of devrules
    variable minimum_width 0.42
    variable resistor_width 0.35
    variable mim_window {2 30}

    variable tolerance 1e-9
}

# The transistor length windows are those of the netlist check.
source [file join $params::here .. sizer devrules.tcl]

# unsigned decimals as the sizing tool prints them
proc params::is_size {text} {
    return [regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
}

proc params::is_count {text} {
    return [regexp {^[1-9][0-9]*$} $text]
}

proc params::outside {value low high} {
    variable tolerance
    return [expr {$value < $low - $tolerance || $value > $high + $tolerance}]
}

# Faults of the sizes of one device, as a list of messages.
proc params::size_faults {type width length} {
    variable minimum_width
    variable resistor_width
    variable mim_window
    variable tolerance

    set faults {}
    if {[dict exists $devrules::transistors $type]} {
        lassign [dict get $devrules::transistors $type] low high
        if {[outside $length $low $high]} {
            lappend faults "$type length $length um is outside $low to $high um"
        }
        if {$width < $minimum_width - $tolerance} {
            lappend faults "$type width $width um is below $minimum_width um"
        }
    } elseif {$type in {res_xhigh_po_0p35 res_high_po_0p35}} {
        if {abs($width - $resistor_width) > $tolerance} {
            lappend faults "$type width $width um is not $resistor_width um"
        }
    } elseif {$type eq "cap_mim_m3_1"} {
        lassign $mim_window low high
        foreach {key value} [list width $width length $length] {
            if {[outside $value $low $high]} {
                lappend faults "$type $key $value um is outside $low to $high um"
            }
        }
    }
    return $faults
}

# Read one parameter file into a dict NAME -> {type width length fingers units}.
proc params::read {path} {
    variable passives

    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the parameter file"
    }
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        error "$path: cannot read the parameter file: $message"
    }

    set lines [split $text \n]
    set faults {}
    set devices [dict create]
    set first_seen [dict create]

    # generator line
    set header [string trim [lindex $lines 0]]
    if {![regexp -nocase {^#.*\m(written|generated)\M} $header]} {
        lappend faults "$path:1: the first line is no comment that names the generator"
    }

    set number 0
    foreach raw $lines {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # shape of the line
        if {![string is list $line] || [llength $line] != 7 || [lindex $line 0] ne "device"} {
            lappend faults "$path:$number: cannot read '$line'; expected device NAME TYPE WIDTH LENGTH FINGERS UNITS"
            continue
        }
        lassign $line -> name type width length fingers units

        # field by field
        set before [llength $faults]
        if {[dict exists $first_seen $name]} {
            lappend faults "$path:$number: device $name is already on line [dict get $first_seen $name]"
        } else {
            dict set first_seen $name $number
        }
        if {![dict exists $devrules::transistors $type] && $type ni $passives} {
            lappend faults "$path:$number: $name has type '$type', which is not allowed"
        }
        foreach {key value} [list width $width length $length] {
            if {![is_size $value]} {
                lappend faults "$path:$number: $name $key '$value' is not a size in um"
            }
        }
        foreach {key value} [list fingers $fingers units $units] {
            if {![is_count $value]} {
                lappend faults "$path:$number: $name $key '$value' is not a positive integer"
            }
        }
        if {[llength $faults] > $before} {
            continue
        }

        # ranges of the plan
        foreach fault [size_faults $type $width $length] {
            lappend faults "$path:$number: $name $fault"
        }
        dict set devices $name [dict create type $type width $width length $length \
            fingers $fingers units $units]
    }

    if {![llength $faults] && ![dict size $devices]} {
        lappend faults "$path: no device found"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $devices
}

# Instances of a cell's netlist, name -> {model nets sizes}.
proc params::netlist {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the netlist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set inside 0
    set instances [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        set position [lsearch -exact $words $model]
        if {$model eq "" || $position < 3} {
            error "$path: cannot read the instance '$line'"
        }
        set sizes {}
        foreach word [lrange $words [expr {$position + 1}] end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                error "$path: cannot read '$word' in '$line'"
            }
            dict set sizes [string tolower $key] $value
        }
        dict set instances [lindex $words 0] [dict create \
            model [string range $model 14 end] \
            nets [lrange $words 1 [expr {$position - 1}]] sizes $sizes]
    }
    if {![dict size $instances]} {
        error "$path: no instance of $cell"
    }
    return $instances
}

# Parameter name of an instance, XMp1_3 -> Mp1.
proc params::base_name {instance} {
    regsub {^X} $instance {} name
    regsub {_[0-9]+$} $name {} name
    return $name
}

# Check of the netlist's sizes against the parameter file.
proc params::check {instances sizes} {
    set faults {}
    set counts [dict create]
    dict for {name instance} $instances {
        set base [base_name $name]
        if {![dict exists $sizes $base]} {
            lappend faults "$name has no entry in the parameter file"
            continue
        }
        dict incr counts $base
        set entry [dict get $sizes $base]
        if {[dict get $instance model] ne [dict get $entry type]} {
            lappend faults "$name is [dict get $instance model] in the netlist and [dict get $entry type] in the parameter file"
        }
        switch -glob -- [dict get $entry type] {
            res_* { set pairs {l length}; set terminals 3 }
            cap_* { set pairs {w width l length}; set terminals 2 }
            default { set pairs {w width l length nf fingers}; set terminals 4 }
        }
        if {[llength [dict get $instance nets]] != $terminals} {
            lappend faults "$name has [llength [dict get $instance nets]] terminals, not $terminals"
        }
        foreach {key field} $pairs {
            if {![dict exists $instance sizes $key]} {
                lappend faults "$name gives no $key in the netlist"
                continue
            }
            set value [dict get $instance sizes $key]
            if {![string is double -strict $value]} {
                lappend faults "$name has $key = '$value' in the netlist, which is no plain number"
            } elseif {abs($value - [dict get $entry $field]) > 1e-9} {
                lappend faults "$name has $key = $value in the netlist and [dict get $entry $field] in the parameter file"
            }
        }
    }
    dict for {base entry} $sizes {
        set count [expr {[dict exists $counts $base] ? [dict get $counts $base] : 0}]
        if {$count != [dict get $entry units]} {
            lappend faults "$base has $count instances in the netlist and [dict get $entry units] units in the parameter file"
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
}
