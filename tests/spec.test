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
set spec_limits [file join $root signoff channel.limits.toml]

# the specification's own limits
test spec-limits {the limits copy gives five corners and the shared conditions in SI units} -body {
    set specification [spec::read $::spec_limits $::spec_tables]
    set conditions [dict get $specification conditions]
    list [dict keys [dict get $specification corners]] [dict get $conditions cdet] [dict get $conditions qfull] \
        [dict get $conditions te] [dict get $conditions tshape] [dict get $conditions ileak] \
        [dict remove [dict get $specification corners ss_cold] conditions]
} -result {{tt ss_cold ss_hot ff_hot ff_cold} 5e-12 400e-15 7e-9 25e-9 10e-6 {process ss res high cap high vdd 1.4 temp -40}}

test spec-limits-column {the column's limits parse too, so the reader is not shaped to one file} -body {
    llength [spec::parse [file join $::root signoff column.limits.toml]]
} -match regexp -result {^[0-9]+$}

test spec-multiline {an array over lines, a comment in it and a # in a string are read} -body {
    set tables [spec::parse [case limits_multiline.toml]]
    set values [lindex $tables end 2]
    list [dict get $values corners] [dict get $values about]
} -result {{array {{string tt} {string ss_cold}}} {string {the # here is text}}}

# a changed condition
test spec-follows {a copy of the limits with cdet doubled gives the sizer 10 pF} -body {
    dict get [spec::read [case limits_cdet_doubled.toml] $::spec_tables] conditions cdet
} -result 10e-12

# refusals
test spec-garbled {a corner line that is no key = value pair is refused} -body {
    spec::read [case limits_garbled.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_garbled.toml:7: cannot read 'vdd 1.5'*}

test spec-no-temp {a corner without a temperature is refused} -body {
    spec::read [case limits_no_temp.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_no_temp.toml:4: the corner gives no temp}

test spec-process {a corner of an unknown process is refused} -body {
    spec::read [case limits_process.toml] $::spec_tables
} -returnCodes error -match glob -result {*:4: corner slow has process 'xx' (known: tt ss ff sf fs)}

test spec-no-condition {a corner without the shaping time is refused} -body {
    spec::read [case limits_no_condition.toml] $::spec_tables
} -returnCodes error -match glob -result {*corner tt gives no param tshape}

test spec-condition-text {a condition written as text is refused} -body {
    spec::read [case limits_condition_text.toml] $::spec_tables
} -returnCodes error -match glob -result {*corner tt has the param cdet of kind string, where a number is needed}

test spec-unit {a number with a unit after it is refused} -body {
    spec::read [case limits_unit.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_unit.toml:7: cannot read 'vdd = 1.5V'*}

test spec-unclosed {an array that is never closed is refused} -body {
    spec::read [case limits_unclosed.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_unclosed.toml:13: cannot read*not closed*}

test spec-twice {a key given twice is refused} -body {
    spec::read [case limits_twice.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_twice.toml:8: key vdd is given twice}

test spec-differ {corners with different conditions are refused, as the sizer takes one value} -body {
    spec::read [case limits_differ.toml] $::spec_tables
} -returnCodes error -match glob -result {*cdet is 10e-12 at ss_cold and 5e-12 at tt*}

test spec-no-table {a process without tables is refused} -body {
    file delete -force [file join $::spec_tables ff]
    set result [catch {spec::read $::spec_limits $::spec_tables} message]
    file mkdir [file join $::spec_tables ff]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
        close [open [file join $::spec_tables ff $device.tsv] w]
    }
    list $result [string match {*corner ff_hot: no table of nfet_01v8_lvt for process 'ff'*} $message]
} -result {1 1}

test spec-missing-file {a missing limits file is refused} -body {
    spec::read [case limits_no_such_file.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_no_such_file.toml: cannot read the limits file}

test spec-no-corner {a limits file without corners is refused} -body {
    spec::read [case limits_no_corner.toml] $::spec_tables
} -returnCodes error -match glob -result {*limits_no_corner.toml: no corner is given}
