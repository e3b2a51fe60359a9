source [file join $root sizer size.tcl]
source [file join $root tests slice.tcl]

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

# the frozen area model grows with the devices
test size-area-scale {a sizing with twice the input pair's width has more area} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    expr {[area::core [size::scaled $sizing 2]] > [area::core $sizing]}
} -result 1

# margins and the column's range just past their limits
test size-margin-past {a margin just under 20 mV is rejected} -body {
    size::faults 1.7 4000 0.0199
} -match glob -result {*margin 20 mV under 20 mV*}

test size-margin-inside {a margin of 20 mV passes} -body {
    size::faults 1.7 4000 0.02
} -result {}

test size-column-low {an output just below the column's range is rejected} -body {
    size::faults 1.7 4000 0.05 {0.679 1.0}
} -match glob -result {*outside the column*}

test size-column-high {an output just above the column's range is rejected} -body {
    size::faults 1.7 4000 0.05 {0.7 1.161}
} -match glob -result {*outside the column*}

test size-column-inside {an output on the column's bounds passes} -body {
    size::faults 1.7 4000 0.05 {0.68 1.16}
} -result {}

# resistor families
test size-resistors-families {the source family, the half units and the mirrors take their lengths} -body {
    set sizing [size::resistors [params::read [file join $::root sizer first_cut.tcl]] 20 18 12]
    list [dict get $sizing Rp1 length] [dict get $sizing Rb4 length] [dict get $sizing Rb17 length] \
        [dict get $sizing Rn3 length] [dict get $sizing Rp4 length]
} -result {20 20 40 18 12}

# the sizer follows the limits file
# Table files of every process for the specification's check, and the tt
# slice for the operating point
proc size_predict {limits} {
    set saved [list $reference::limits $reference::tables $reference::folder]
    set empty [file join $::root build tests size_empty_tables]
    foreach process $spec::processes {
        file mkdir [file join $empty $process]
        foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            close [open [file join $empty $process $device.tsv] w]
        }
    }
    set specification [size::specification $limits $empty]
    set reference::tables [slice]
    set reference::folder [file join $::root build tests size_run]
    set sizing [params::read [file join $::root design fcicon_params.tcl]]
    set failed [catch {size::evaluate [size::corner_state $sizing tt 0.86] $specification {vref 0.86 load_ohm 15000}} result]
    lassign $saved reference::limits reference::tables reference::folder
    reference::forget
    chain::configure [dict get [spec::corners $reference::limits] tt conditions]
    if {$failed} {
        error $result
    }
    return $result
}

test size-follows-limits {with cdet doubled in a copy of the limits, the input pole follows Ri (cdet + Ci)} -body {
    set plain [size_predict [file join $::root signoff channel.limits.toml]]
    set doubled [size_predict [file join $::root tests cases limits_cdet_doubled.toml]]
    set ci [expr {1e-12 * [dict get $plain ci_pf]}]
    set expected [expr {(10e-12 + $ci) / (5e-12 + $ci)}]
    list [expr {abs([dict get $doubled tau_in_ns] / [dict get $plain tau_in_ns] / $expected - 1) < 1e-9}] \
        [expr {[dict get $doubled gain_mv] < [dict get $plain gain_mv]}] \
        [expr {[dict get $doubled enc_e] > [dict get $plain enc_e]}]
} -result {1 1 1}

test size-limits-garbled {the sizer refuses a garbled limits file before it sizes anything} -body {
    size::run [file join $::root sizer first_cut.tcl] [file join $::root build tests size_garbled] \
        [file join $::root tests cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml:7: cannot read 'vdd 1.5'*}
