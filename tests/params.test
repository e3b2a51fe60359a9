source [file join $root layout params.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# the core's parameter file
test params-design {the core's parameter file gives 102 entries} -body {
    set devices [params::read [file join $::root design fcicon_params.tcl]]
    list [dict size $devices] [dict get $devices Mp1 units]
} -result {102 7}

# one step past each length limit
test params-pfet-short {pfet length of 0.34 um is refused} -body {
    params::read [case params_pfet_l_0p34.tcl]
} -returnCodes error -match glob -result {*params_pfet_l_0p34.tcl:3: Mp1 pfet_01v8_lvt length 0.34 um*}

test params-pfet-edge {pfet length of 0.35 um is allowed} -body {
    dict get [params::read [case params_pfet_l_0p35.tcl]] Mp1 length
} -result 0.35

test params-native-short {native length of 0.49 um is refused} -body {
    params::read [case params_native_l_0p49.tcl]
} -returnCodes error -match glob -result {*:3: Mni nfet_03v3_nvt length 0.49 um*}

test params-native-long {native length of 0.91 um is refused} -body {
    params::read [case params_native_l_0p91.tcl]
} -returnCodes error -match glob -result {*:3: Mni nfet_03v3_nvt length 0.91 um*}

test params-native-window {native lengths of 0.5 and 0.9 um are allowed} -body {
    set devices [params::read [case params_native_l_window.tcl]]
    list [dict get $devices Mni length] [dict get $devices Mr2 length]
} -result {0.5 0.9}

test params-mim-large {a MIM capacitor of 31 um is refused} -body {
    params::read [case params_mim_31.tcl]
} -returnCodes error -match glob -result {*:3: Cf3 cap_mim_m3_1 width 31 um*}

# wrong kit, missing and garbled input
test params-nokit {a device type of the kit nokit is refused} -body {
    params::read [case params_nokit.tcl]
} -returnCodes error -match glob -result {*:3: Mn1 has type 'nokit_nfet', which is not allowed*}

test params-missing {a missing parameter file is refused} -body {
    params::read [case params_no_such_file.tcl]
} -returnCodes error -match glob -result {*params_no_such_file.tcl: cannot read*}

test params-garbled {a line with a field missing is refused} -body {
    params::read [case params_garbled.tcl]
} -returnCodes error -match glob -result {*params_garbled.tcl:3: cannot read*}

test params-width-text {a width that is no number is refused} -body {
    params::read [case params_width_text.tcl]
} -returnCodes error -match glob -result {*:3: Mn1 width 'six' is not a size*}

test params-duplicate {a name given twice is refused} -body {
    params::read [case params_duplicate.tcl]
} -returnCodes error -match glob -result {*:4: device Mn1 is already on line 3*}

test params-generator {a first line that names no generator is refused} -body {
    params::read [case params_no_generator.tcl]
} -returnCodes error -match glob -result {*params_no_generator.tcl:1: *names the generator*}

# netlist against parameter file
proc check_case {netlist} {
    params::check [params::netlist [case $netlist] cell] [params::read [case params_check.tcl]]
}

test params-check-design {the core's netlist agrees with its parameter file} -body {
    params::check [params::netlist [file join $::root design fcicon.spice] fcicon] \
        [params::read [file join $::root design fcicon_params.tcl]]
} -result {}

test params-check-good {a netlist that agrees passes} -body {
    check_case params_check_good.spice
} -result {}

test params-check-width {a unit 10 nm wider is refused} -body {
    check_case params_check_width.spice
} -returnCodes error -match glob -result {*XMa_2 has w = 4.01 in the netlist and 4*}

test params-check-units {a missing unit is refused} -body {
    check_case params_check_units.spice
} -returnCodes error -match glob -result {*Ma has 1 instances in the netlist and 2 units*}

test params-check-fingers {a finger count that differs is refused} -body {
    check_case params_check_fingers.spice
} -returnCodes error -match glob -result {*XMa_1 has nf = 2 in the netlist and 1*}

test params-check-no-width {a unit without a width is refused} -body {
    check_case params_check_no_width.spice
} -returnCodes error -match glob -result {*XMa_1 gives no w*}

test params-check-garbled {a garbled size is refused} -body {
    check_case params_check_garbled.spice
} -returnCodes error -match glob -result {*cannot read 'L'*}

test params-check-extra {a device missing from the parameter file is refused} -body {
    check_case params_check_extra.spice
} -returnCodes error -match glob -result {*XMx has no entry in the parameter file*}

test params-check-missing-netlist {a missing netlist is refused} -body {
    check_case params_no_such_netlist.spice
} -returnCodes error -match glob -result {*cannot read the netlist*}
