# Fit of the area model to one drawn core, run only by `make area-fit`. It
# writes the constants that the sizing tool and `make area` then hold frozen,
# so a refit is a change of its own, committed with the layout it used (R26).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer area.tcl]
source [file join $root layout params.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizer/area_fit.tcl --name LAYOUT_NAME CELL PARAMETER_FILE BOXES_FILE MODEL_FILE"
    exit 2
}

# Least squares of rows of terms against values: the constants, or an error
# where the rows do not determine them.
proc least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "[llength $rows] boxes cannot fit $count constants"
    }

    # normal equations
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach terms $rows {
                set sum [expr {$sum + [lindex $terms $i] * [lindex $terms $j]}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach terms $rows value $values {
            set sum [expr {$sum + [lindex $terms $i] * $value}]
        }
        lappend row $sum
        lappend matrix $row
    }

    # elimination with the largest pivot of each column
    for {set column 0} {$column < $count} {incr column} {
        set best $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $best $column])} {
                set best $i
            }
        }
        set pivot [lindex $matrix $best $column]
        set scale [lindex $matrix $column $column]
        if {abs($pivot) < 1e-9 * max(1.0, abs($scale))} {
            error "the boxes do not determine constant [expr {$column + 1}] of $count"
        }
        set swap [lindex $matrix $best]
        lset matrix $best [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column] / $pivot}]
            for {set j $column} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set constants {}
    for {set i 0} {$i < $count} {incr i} {
        lappend constants [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $constants
}

# Commit of the core's sources, refused where they differ from it, since the
# model's first line names the commit.
proc source_commit {cell parameters} {
    global root
    set sources [list $parameters [file join $root design $cell.spice]]
    foreach name [list $cell lib params placement] {
        lappend sources [file join $root layout $name.tcl]
    }
    if {[catch {
        set commit [exec git -C $root rev-parse --short=7 HEAD]
        set changed [exec git -C $root status --porcelain -- {*}$sources]
    } message]} {
        error "cannot name the commit of the layout: $message"
    }
    if {$changed ne ""} {
        error "the core's sources differ from commit $commit, so the model could not name its layout:\n$changed"
    }
    return $commit
}

# Arguments
set name ""
if {[lindex $argv 0] eq "--name"} {
    set name [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 4} {
    usage
}
if {$name eq ""} {
    puts stderr "area-fit: name the layout that the model is fitted to, as in make area-fit AREA_FIT_LAYOUT=\"step 4 core\""
    exit 2
}
lassign $argv cell parameter_file boxes_file model_file

if {[catch {
    set commit [source_commit $cell $parameter_file]
    set sizing [params::read $parameter_file]
    set boxes [area::read_boxes $boxes_file]

    # drawn core
    set drawn [area::drawn $boxes_file $cell]

    # Device boxes by entry of the sizing. The row-end dummies are no
    # entries and are left to the routing factor with the rings and tracks.
    set units [dict create]
    set dummies {}
    foreach box $boxes {
        lassign $box kind instance -> x1 y1 x2 y2
        if {$kind ne "device"} continue
        if {[string match dummy_* $instance]} {
            lappend dummies $instance
            continue
        }
        set base [params::base_name $instance]
        if {![dict exists $sizing $base]} {
            error "$boxes_file: device $instance has no entry in $parameter_file"
        }
        dict lappend units $base [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    dict for {base entry} $sizing {
        set count [expr {[dict exists $units $base] ? [llength [dict get $units $base]] : 0}]
        if {$count != [dict get $entry units]} {
            error "$base has $count boxes in $boxes_file and [dict get $entry units] units in $parameter_file"
        }
    }

    # Fit of each class
    # Every unit's box is one sample, so an entry of seven units weighs
    # seven times in its class.
    set model [dict create routing 1.0 boxes [dict create]]
    set types [lsort -unique [lmap {base entry} $sizing {dict get $entry type}]]
    foreach type $types {
        set across_rows {}; set across_values {}
        set along_rows {}; set along_values {}
        dict for {base entry} $sizing {
            if {[dict get $entry type] ne $type} continue
            lassign [area::term_values $type [dict get $entry width] [dict get $entry length] \
                [dict get $entry fingers]] across along
            foreach box [dict get $units $base] {
                lassign $box box_width box_height
                lappend across_rows $across
                lappend across_values $box_width
                lappend along_rows $along
                lappend along_values $box_height
            }
        }
        if {[catch {
            set width [least_squares $across_rows $across_values]
            set height [least_squares $along_rows $along_values]
        } message]} {
            error "$type: $message"
        }
        dict set model boxes $type [dict create width $width height $height]
    }

    # Residuals of each class, by entry
    foreach type $types {
        set kind [area::class $type]
        set terms [dict get $area::terms $kind]
        set constants [dict get $model boxes $type]
        puts "$type ($kind): width = [join [lmap c [dict get $constants width] t [dict get $terms width] {format {%.4f*%s} $c $t}] { + }] um"
        puts "  height = [join [lmap c [dict get $constants height] t [dict get $terms height] {format {%.4f*%s} $c $t}] { + }] um"
        puts [format "  %-6s %5s %15s %15s %9s %9s %8s" entry units "drawn (um)" "model (um)" "dw (um)" "dh (um)" "da (%)"]
        set squares_width 0.0; set squares_height 0.0; set squares_area 0.0
        set samples 0; set drawn_sum 0.0; set model_sum 0.0
        dict for {base entry} $sizing {
            if {[dict get $entry type] ne $type} continue
            lassign [area::box $model $type [dict get $entry width] [dict get $entry length] \
                [dict get $entry fingers]] model_width model_height
            set model_area [expr {$model_width * $model_height}]
            foreach box [dict get $units $base] {
                lassign $box box_width box_height
                set box_area [expr {$box_width * $box_height}]
                set squares_width [expr {$squares_width + ($box_width - $model_width) ** 2}]
                set squares_height [expr {$squares_height + ($box_height - $model_height) ** 2}]
                set squares_area [expr {$squares_area + (100.0 * ($model_area - $box_area) / $box_area) ** 2}]
                set drawn_sum [expr {$drawn_sum + $box_area}]
                set model_sum [expr {$model_sum + $model_area}]
                incr samples
            }
            lassign [lindex [dict get $units $base] 0] box_width box_height
            puts [format "  %-6s %5d %7.2f x %5.2f %7.2f x %5.2f %+9.3f %+9.3f %+8.2f" $base \
                [dict get $entry units] $box_width $box_height $model_width $model_height \
                [expr {$model_width - $box_width}] [expr {$model_height - $box_height}] \
                [expr {100.0 * ($model_area - $box_width * $box_height) / ($box_width * $box_height)}]]
        }
        puts [format "  rms over %d boxes: width %.3f um, height %.3f um, area %.2f %%; class sum %.1f um2 drawn, %.1f um2 model" \
            $samples [expr {sqrt($squares_width / $samples)}] [expr {sqrt($squares_height / $samples)}] \
            [expr {sqrt($squares_area / $samples)}] $drawn_sum $model_sum]
        puts ""
    }

    # routing factor
    set sum [area::footprint_sum $model $sizing]
    set routing [expr {$drawn / $sum}]
    puts [format "routing factor %.4f: drawn core %.1f um2 over a footprint sum of %.1f um2 (%d row-end dummies left to the factor)" \
        $routing $drawn $sum [llength $dummies]]

    # constants file
    set relative [string map [list $root/ ""] [file normalize $parameter_file]]
    set lines [list "# Generated by make area-fit (tclsh sizer/area_fit.tcl) from build/gds/$cell.gds, the $name drawn from $relative at commit $commit. Refit only as a change of its own."]
    lappend lines "# Box of one unit in um: width and height are the constants times the terms of the class in sizer/area.tcl."
    lappend lines [format "# The drawn core measured %.1f um2 over a footprint sum of %.1f um2." $drawn $sum]
    lappend lines [format "routing %.6f" $routing]
    foreach type $types {
        set constants [dict get $model boxes $type]
        lappend lines [join [list box $type [area::class $type] \
            width {*}[lmap value [dict get $constants width] {format %.6f $value}] \
            height {*}[lmap value [dict get $constants height] {format %.6f $value}]]]
    }
    set temporary $model_file.new
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel

    # written model read back
    if {[catch {area::core $sizing $temporary} predicted]} {
        file delete $temporary
        error "the written model cannot be read back: $predicted"
    }
    if {abs($predicted - $drawn) > 1e-4 * $drawn} {
        file delete $temporary
        error "the written model predicts $predicted um2 for the core it was fitted to, not $drawn um2"
    }
    file rename -force $temporary $model_file
    puts [format "area-fit: wrote %s, which predicts %.1f um2 for the drawn %.1f um2" $model_file $predicted $drawn]
} message]} {
    puts stderr "area-fit: $message"
    exit 1
}
