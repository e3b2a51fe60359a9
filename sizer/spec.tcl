# Reader of the specification's limits file, the one place where the corners
# and test conditions are written. The sizer reads the copy under signoff/.

namespace eval spec {
    # the channel's limits copy
    variable limits [file join [file dirname [file dirname [file normalize [info script]]]] signoff channel.limits.toml]

    # test conditions that the sizer needs, the corners' params in SI units
    variable conditions {cdet cload qmip qfull te th tshape ileak}

    # keys of a corner, with the defaults of those that may be left out
    variable corner_keys {name process vdd temp res cap params}
    variable corner_defaults {res typ cap typ}
    variable processes {tt ss ff sf fs}
    variable resistor_corners {typ low high}

    variable number {[-+]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][-+]?[0-9][0-9_]*)?}
    variable bare_key {[A-Za-z0-9_-]+}
}

proc spec::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the limits file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# A line less its comment. A # inside a string is kept.
proc spec::strip_comment {line} {
    set quote ""
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$quote eq ""} {
            if {$character eq "#"} {
                return [string range $line 0 [expr {$index - 1}]]
            }
            if {$character in {\" '}} {
                set quote $character
            }
        } elseif {$character eq "\\" && $quote eq "\""} {
            incr index
        } elseif {$character eq $quote} {
            set quote ""
        }
    }
    return $line
}

# Index of the first character at or after index that is no blank.
proc spec::skip {text index} {
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
    return $index
}

# One TOML value at index, as {kind value next_index}. Kinds are string,
# number, boolean, array (a list of {kind value}) and table (a dict of
# {kind value}). Running out of text inside an array throws the code more.
proc spec::value {text index} {
    variable number
    set index [skip $text $index]
    set character [string index $text $index]
    switch -- $character {
        "" {
            return -code error -errorcode more "a value is missing"
        }
        "\"" {
            set result ""
            for {incr index} {$index < [string length $text]} {incr index} {
                set character [string index $text $index]
                if {$character eq "\""} {
                    return [list string $result [expr {$index + 1}]]
                }
                if {$character eq "\\"} {
                    set escaped [string index $text [incr index]]
                    if {![dict exists {\" \" \\ \\ n \n t \t} $escaped]} {
                        error "unknown escape \\$escaped in a string"
                    }
                    set character [dict get {\" \" \\ \\ n \n t \t} $escaped]
                }
                append result $character
            }
            error "a string is not closed"
        }
        "'" {
            set end [string first ' $text [expr {$index + 1}]]
            if {$end < 0} {
                error "a string is not closed"
            }
            return [list string [string range $text [expr {$index + 1}] [expr {$end - 1}]] [expr {$end + 1}]]
        }
        "\[" {
            set items {}
            set index [skip $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\]"} {
                if {$index >= [string length $text]} {
                    return -code error -errorcode more "an array is not closed"
                }
                lassign [value $text $index] kind item index
                lappend items [list $kind $item]
                set index [skip $text $index]
                switch -- [string index $text $index] {
                    , { set index [skip $text [expr {$index + 1}]] }
                    "\]" {}
                    "" { return -code error -errorcode more "an array is not closed" }
                    default { error "expected , or \] in an array at '[string range $text $index end]'" }
                }
            }
            return [list array $items [expr {$index + 1}]]
        }
        "\{" {
            set items [dict create]
            set index [skip $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\}"} {
                lassign [key $text $index] name index
                if {[dict exists $items $name]} {
                    error "key $name is given twice in an inline table"
                }
                lassign [value $text $index] kind item index
                dict set items $name [list $kind $item]
                set index [skip $text $index]
                switch -- [string index $text $index] {
                    , { set index [skip $text [expr {$index + 1}]] }
                    "\}" {}
                    default { error "expected , or \} in an inline table at '[string range $text $index end]'" }
                }
            }
            return [list table $items [expr {$index + 1}]]
        }
    }
    if {[regexp {\A(?:true|false)(?![A-Za-z0-9_])} [string range $text $index end] word]} {
        return [list boolean [expr {$word eq "true"}] [expr {$index + [string length $word]}]]
    }
    if {[regexp "\\A$number" [string range $text $index end] word] &&
        ![regexp {\A[A-Za-z0-9_.:]} [string range $text [expr {$index + [string length $word]}] end]]} {
        return [list number [string map {_ ""} $word] [expr {$index + [string length $word]}]]
    }
    error "cannot read the value '[string range $text $index end]'"
}

# A key and its = at index, as {name next_index}.
proc spec::key {text index} {
    variable bare_key
    set index [skip $text $index]
    if {[string index $text $index] eq "\""} {
        lassign [value $text $index] -> name index
    } elseif {[regexp "\\A$bare_key" [string range $text $index end] name]} {
        incr index [string length $name]
    } else {
        error "expected a key at '[string range $text $index end]'"
    }
    set index [skip $text $index]
    if {[string index $text $index] ne "="} {
        error "expected = after the key $name"
    }
    return [list $name [expr {$index + 1}]]
}

# One key = value entry of a line, as {name kind value}
proc spec::entry {text} {
    lassign [key $text 0] name index
    lassign [value $text $index] kind item index
    if {[string trim [string range $text $index end]] ne ""} {
        error "text after the value"
    }
    return [list $name $kind $item]
}

# The limits file as a list of tables {header line values}, the first of
# them the file's top level with the header "". A line that is not TOML of
# the kinds above fails with its number.
proc spec::parse {path} {
    set tables [list [list "" 0 [dict create]]]
    set lines [split [read_text $path] \n]
    set count [llength $lines]
    for {set number 1} {$number <= $count} {incr number} {
        set start $number
        set line [string trim [strip_comment [lindex $lines $number-1]]]
        if {$line eq ""} {
            continue
        }

        # table headers
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name] ||
            [regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            lappend tables [list $name $number [dict create]]
            continue
        }

        # key = value, an array running on over the lines below
        while {[catch {entry $line} parsed options]} {
            if {[dict get $options -errorcode] ne "more" || $number == $count} {
                error "$path:$start: cannot read '[string trim [lindex $lines $start-1]]': $parsed"
            }
            incr number
            append line " " [string trim [strip_comment [lindex $lines $number-1]]]
        }
        lassign $parsed name kind item
        lassign [lindex $tables end] header table_line values
        if {[dict exists $values $name]} {
            error "$path:$start: key $name is given twice"
        }
        dict set values $name [list $kind $item]
        lset tables end [list $header $table_line $values]
    }
    return $tables
}

# One field of a corner of a given kind.
proc spec::field {where values name kind} {
    lassign [dict get $values $name] found item
    if {$found ne $kind} {
        error "$where has $name of kind $found, where a $kind is needed"
    }
    return $item
}

# Corners of a limits file: name -> {process vdd temp res cap conditions},
# the conditions a dict of the corner's params.
proc spec::corners {path} {
    variable corner_keys
    variable corner_defaults
    variable processes
    variable resistor_corners
    variable conditions
    set corners [dict create]
    foreach table [parse $path] {
        lassign $table header line values
        if {$header ne "corner"} {
            continue
        }
        set where "$path:$line: the corner"
        foreach name [dict keys $values] {
            if {$name ni $corner_keys} {
                error "$where has an unknown key $name"
            }
        }
        foreach {name text} $corner_defaults {
            if {![dict exists $values $name]} {
                dict set values $name [list string $text]
            }
        }
        foreach name $corner_keys {
            if {![dict exists $values $name]} {
                error "$where gives no $name"
            }
        }
        set name [field $where $values name string]
        set where "$path:$line: corner $name"
        if {[dict exists $corners $name]} {
            error "$where is given twice"
        }
        set corner [dict create]
        foreach key {process res cap} known [list $processes $resistor_corners $resistor_corners] {
            set item [field $where $values $key string]
            if {$item ni $known} {
                error "$where has $key '$item' (known: $known)"
            }
            dict set corner $key $item
        }
        set vdd [field $where $values vdd number]
        if {$vdd <= 0} {
            error "$where has vdd $vdd, no positive supply"
        }
        dict set corner vdd $vdd
        dict set corner temp [field $where $values temp number]
        set given [dict create]
        dict for {key entry} [field $where $values params table] {
            lassign $entry kind item
            if {$kind ne "number"} {
                error "$where has the param $key of kind $kind, where a number is needed"
            }
            dict set given $key $item
        }
        foreach key $conditions {
            if {![dict exists $given $key]} {
                error "$where gives no param $key"
            }
            if {[dict get $given $key] <= 0} {
                error "$where has $key [dict get $given $key], where a positive value is needed"
            }
        }
        dict set corner conditions $given
        dict set corners $name $corner
    }
    if {![dict size $corners]} {
        error "$path: no corner is given"
    }
    return $corners
}

# Test conditions that every corner of a limits file shares, as the sizer
# takes one value of each
proc spec::conditions {path {corners {}}} {
    variable conditions
    if {$corners eq ""} {
        set corners [corners $path]
    }
    set first [lindex [dict keys $corners] 0]
    set shared [dict get $corners $first conditions]
    set faults {}
    dict for {name corner} $corners {
        foreach key $conditions {
            if {[dict get $corner conditions $key] != [dict get $shared $key]} {
                lappend faults "$path: $key is [dict get $corner conditions $key] at $name and\
                    [dict get $shared $key] at $first, and the sizer takes one value for every corner"
            }
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [dict filter $shared script {key item} {expr {$key in $conditions}}]
}

# The sizer's specification: the corners and their shared test conditions.
# Every corner's process needs the three device tables.
proc spec::read {path table_folder} {
    set corners [corners $path]
    set shared [conditions $path $corners]
    set faults {}
    dict for {name corner} $corners {
        foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            if {![file readable [file join $table_folder [dict get $corner process] $device.tsv]]} {
                lappend faults "$path: corner $name: no table of $device for process\
                    '[dict get $corner process]' in $table_folder"
            }
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [dict create corners $corners conditions $shared]
}
