source [file join $root sizer size.tcl]

# least area among the rows that meet every target
proc row {ratio area faults} {
    return [dict create ratio $ratio area $area verdict [dict create faults $faults]]
}

test size-choose-order {the smaller area wins in either order} -body {
    set small [row 0.2 9000 {}]
    set large [row 0.3 12000 {}]
    list [dict get [size::choose [list $small $large]] ratio] [dict get [size::choose [list $large $small]] ratio]
} -result {0.2 0.2}

test size-choose-faults {a smaller row that misses a target is passed over} -body {
    dict get [size::choose [list [row 0.1 5000 {{ENC 4600 e over 4500 e}}] [row 0.3 12000 {}]]] ratio
} -result 0.3

test size-choose-none {no row that meets every target gives no choice} -body {
    size::choose [list [row 0.1 5000 {{gain 1.500 mV under 1.60 mV}}]]
} -result {}

# targets just inside and just past
test size-enc-inside {ENC just inside its margin passes} -body {
    size::faults 1.7 4499
} -result {}

test size-enc-past {ENC just past its margin is rejected} -body {
    size::faults 1.7 4501
} -match glob -result {*ENC 4501 e over 4500 e*}

test size-gain-past {gain just under 1.6 mV is rejected} -body {
    size::faults 1.599 4000
} -match glob -result {*gain 1.599 mV under 1.60 mV*}

test size-gain-inside {gain of 1.6 mV passes} -body {
    size::faults 1.6 4000
} -result {}

# footprint scales with the devices
test size-area-scale {a sizing with twice the input pair fingers has more area} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    expr {[size::area [size::scaled $sizing 2] $sizing] > [size::area $sizing $sizing]}
} -result 1

# gate voltage search on the nfet slice
set size_slice [lookup::load [file join $root tests cases tables_slice_tt_nfet_01v8_lvt.tsv] sky130A tt nfet_01v8_lvt]

test size-gate-inside {a current inside the table gives its gate voltage} -body {
    set current [lookup::value $size_slice id_a 27 0.5 0 0.8 0.8]
    format %.3f [size::gate_for $size_slice 27 0.5 0 0.8 5 $current]
} -result 0.800

test size-gate-high {a current beyond VGS of 1.6 V is refused} -body {
    size::gate_for $size_slice 27 0.5 0 0.8 5 1
} -returnCodes error -match glob -result {*needs more than VGS 1.6 V*}

test size-gate-low {a current below that at the bottom of the VGS axis is refused} -body {
    size::gate_for $size_slice 27 0.5 0 0.8 5 1e-20
} -returnCodes error -match glob -result {*needs VGS below -0.4 V*}
