# Reader of the sizer's specification file. Quantities come back in SI units.

namespace eval spec {
    # required quantities and their unit
    variable required {
        cdet F cload F qmip C qfull C te s th s tshape s
    }
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6}
}

# A number with its unit, in SI, or an error naming what is wrong.
proc spec::value {number unit expected} {
    variable prefixes
    if {![string is double -strict $number]} {
        error "'$number' is no number"
    }
    if {$unit eq ""} {
        error "$number has no unit, and $expected is required"
    }
    if {$expected eq "degC"} {
        if {$unit ne "degC"} {
            error "unit '$unit' is not degC"
        }
        return [expr {double($number)}]
    }
    set prefix [string range $unit 0 end-[string length $expected]]
    if {[string range $unit end-[expr {[string length $expected] - 1}] end] ne $expected ||
        ![dict exists $prefixes $prefix]} {
        error "unit '$unit' is not a multiple of $expected"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# The specification file as a dict: quantity values by name, and corners by
# name with process, temperature and supply. Every corner's process needs
# the three device tables in the table folder.
proc spec::read {path table_folder} {
    variable required
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the specification"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set faults {}
    set quantities [dict create]
    set corners [dict create]
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            lappend faults "$path:$number: cannot read '$line'"
            continue
        }
        switch -- [lindex $line 0] {
            quantity {
                if {[llength $line] ni {3 4}} {
                    lappend faults "$path:$number: expected quantity NAME NUMBER UNIT"
                    continue
                }
                lassign $line -> name amount unit
                if {![dict exists $required $name]} {
                    lappend faults "$path:$number: unknown quantity '$name'"
                } elseif {[catch {value $amount $unit [dict get $required $name]} result]} {
                    lappend faults "$path:$number: $name: $result"
                } else {
                    dict set quantities $name $result
                }
            }
            corner {
                if {[llength $line] != 7} {
                    lappend faults "$path:$number: expected corner NAME PROCESS TEMPERATURE degC SUPPLY V"
                    continue
                }
                lassign $line -> name process temperature temperature_unit supply supply_unit
                if {[catch {
                    set celsius [value $temperature $temperature_unit degC]
                    set volts [value $supply $supply_unit V]
                } result]} {
                    lappend faults "$path:$number: corner $name: $result"
                    continue
                }
                foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
                    if {![file readable [file join $table_folder $process $device.tsv]]} {
                        lappend faults "$path:$number: corner $name: no table of $device for process '$process' in $table_folder"
                    }
                }
                dict set corners $name [dict create process $process temperature $celsius supply $volts]
            }
            default {
                lappend faults "$path:$number: cannot read '$line'"
            }
        }
    }
    foreach name [dict keys $required] {
        if {![dict exists $quantities $name]} {
            lappend faults "$path: quantity $name is missing"
        }
    }
    if {![dict size $corners]} {
        lappend faults "$path: no corner is given"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [dict create quantities $quantities corners $corners]
}
