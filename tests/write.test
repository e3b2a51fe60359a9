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
} -result {1 153}

test write-netlist-rules {the written netlist keeps the device rules} -body {
    source [file join $::root sizer devrules.tcl]
    devrules::check [file join $write_folder fcicon.spice]
} -result 153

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

# the channel around the core
test write-channel {the channel holds the core, R_L of the design and the output capacitor} -body {
    set text [write::channel [dict create vref 0.85 load_ohm 16500 output_pole_s 18e-9] {cload 0.5e-12} test]
    list [regexp -line {^Xcore in out outb vref vdd vss fcicon$} $text] \
        [regexp -line {^XRL out vref vss sky130_fd_pr__res_xhigh_po_0p35 L=2.27$} $text] \
        [regexp -line {^XCo out vss sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2$} $text]
} -result {1 1 1}

test write-channel-cload {a larger cload in the specification leaves the output capacitor smaller} -body {
    set design [dict create vref 0.85 load_ohm 16500 output_pole_s 18e-9]
    set plain [write::channel $design {cload 0.5e-12} test]
    set heavier [write::channel $design {cload 0.6e-12} test]
    list [regexp -line {W=17.2 L=17.2$} $plain] [regexp -line {W=15.7 L=15.7$} $heavier]
} -result {1 1}

test write-channel-pole {an output pole that cload alone exceeds is refused} -body {
    write::channel [dict create vref 0.85 load_ohm 16500 output_pole_s 5e-9] {cload 0.5e-12} test
} -returnCodes error -match glob -result {*needs less than cload alone}

test write-design-no-pole {a design file without the output pole is refused} -body {
    set path [file join $::write_folder design_no_pole.tcl]
    set channel [open $path w]
    puts $channel "# Generated by a test.\nvref 0.85\nload_ohm 15000"
    close $channel
    write::read_design $path
} -returnCodes error -match glob -result {*no output_pole_s*}

test write-design-garbled {a design file with a garbled line is refused} -body {
    set path [file join $::write_folder design_garbled.tcl]
    set channel [open $path w]
    puts $channel "# Generated by a test.\nvref 0.85\nload_ohm sixteen"
    close $channel
    write::read_design $path
} -returnCodes error -match glob -result {*cannot read 'load_ohm sixteen'*}

test write-design-missing {a design file without R_L is refused} -body {
    set path [file join $::write_folder design_short.tcl]
    set channel [open $path w]
    puts $channel "# Generated by a test.\nvref 0.85"
    close $channel
    write::read_design $path
} -returnCodes error -match glob -result {*no load_ohm*}

# the benches' parameters
test write-bench-parameters {the benches' parameter file carries the design's vref and R_L as .params} -body {
    set text [write::bench_parameters [dict create vref 0.85 load_ohm 16500.4] test]
    list [regexp {^\* .*generated by tclsh sizer/write.tcl} $text] \
        [regexp -line {^\.param vref=0.85 load_ohm=16500$} $text]
} -result {1 1}

test write-bench-units {the benches' parameter file gives one unit of Mn1 and of Mp1 with its source resistor} -body {
    set sizing [params::read [file join $::root sizer first_cut.tcl]]
    set text [write::bench_parameters [dict create vref 0.85 load_ohm 15000] test $sizing]
    list [regexp -line {^\.param unit_n_w=12 unit_n_l=2 unit_n_nf=2 unit_n_r=21.6$} $text] \
        [regexp -line {^\.param unit_p_w=32 unit_p_l=2 unit_p_nf=4 unit_p_r=21.6$} $text]
} -result {1 1}

test write-bench-parameters-follow {a written design's vref reaches the parameter file} -body {
    set design_path [file join $::write_folder design_vref.tcl]
    set channel [open $design_path w]
    puts $channel "# Generated by a test.\nvref 0.81\nload_ohm 15000\noutput_pole_s 18e-9"
    close $channel
    set folder [file join $::write_folder vref_follow]
    write::files [params::read [file join $::root sizer first_cut.tcl]] first_cut.tcl $folder $design_path
    set channel [open [file join $folder channel_params.spice]]
    set text [read $channel]
    close $channel
    regexp -line {^\.param vref=0.81 load_ohm=15000$} $text
} -result 1

test write-bench-template-vref {the operating-point template takes vref and R_L from the parameter file} -body {
    set bench [write::bench [params::read [file join $::root sizer first_cut.tcl]] [file join $::root benches core_op.template.sp]]
    list [regexp -line {^\.include \.\./design/channel_params\.spice$} $bench] \
        [regexp -line {^Vref vref 0 \{vref\}$} $bench] [regexp -line {^Rload outa vref \{load_ohm\}$} $bench] \
        [regexp {0\.86} $bench]
} -result {1 1 1 0}
