# Area model of the sizing tool: a box for each device from its class, and
# one routing factor from the box sums to the drawn core. The constants are
# fitted once by `make area-fit` and frozen in sizer/area_model.tcl (R26).

namespace eval area {
    variable here [file dirname [file normalize [info script]]]
    variable model_path [file join $here area_model.tcl]

    # class of each device type
    variable classes {
        nfet_01v8_lvt     mos
        pfet_01v8_lvt     mos
        nfet_03v3_nvt     mos
        res_high_po_0p35  resistor
        res_xhigh_po_0p35 resistor
        cap_mim_m3_1      mim
    }

    # Terms of a box's width and height in each class. A MOS box grows by
    # one gate pitch per finger, a bent resistor by one strip pitch per
    # segment, and a MIM box with its plate.
    variable terms {
        mos      {width {1 fingers fingers*length} height {1 width/fingers}}
        resistor {width {1 segments} height {1 length/segments}}
        mim      {width {1 width} height {1 length}}
    }

    # models read so far, by path
    variable models [dict create]

    # limit of the drawn core's distance from the prediction
    variable tolerance_percent 10.0
}

# Class of a device type, or an error for a type the model has no box for.
proc area::class {type} {
    variable classes
    if {![dict exists $classes $type]} {
        error "the area model has no footprint class for device type '$type'"
    }
    return [dict get $classes $type]
}

# Values of one class's terms for a device, width terms and height terms.
proc area::term_values {type width length fingers} {
    switch -- [class $type] {
        mos {
            set across [list 1.0 $fingers [expr {$fingers * $length}]]
            set along [list 1.0 [expr {double($width) / $fingers}]]
        }
        resistor {
            set across [list 1.0 $fingers]
            set along [list 1.0 [expr {double($length) / $fingers}]]
        }
        mim {
            set across [list 1.0 $width]
            set along [list 1.0 $length]
        }
    }
    return [list $across $along]
}

proc area::dot {constants values} {
    set sum 0.0
    foreach constant $constants value $values {
        set sum [expr {$sum + $constant * $value}]
    }
    return $sum
}

# Width and height in um of one unit's box under a model.
proc area::box {model type width length fingers} {
    class $type
    if {![dict exists $model boxes $type]} {
        error "the area model holds no constants for device type '$type'"
    }
    lassign [term_values $type $width $length $fingers] across along
    set box [dict get $model boxes $type]
    return [list [dot [dict get $box width] $across] [dot [dict get $box height] $along]]
}

# Sum of the boxes of every unit of a sizing in um2.
proc area::footprint_sum {model sizing} {
    set sum 0.0
    dict for {name entry} $sizing {
        foreach key {type width length fingers units} {
            if {![dict exists $entry $key]} {
                error "device $name of the sizing has no $key"
            }
        }
        lassign [box $model [dict get $entry type] [dict get $entry width] \
            [dict get $entry length] [dict get $entry fingers]] box_width box_height
        set sum [expr {$sum + [dict get $entry units] * $box_width * $box_height}]
    }
    return $sum
}

# Predicted core area of a sizing in um2.
proc area::core {sizing {path ""}} {
    set model [model $path]
    return [expr {[dict get $model routing] * [footprint_sum $model $sizing]}]
}

# Model file

proc area::is_number {text} {
    return [expr {[string is double -strict $text] && $text == $text &&
        abs($text) < 1e30}]
}

# The committed model unless a path is given, read once per path.
proc area::model {{path ""}} {
    variable models
    variable model_path
    if {$path eq ""} {
        set path $model_path
    }
    set path [file normalize $path]
    if {![dict exists $models $path]} {
        dict set models $path [read_model $path]
    }
    return [dict get $models $path]
}

# The records of a generated file, each {number line}, with the faults of
# its generator line and of lines that are no Tcl list
proc area::records {path what generator} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read $what"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set faults {}
    set pattern [regsub -all {[][\\.*+?(){}^$|]} $generator {\\&}]
    if {![regexp -nocase "^#.*\\m(generated|written)\\M.*$pattern" [lindex $lines 0]]} {
        if {$generator eq ""} {
            lappend faults "$path:1: the first line is no comment that names the generator"
        } else {
            lappend faults "$path:1: the first line does not name $generator as its generator"
        }
    }
    set records {}
    set number 0
    foreach raw $lines {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            lappend faults "$path:$number: cannot read '$line'"
            continue
        }
        lappend records [list $number $line]
    }
    return [list $records $faults]
}

# A constants file read in full, or an error with every fault it holds.
proc area::read_model {path} {
    variable terms
    variable classes
    lassign [records $path "the area model; it is made by make area-fit" sizer/area_fit.tcl] records faults

    set routing ""
    set boxes [dict create]
    foreach record $records {
        lassign $record number line
        switch -- [lindex $line 0] {
            routing {
                if {[llength $line] != 2 || ![is_number [lindex $line 1]] || [lindex $line 1] <= 0} {
                    lappend faults "$path:$number: expected routing FACTOR, a positive number, not '$line'"
                } elseif {$routing ne ""} {
                    lappend faults "$path:$number: a second routing factor"
                } else {
                    set routing [lindex $line 1]
                }
            }
            box {
                lassign $line -> type kind
                if {![dict exists $classes $type] || [dict get $classes $type] ne $kind} {
                    lappend faults "$path:$number: '$type $kind' is no device type and class of the model"
                    continue
                }
                if {[dict exists $boxes $type]} {
                    lappend faults "$path:$number: a second box of $type"
                    continue
                }

                # width constants, then height constants
                set across [llength [dict get $terms $kind width]]
                set along [llength [dict get $terms $kind height]]
                set expected [list box $type $kind width {*}[lrepeat $across C] height {*}[lrepeat $along C]]
                if {[llength $line] != [llength $expected] || [lindex $line 3] ne "width" ||
                    [lindex $line [expr {4 + $across}]] ne "height"} {
                    lappend faults "$path:$number: expected '$expected', not '$line'"
                    continue
                }
                set width [lrange $line 4 [expr {3 + $across}]]
                set height [lrange $line [expr {5 + $across}] end]
                set bad {}
                foreach value [concat $width $height] {
                    if {![is_number $value]} {
                        lappend bad '$value'
                    }
                }
                if {[llength $bad]} {
                    lappend faults "$path:$number: [join $bad {, }] is no number"
                    continue
                }
                dict set boxes $type [dict create width $width height $height]
            }
            default {
                lappend faults "$path:$number: cannot read '$line'; expected routing or box"
            }
        }
    }
    if {$routing eq ""} {
        lappend faults "$path: no routing factor"
    }
    if {![dict size $boxes]} {
        lappend faults "$path: no box constants"
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [dict create routing $routing boxes $boxes]
}

# Drawn boxes

# Lines of a boxes file that Magic wrote from a GDS, each {kind name cell x1
# y1 x2 y2}, or an error with every fault.
proc area::read_boxes {path} {
    lassign [records $path "the drawn boxes; they are made by make area" {}] records faults
    set boxes {}
    foreach record $records {
        lassign $record number line
        switch -- [lindex $line 0] {
            core {
                set fields [list core [lindex $line 1] "" {*}[lrange $line 2 end]]
                set count 6
            }
            device {
                set fields $line
                set count 7
            }
            default {
                lappend faults "$path:$number: cannot read '$line'; expected core or device"
                continue
            }
        }
        if {[llength $line] != $count} {
            lappend faults "$path:$number: cannot read '$line'; expected [expr {$count - 4}] names and four edges"
            continue
        }
        lassign [lrange $fields 3 end] x1 y1 x2 y2
        if {![is_number $x1] || ![is_number $y1] || ![is_number $x2] || ![is_number $y2]} {
            lappend faults "$path:$number: the edges of '$line' are not all numbers"
            continue
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            lappend faults "$path:$number: the box of '$line' is empty"
            continue
        }
        lappend boxes $fields
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $boxes
}

# Area in um2 of a cell's box as drawn.
proc area::drawn {path cell} {
    set found {}
    foreach box [read_boxes $path] {
        lassign $box kind name -> x1 y1 x2 y2
        if {$kind eq "core" && $name eq $cell} {
            lappend found [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] core boxes of $cell, not one"
    }
    return [lindex $found 0]
}

# Verdict on a drawn area against the prediction: one line, and whether it
# passes.
proc area::judge {cell predicted drawn} {
    variable tolerance_percent
    if {$predicted <= 0} {
        error "the model predicts $predicted um2 for $cell, which cannot be judged"
    }
    set percent [expr {100.0 * ($drawn - $predicted) / $predicted}]
    set pass [expr {abs($percent) <= $tolerance_percent}]
    set line [format "area: %s core predicted %.0f um2, drawn %.0f um2, %+.2f %% from the model, %s" \
        $cell $predicted $drawn $percent \
        [expr {$pass ? "PASS" : "FAIL (more than $tolerance_percent % from the model)"}]]
    return [list $pass $line]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set model ""
    if {[lindex $argv 0] eq "--model"} {
        set model [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sizer/area.tcl ?--model MODEL_FILE? CELL PARAMETER_FILE BOXES_FILE"
        exit 2
    }
    lassign $argv cell parameters boxes
    source [file join $area::here .. layout params.tcl]
    if {[catch {
        set predicted [area::core [params::read $parameters] $model]
        set drawn [area::drawn $boxes $cell]
        area::judge $cell $predicted $drawn
    } result]} {
        puts stderr "area: $result"
        puts "area: FAIL, the check could not run"
        exit 1
    }
    lassign $result pass line
    puts $line
    exit [expr {!$pass}]
}
