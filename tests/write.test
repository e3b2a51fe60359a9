source [file join $root sizer write.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

set write_folder [file join $root build tests write]
file delete -force $write_folder

# round trip of the first cut
test write-round-trip {the written files read back as the sizing and agree with each other} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    write::files $sizing sizer/first_cut.tcl $write_folder
    set parameters [params::read [file join $write_folder fcicon_params.tcl]]
    set instances [params::netlist [file join $write_folder fcicon.spice] fcicon]
    params::check $instances $parameters
    list [expr {$parameters eq $sizing}] [dict size $instances]
} -result {1 95}

test write-netlist-rules {the written netlist keeps the device rules} -body {
    source [file join $::root sizer devrules.tcl]
    devrules::check [file join $write_folder fcicon.spice]
} -result 95

# refusals
test write-missing-entry {a sizing without an entry of the topology is refused} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    write::netlist [dict remove $sizing Mnc] test
} -returnCodes error -match glob -result {*no entry for Mnc*}

test write-extra-entry {a sizing with an entry the topology does not use is refused} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    dict set sizing Mextra [dict get $sizing Mnc]
    write::netlist $sizing test
} -returnCodes error -match glob -result {*Mextra, which the topology does not use*}

test write-device-units {a single device given two units is refused} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    dict set sizing Mnc units 2
    write::netlist $sizing test
} -returnCodes error -match glob -result {*Mnc is one device in the topology but has 2 units*}

test write-unit-count {a unit array follows its count} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    dict set sizing Mp1 units 12
    regexp -all {XMp1_\d+ } [write::netlist $sizing test]
} -result 12
