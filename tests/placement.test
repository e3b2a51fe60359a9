source [file join $root layout lib.tcl]
source [file join $root layout placement.tcl]

proc numbered {prefix count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# place of each group's centroid in an order, from the left
proc centroids {order} {
    set result {}
    foreach group {A B C} {
        set places [lsearch -all -glob $order $group*]
        lappend result [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
    }
    return $result
}

# resistor segments
test placement-high-po {a 31.2 um high_po resistor of 4 segments is drawn with 8.74 um segments} -body {
    generator_parameters {type res_high_po_0p35 width 0.35 length 31.2 fingers 4} 0
} -result {l 8.74 nx 4 snake 1 guard 0}

test placement-xhigh-po {a 200 um xhigh_po resistor of 10 segments is drawn with 19.76 um segments} -body {
    generator_parameters {type res_xhigh_po_0p35 width 0.35 length 200 fingers 10}
} -result {l 19.76 nx 10 snake 1 guard 1}

test placement-high-po-short {high_po segments under 3 um are refused} -body {
    generator_parameters {type res_high_po_0p35 width 0.35 length 6 fingers 4}
} -returnCodes error -match glob -result {*segments under 3 um*}

test placement-odd-segments {a resistor of 3 segments is refused} -body {
    generator_parameters {type res_high_po_0p35 width 0.35 length 31.2 fingers 3}
} -returnCodes error -match glob -result {*even count of segments*}

test placement-mos {a MOS device is drawn with its width split over its fingers} -body {
    generator_parameters {type pfet_01v8_lvt width 16 length 2 fingers 2} 0
} -result {w 8.000 l 2 nf 2 guard 0}

# common-centroid orders
test placement-centroid-core {the mirror of 8, 8 and 2 units is symmetric about its centre} -body {
    set order [common_centroid [numbered A 8] [numbered B 8] [numbered C 2]]
    list [lrange $order 7 10] [centroids $order]
} -result {{B4 C1 C2 B8} {8.5 8.5 8.5}}

test placement-centroid-odd-middle {a middle group of 3 keeps every centroid at the centre} -body {
    centroids [common_centroid [numbered A 6] [numbered B 6] [numbered C 3]]
} -result {7.0 7.0 7.0}

test placement-centroid-all {every unit is placed once whatever the counts} -body {
    set order [common_centroid [numbered A 7] [numbered B 6] [numbered C 3]]
    lsort [concat $order]
} -result [lsort [concat [numbered A 7] [numbered B 6] [numbered C 3]]]
