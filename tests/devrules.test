source [file join $root sizer devrules.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# the design passes
test devrules-design {the core netlist keeps the device rules} -body {
    expr {[devrules::check [file join $::root design fcicon.spice]] > 20}
} -result 1

# one step past each limit
test devrules-pfet-short {pfet L of 0.34 um is refused} -body {
    devrules::check [case pfet_l_0p34.spice]
} -returnCodes error -match glob -result {*pfet_01v8_lvt L = 0.34 um*}

test devrules-pfet-edge {pfet L of 0.35 um is allowed} -body {
    devrules::check [case pfet_l_0p35.spice]
} -result 1

test devrules-native-short {native L of 0.49 um is refused} -body {
    devrules::check [case native_l_0p49.spice]
} -returnCodes error -match glob -result {*nfet_03v3_nvt L = 0.49 um*}

test devrules-native-long {native L of 0.91 um is refused} -body {
    devrules::check [case native_l_0p91.spice]
} -returnCodes error -match glob -result {*nfet_03v3_nvt L = 0.91 um*}

test devrules-native-window {native L of 0.5 and 0.9 um are allowed} -body {
    devrules::check [case native_l_window.spice]
} -result 2

test devrules-other-type {a device of another type is refused} -body {
    devrules::check [case nfet_01v8_plain.spice]
} -returnCodes error -match glob -result {*nfet_01v8 is not an allowed device*}

# wrong kit, missing and garbled input
test devrules-nokit-netlist {a netlist that names the kit nokit is refused} -body {
    devrules::check [case nokit.spice]
} -returnCodes error -match glob -result {*no device of kit sky130*}

test devrules-nokit-request {a request for the kit nokit is refused} -body {
    devrules::check [file join $::root design fcicon.spice] nokit
} -returnCodes error -match glob -result {*kit 'nokit' is not on this machine*}

test devrules-missing {a missing netlist is refused} -body {
    devrules::check [case no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read netlist*}

test devrules-garbled {a garbled line is refused} -body {
    devrules::check [case garbled.spice]
} -returnCodes error -match glob -result {*cannot read*}

test devrules-ideal {an ideal resistor inside a subcircuit is refused} -body {
    devrules::check [case ideal_resistor.spice]
} -returnCodes error -match glob -result {*ideal element*}

test devrules-multiplier {m= on an own subcircuit is refused} -body {
    devrules::check [case own_multiplier.spice]
} -returnCodes error -match glob -result {*m= on own subcircuit*}
