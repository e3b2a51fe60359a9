source [file join $root tables pelgrom.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# fit on numbers
proc pelgrom_points {coefficient} {
    lmap size {{1 0.5} {2 1} {4 2}} {
        lassign $size width length
        list $width $length [expr {$coefficient / sqrt($width * $length)}]
    }
}

test pelgrom-fit-exact {exact data gives the exact coefficient} -body {
    format %.9g [pelgrom::fit [pelgrom_points 7.5]]
} -result 7.5

test pelgrom-fit-double {doubled sigmas give twice the coefficient} -body {
    set points {{1 0.5 10.2} {2 1 5.1} {4 2 2.9}}
    set doubled [lmap point $points {lassign $point width length sigma; list $width $length [expr {2 * $sigma}]}]
    format %.9g [expr {[pelgrom::fit $doubled] / [pelgrom::fit $points]}]
} -result 2

test pelgrom-fit-empty {a fit without points is refused} -body {
    pelgrom::fit {}
} -returnCodes error -result {the fit has no points}

test pelgrom-fit-text {a sigma that is no number is refused} -body {
    pelgrom::fit {{1 0.5 ten}}
} -returnCodes error -match glob -result {*'ten'*is no number*}

# threshold and current from a sweep
test pelgrom-threshold-exponential {the threshold of an exponential sweep is exact} -body {
    set gate [lmap step {0 1 2 3 4 5 6 7 8 9 10} {expr {0.05 * $step}}]
    set currents [lmap voltage $gate {expr {1e-9 * exp($voltage / 0.04)}}]
    format %.9g [pelgrom::threshold $gate $currents [expr {1e-9 * exp(0.33 / 0.04)}]]
} -result 0.33

test pelgrom-threshold-unreached {a current that the sweep never reaches is refused} -body {
    pelgrom::threshold {0 0.1 0.2} {1e-9 2e-9 3e-9} 1e-6
} -returnCodes error -match glob -result {*stays below 1e-06 A*}

test pelgrom-current-beyond {a gate voltage past the sweep is refused} -body {
    pelgrom::current {0 0.1 0.2} {1e-9 2e-9 3e-9} 0.25
} -returnCodes error -match glob -result {*sweep ends below 0.250 V*}

test pelgrom-deviation {the sample deviation divides by n - 1} -body {
    format %.6f [pelgrom::deviation {1 2 3 4}]
} -result 1.290994

# coefficient table reader
test pelgrom-read-good {a whole table is read} -body {
    pelgrom::read [case pelgrom_good.tsv]
} -result {nfet_01v8_lvt {7.5 0.05} pfet_01v8_lvt {15 1.2} nfet_03v3_nvt {12 0.4}}

test pelgrom-read-missing {a missing table is refused} -body {
    pelgrom::read [case pelgrom_no_such_table.tsv]
} -returnCodes error -match glob -result {*pelgrom_no_such_table.tsv: cannot read*}

test pelgrom-read-garbled {a row with a field missing is refused} -body {
    pelgrom::read [case pelgrom_garbled.tsv]
} -returnCodes error -match glob -result {*pelgrom_garbled.tsv:4: cannot read*}

test pelgrom-read-text {a coefficient that is no number is refused} -body {
    pelgrom::read [case pelgrom_text.tsv]
} -returnCodes error -match glob -result {*pelgrom_text.tsv:3: 'seven' is no positive coefficient*}

test pelgrom-read-device-missing {a table without the native device is refused} -body {
    pelgrom::read [case pelgrom_device_missing.tsv]
} -returnCodes error -match glob -result {*nfet_03v3_nvt is missing*}

test pelgrom-read-corner {a table of another corner is refused} -body {
    pelgrom::read [case pelgrom_corner_ss.tsv]
} -returnCodes error -match glob -result {*:1: the table is not for corner=tt*}

test pelgrom-read-generator {a table that names no generator is refused} -body {
    pelgrom::read [case pelgrom_no_generator.tsv]
} -returnCodes error -match glob -result {*:1: the first line does not name tables/pelgrom.tcl*}

# ngspice output and failures
test pelgrom-output-short {an output row with a number missing is refused} -body {
    pelgrom::currents [case pelgrom_output_short.txt] {vm_0_0_a vm_0_0_b} 1
} -returnCodes error -match glob -result {*pelgrom_output_short.txt:3: expected 3 numbers, found 2*}

test pelgrom-output-nan {an output value of nan is refused} -body {
    pelgrom::currents [case pelgrom_output_nan.txt] {vm_0_0_a vm_0_0_b} 1
} -returnCodes error -match glob -result {*pelgrom_output_nan.txt:3: 'nan' is no number*}

test pelgrom-output-columns {an output of other probes is refused} -body {
    pelgrom::currents [case pelgrom_output_short.txt] {vm_0_1_a vm_0_1_b} 1
} -returnCodes error -match glob -result {*:1: the columns are not the probes of the deck*}

proc pelgrom_deck {name} {
    set channel [open [case $name.sp] r]
    set text [read $channel]
    close $channel
    set folder [file join $::root build tables pelgrom failing]
    file mkdir $folder
    pelgrom::simulate $folder [list [list $name $text]] 1
}

test pelgrom-ngspice-failed {a deck that ngspice refuses fails the run} -body {
    pelgrom_deck pelgrom_unknown_subckt
} -returnCodes error -match glob -result {*pelgrom_unknown_subckt: *}

test pelgrom-ngspice-error {an error line with a clean exit fails the run} -body {
    pelgrom_deck pelgrom_no_source
} -returnCodes error -match glob -result {*pelgrom_no_source: '*'; see *}

# Check run of 30 pairs at the fourth size of each device type, with seeds
# that the fit does not use. The fit comes from build/tables/pelgrom.tsv, or
# from a fit run here when that table is not there. A sample sigma of 30
# pairs is good to about 13 %, so 30 % still catches a factor of 2.
proc pelgrom_check {} {
    if {![info exists ::pelgrom_check]} {
        set ::pelgrom_check [list [catch {
            set table [file join $::root build tables pelgrom.tsv]
            if {![file exists $table]} {
                pelgrom::run [file join $::root build tables] 2
            }
            set coefficients [pelgrom::read $table]
            set measured [pelgrom::measure [file join $::root build tables pelgrom check] check \
                [dict keys $pelgrom::devices] 30 2]
            list $coefficients $measured
        } result] $result]
    }
    lassign $::pelgrom_check code result
    if {$code} {
        error "the check run failed: $result"
    }
    return $result
}

proc pelgrom_agreement {device} {
    lassign [pelgrom_check] coefficients measured
    lassign [lindex [dict get $measured $device] 0] width length sigma_vt
    set predicted [expr {[lindex [dict get $coefficients $device] 0] / sqrt($width * $length)}]
    set sigma [expr {1e3 * $sigma_vt}]
    if {abs($sigma / $predicted - 1) > 0.3} {
        error [format "%s W = %g L = %g: sigma(dVT) is %.3f mV over 30 pairs, the fit gives %.3f mV" \
            $device $width $length $sigma $predicted]
    }
    return ok
}

foreach device [dict keys $pelgrom::devices] {
    lassign [dict get $pelgrom::devices $device check] width length
    test pelgrom-check-$device "30 pairs of $device at $width x $length um agree with A_VT within 30 %" -body {
        pelgrom_agreement $device
    } -result ok
}
