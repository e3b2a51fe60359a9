# Measures the length that Magic's extraction gives a bent resistor against
# the sum of its drawn segments, for 2 and 4 segments of each poly resistor
# type, and compares the fit with extraction_extra in layout/placement.tcl.
# Run by `make resistor-lengths` inside Magic; it stops with an error where
# the two differ by more than 10 nm.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout placement.tcl]
set scratch [file join $root build resistor_lengths]
file mkdir $scratch
crashbackups stop
drc off

# Extracted length of one resistor drawn with its own segment length
proc extracted_length {type segments segment scratch} {
    set cell measure_${type}_${segments}
    load $cell -force
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters l $segment
    dict set parameters nx $segments
    dict set parameters snake 1
    set parameters [sky130::sky130_fd_pr__${type}_check $parameters]
    magic::gencell sky130::sky130_fd_pr__$type resistor {*}$parameters
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat

    # Magic writes its extraction files into the working folder
    set here [pwd]
    cd $scratch
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -o ${cell}.spice
    cd $here
    set channel [open [file join $scratch ${cell}.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp {sky130_fd_pr__res\S+ .*?\ml=([0-9.]+)} $text -> length]} {
        error "no resistor length in the extraction of $cell"
    }
    return $length
}

# The measurement uses segments of 8 um, where both types extract linearly.
set segment 8.0
foreach type {res_xhigh_po_0p35 res_high_po_0p35} {
    set differences {}
    foreach segments {2 4} {
        set length [extracted_length $type $segments $segment $scratch]
        set difference [expr {$length - $segments * $segment}]
        lappend differences $difference
        puts [format "%-18s %d segments  drawn %6.2f  extracted %6.2f  difference %+.2f" \
            $type $segments [expr {$segments * $segment}] $length $difference]
    }
    lassign $differences two four
    set per_segment [expr {($four - $two) / 2.0}]
    set fixed [expr {$two - 2 * $per_segment}]
    puts [format "%-18s extra length %+.2f um %+.2f um a segment" $type $fixed $per_segment]
    foreach segments {2 4} difference $differences {
        if {abs([extraction_extra $type $segments] - $difference) > 0.01} {
            error "$type: layout/placement.tcl gives [extraction_extra $type $segments] um for $segments segments, the extraction $difference um"
        }
    }
}
