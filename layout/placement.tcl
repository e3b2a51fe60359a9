# Device parameters and unit orders of the layout scripts. Nothing here
# calls Magic, so that the tests can run it in tclsh.

# Length that Magic's extraction adds to a bent resistor of a given count of
# segments, over the sum of its drawn segments. Both were read from the
# extraction of the generator's resistors of 2 and 4 segments. The high_po
# generator draws its end contacts 2.16 um into the body, so that resistor
# extracts shorter than drawn, and its figure holds for segments of 3 um and
# more only, below which the extraction is no longer linear.
proc extraction_extra {type segments} {
    switch -- $type {
        res_xhigh_po_0p35 { return [expr {1.07 + 0.13 * $segments}] }
        res_high_po_0p35 { return [expr {0.13 * $segments - 4.29}] }
    }
    error "no extraction correction for $type"
}

# Generator parameters of one entry of the parameter file. A resistor's
# segments are corrected by the extraction's extra length and stay on a 10 nm
# grid, which the generator keeps.
proc generator_parameters {entry {guard 1}} {
    set width [dict get $entry width]
    set length [dict get $entry length]
    set fingers [dict get $entry fingers]
    set type [dict get $entry type]
    switch -- $type {
        res_xhigh_po_0p35 -
        res_high_po_0p35 {
            if {$fingers % 2} {
                error "a resistor needs an even count of segments, not $fingers"
            }
            set extra [extraction_extra $type $fingers]
            set segment [expr {round(100.0 * ($length - $extra) / $fingers) / 100.0}]
            if {$type eq "res_high_po_0p35" && $segment < 3.0} {
                error "$type of $length um in $fingers segments has segments under 3 um"
            }
            return [list l [format %.2f $segment] nx $fingers snake 1 guard $guard]
        }
        cap_mim_m3_1 {
            return [list w $width l $length]
        }
        default {
            return [list w [layout::snap [expr {double($width) / $fingers}]] l $length nf $fingers guard $guard]
        }
    }
}

# Common-centroid order of a mirror row. Each group lays half of its units
# left of the centre and the other half at the mirrored places on the right:
# first and second alternate from the outside in, and the middle group sits
# next to the centre. A unit left over from an odd count stands at the
# centre, the middle group's in the very middle; with two odd groups the
# centroids can only come within one place of each other.
proc common_centroid {first second middle} {
    set sides {}
    set singles {}
    foreach group [list $first $second $middle] {
        set half [expr {[llength $group] / 2}]
        lappend sides [list [lrange $group 0 [expr {$half - 1}]] \
            [lrange $group $half [expr {2 * $half - 1}]]]
        lappend singles [expr {[llength $group] % 2 ? [lindex $group end] : ""}]
    }
    set left {}
    set right {}
    lassign $sides first_sides second_sides middle_sides
    set count [expr {max([llength [lindex $first_sides 0]], [llength [lindex $second_sides 0]])}]
    for {set index 0} {$index < $count} {incr index} {
        foreach group_sides [list $first_sides $second_sides] {
            lassign $group_sides group_left group_right
            if {$index < [llength $group_left]} {
                lappend left [lindex $group_left $index]
                set right [linsert $right 0 [lindex $group_right $index]]
            }
        }
    }
    lassign $middle_sides group_left group_right
    foreach unit $group_left partner $group_right {
        lappend left $unit
        set right [linsert $right 0 $partner]
    }
    lassign $singles first_single second_single middle_single
    set centre [concat $first_single $middle_single $second_single]
    return [concat $left $centre $right]
}
