source [file join $root sizer spec.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# table folder with the processes tt, ss and ff only
set spec_tables [file join $root build tests spec_tables]
file delete -force $spec_tables
foreach process {tt ss ff} {
    file mkdir [file join $spec_tables $process]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
        close [open [file join $spec_tables $process $device.tsv] w]
    }
}

test spec-default {the default specification reads in SI units} -body {
    set specification [spec::read [file join $::root sizer specification.tcl] $::spec_tables]
    set quantities [dict get $specification quantities]
    list [format %.4g [dict get $quantities cdet]] [format %.4g [dict get $quantities qfull]] \
        [format %.4g [dict get $quantities te]] [dict size [dict get $specification corners]] \
        [dict get $specification corners ss_cold]
} -result {5e-12 4e-13 7e-09 5 {process ss temperature -40.0 supply 1.4}}

test spec-missing {a missing quantity is refused} -body {
    spec::read [case spec_missing.tcl] $::spec_tables
} -returnCodes error -match glob -result {*quantity tshape is missing*}

test spec-garbled {a garbled value is refused} -body {
    spec::read [case spec_garbled.tcl] $::spec_tables
} -returnCodes error -match glob -result {*cdet: 'five' is no number*}

test spec-unitless {a number without its unit is refused} -body {
    spec::read [case spec_unitless.tcl] $::spec_tables
} -returnCodes error -match glob -result {*cdet: 5 has no unit*}

test spec-wrong-unit {a unit of another kind is refused} -body {
    spec::read [case spec_wrong_unit.tcl] $::spec_tables
} -returnCodes error -match glob -result {*unit 'ns' is not a multiple of F*}

test spec-no-table {a corner whose process has no table is refused} -body {
    spec::read [case spec_no_table.tcl] $::spec_tables
} -returnCodes error -match glob -result {*corner sf_hot: no table of nfet_01v8_lvt for process 'sf'*}

test spec-missing-file {a missing specification is refused} -body {
    spec::read [case spec_no_such_file.tcl] $::spec_tables
} -returnCodes error -match glob -result {*cannot read the specification*}
