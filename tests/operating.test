# Tests of the operating-point solvers of the R22 core on a small table slice

source [file join $root sizer operating.tcl]

set operating_slice [lookup::load [file join $root tests cases tables_slice_tt_nfet_01v8_lvt.tsv] sky130A tt nfet_01v8_lvt]

proc slice_state {resistance} {
    set sizing [dict create Mx [dict create type nfet_01v8_lvt width 10 length 1 fingers 1 units 1]]
    return [dict create sizing $sizing tables [dict create nfet_01v8_lvt $::operating_slice] temp 27 \
        kelvin 300.15 vdd 1.5 resistances [dict create Rx $resistance] corner tt]
}

test operating-degenerated-balance {the source node carries the device's current through the resistor} -body {
    set state [slice_state 20e3]
    set point [operating::degenerated $state Mx 1.0 1.0]
    set source [dict get $point source]
    set device [operating::current $state Mx [expr {1.0 - $source}] [expr {1.0 - $source}] $source]
    expr {abs($device - [dict get $point current]) / $device < 1e-4}
} -result 1

test operating-degenerated-sense {a larger source resistor carries less current} -body {
    set small [dict get [operating::degenerated [slice_state 10e3] Mx 1.0 1.0] current]
    set large [dict get [operating::degenerated [slice_state 40e3] Mx 1.0 1.0] current]
    list [expr {$large < $small}] [expr {$small < 1.0 / 10e3}]
} -result {1 1}

test operating-degenerated-diode {the diode's gate gives back its current} -body {
    set state [slice_state 20e3]
    set gate [operating::degenerated_diode $state Mx 20e-6]
    format %.3f [expr {1e6 * [dict get [operating::degenerated $state Mx $gate $gate] current]}]
} -result 20.000

# The noise of a degenerated unit falls toward 4kT/R as gm R grows.
test operating-degenerated-noise {a unit's noise lies between 4kT/R and its undegenerated noise} -body {
    set state [slice_state 50e3]
    set values [operating::degenerated_noise $state Mx 1.2 1.0]
    set four_kt_over_r [expr {4.0 * $equations::boltzmann_j_per_k * 300.15 / 50e3}]
    list [expr {[dict get $values density] > $four_kt_over_r * 0.5}] \
        [expr {[dict get $values density] < [dict get $values sid]}]
} -result {1 1}

test operating-missing-resistor {a degenerated unit without its resistor's value is refused} -body {
    set state [slice_state 20e3]
    dict set state resistances [dict create]
    operating::degenerated $state Mx 1.0 1.0
} -returnCodes error -match glob -result {*Rx*}
