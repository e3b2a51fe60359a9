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
} -result {1 128}

test write-netlist-rules {the written netlist keeps the device rules} -body {
    source [file join $::root sizer devrules.tcl]
    devrules::check [file join $write_folder fcicon.spice]
} -result 128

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

test write-unit-count {a unit array follows its count, each unit with its source resistor} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    dict set sizing Mp1 units 12
    dict set sizing Rp1 units 12
    set netlist [write::netlist $sizing test]
    list [regexp -all {XMp1_\d+ } $netlist] [regexp -all {XRp1_\d+ mp1_source_\d+ vdd vss } $netlist]
} -result {12 12}

test write-degenerated-single {a single degenerated unit has no suffix} -body {
    set netlist [write::netlist [params::read [file join $::root sizer first_cut.tcl]] test]
    list [regexp -line -- {^XMb4 pbias pbias mb4_source vdd } $netlist] \
        [regexp -line -- {^XRb4 mb4_source vdd vss } $netlist]
} -result {1 1}

test write-resistor-missing {a degenerated device without its resistor is refused} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    write::netlist [dict remove $sizing Rn2] test
} -returnCodes error -match glob -result {*no source resistor Rn2 for Mn2*}

test write-resistor-units {a source resistor with other units than its device is refused} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    dict set sizing Rn2 units 7
    write::netlist $sizing test
} -returnCodes error -match glob -result {*Rn2 has 7 units but Mn2 has 4*}

test write-bench-copies {the bench's copies follow the sizing} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    dict set sizing Mni width 30
    set bench [write::bench $sizing [file join $::root benches core_op.template.sp]]
    list [regexp -line -- {^XMni_copy copy_a copy_vgn copy_in copy_vss \S+ W=30 } $bench] \
        [regexp -- {\*7e6} $bench] [regexp -- {@} [regsub -all {@m\.} $bench {}]]
} -result {1 1 0}

test write-bench-unknown-field {a template field the writer does not know is refused} -body {
    set path [file join $::write_folder unknown_field.sp]
    set channel [open $path w]
    puts $channel "title\n@copies@\nlet x = @width Mni@"
    close $channel
    write::bench [params::read [file join $::root sizer first_cut.tcl]] $path
} -returnCodes error -match glob -result {*unknown field @width Mni@*}
