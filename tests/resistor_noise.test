# Method of the resistor noise bench: the injector against the thermal noise
# of one res_xhigh_po, the rewriter on netlists of its own, and the command's
# refusals. The decks load the kit's resistor models only, so each run takes
# a fraction of a second.

source [file join $root tests decks.tcl]

set resistor_build [file join $root build tests resistor_noise]
file delete -force $resistor_build
file mkdir $resistor_build

# physics, with ngspice's 27 C
set boltzmann 1.380649e-23
set kelvin 300.15

proc within {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# the resistor part of signoff's header at tt
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
set resistor_header [file join $resistor_build header.spice]
set output [open $resistor_header w]
puts $output "* resistor models of the kit at tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_tt.spice
.include $kit/continuous/parameters_res_nom.spice
.include $kit/continuous/parameters_cap_nom.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/rescap/res_typical__cap_typical.spice"
close $output

# one thread, as in signoff's start-up file
set output [open [file join $resistor_build .spiceinit] w]
puts $output "set num_threads=1\nset ngbehavior=hsa"
close $output

# The rewriter in an interpreter of its own, from a folder whose benches/
# holds it and the readers it sources.
proc rewriter {folder} {
    set interpreter [interp create]
    $interpreter eval [list source [file join $folder benches resistor_noise.tcl]]
    return $interpreter
}

# A command of the rewriter under the suite's start-up file of one thread.
proc in_kit {interpreter command} {
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) $::resistor_build
    set status [catch {$interpreter eval $command} result]
    if {$saved eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    if {$status} {
        error $result
    }
    return $result
}

# One value 'name = number' of a log.
proc logged {path name} {
    if {![regexp -line "^[string map {. \\.} $name] = (\\S+)\\s*$" [reading::text $path "the log"] -> value]} {
        error "$path: no $name"
    }
    return [reading::number $value "$path, $name"]
}

# Noise at 1 kHz of a netlist driven at node from ground, with the vectors to
# print.
proc noise_deck {title netlist vectors} {
    set deck [list "* $title" ".include $::resistor_header" ".include $netlist" \
        "Idrive 0 node dc 0 ac 1" .control "set numdgt=12" \
        "noise v(node) idrive lin 1 1k 1k 1" "setplot noise1"]
    foreach vector $vectors {
        lappend deck "print $vector"
    }
    return [join [concat $deck .endc .end] \n]\n
}

# Case (a): the injected res_xhigh_po alone from node to ground. Returns its
# measured R_total and R_body, the node's density and the injector's own.
proc injected_alone {interpreter name} {
    set folder [file join $::resistor_build $name]
    file delete -force $folder
    file mkdir $folder
    set netlist [reading::text [case resistor_alone.spice] "the case"]
    set found [$interpreter eval [list resistor_noise::instances $netlist resistor_alone.spice]]
    set values [in_kit $interpreter [list resistor_noise::measure $folder $::resistor_header $found]]
    lassign [$interpreter eval [list resistor_noise::rewrite $netlist $values]] text injected
    set output [open [file join $folder cells_injected.spice] w]
    puts -nonewline $output $text
    close $output
    set output [open [file join $folder run.sp] w]
    puts -nonewline $output [noise_deck "one injected res_xhigh_po" [file join $folder cells_injected.spice] \
        {onoise_spectrum onoise_rinj_xr}]
    close $output
    in_kit $interpreter [list resistor_noise::simulate $folder run.sp run.log]
    set log [file join $folder run.log]
    return [dict create {*}[dict get [lindex [dict values $values] 0]] injected [llength $injected] \
        density [logged $log onoise_spectrum] injector [logged $log onoise_rinj_xr]]
}

# The same deck with a plain resistor of R_total.
proc plain_density {interpreter name ohms} {
    set folder [file join $::resistor_build $name]
    file delete -force $folder
    file mkdir $folder
    set output [open [file join $folder plain.spice] w]
    puts $output "* a plain resistor of R_total\nRplain node 0 [format %.10g $ohms]"
    close $output
    set output [open [file join $folder run.sp] w]
    puts -nonewline $output [noise_deck "plain resistor" [file join $folder plain.spice] onoise_spectrum]
    close $output
    in_kit $interpreter [list resistor_noise::simulate $folder run.sp run.log]
    return [logged [file join $folder run.log] onoise_spectrum]
}

set product [rewriter $root]

# the bug's copy
set bug_folder [file join $resistor_build double_gain]
file mkdir [file join $bug_folder benches]
foreach name {resistor_noise.tcl reading.tcl predicted.tcl} {
    file copy -force [file join $root benches $name] [file join $bug_folder benches $name]
}
exec patch -s [file join $bug_folder benches resistor_noise.tcl] [file join $root tests faults injector_double_gain.patch]
set bugged [rewriter $bug_folder]

# injector against the body's thermal noise
set good [injected_alone $product alone]

test resistor-noise-alone {an injected res_xhigh_po to ground gives 4kT R_total at its node within 1 %} -body {
    set expected [expr {4.0 * $boltzmann * $kelvin * [dict get $good total]}]
    list [dict get $good injected] [within [expr {[dict get $good density] ** 2}] $expected 0.01]
} -result {1 1}

test resistor-noise-plain {a plain resistor of R_total gives the same density within 1 %} -body {
    within [plain_density $product plain [dict get $good total]] [dict get $good density] 0.01
} -result 1

test resistor-noise-injector {the injector's own power is the body's 4kT R_body within 1 %} -body {
    set expected [expr {4.0 * $boltzmann * $kelvin * [dict get $good body]}]
    within [expr {[dict get $good injector] ** 2}] $expected 0.01
} -result 1

test resistor-noise-without {without the injector the kit gives the heads' noise alone, under 1 % of the power} -body {
    set folder [file join $resistor_build heads]
    file delete -force $folder
    file mkdir $folder
    set output [open [file join $folder run.sp] w]
    puts -nonewline $output [noise_deck "res_xhigh_po of the kit alone" [case resistor_alone.spice] onoise_spectrum]
    close $output
    in_kit $product [list resistor_noise::simulate $folder run.sp run.log]
    set power [expr {[logged [file join $folder run.log] onoise_spectrum] ** 2}]
    expr {$power < 0.01 * 4.0 * $boltzmann * $kelvin * [dict get $good total]}
} -result 1

# planted bug: the injector at twice its gain
test resistor-noise-double-gain {an injector of twice the gain fails the 1 % check and comes out 4 times the body's power} -body {
    set wrong [injected_alone $bugged double_gain_run]
    set expected [expr {4.0 * $boltzmann * $kelvin * [dict get $wrong total]}]
    set body [expr {4.0 * $boltzmann * $kelvin * [dict get $wrong body]}]
    list [within [expr {[dict get $wrong density] ** 2}] $expected 0.01] \
        [within [expr {[dict get $wrong injector] ** 2 / $body}] 4.0 0.01]
} -result {0 1}

# measurement
test resistor-noise-bare {the bare device with w=0.35 measures as the 0p35 wrapper} -body {
    set folder [file join $resistor_build bare]
    file delete -force $folder
    file mkdir $folder
    set netlist [reading::text [case resistor_bare.spice] "the case"]
    set found [$product eval [list resistor_noise::instances $netlist resistor_bare.spice]]
    set values [in_kit $product [list resistor_noise::measure $folder $resistor_header $found]]
    lassign [dict values $values] first second
    list [dict size $values] \
        [expr {abs([dict get $first total] / [dict get $second total] - 1) < 1e-9}] \
        [expr {abs([dict get $first body] / [dict get $second body] - 1) < 1e-9}]
} -result {2 1 1}

# rewriter
test resistor-noise-none {a netlist with no res_xhigh_po comes out byte for byte} -body {
    set netlist [reading::text [case resistor_none.spice] "the case"]
    lassign [$product eval [list resistor_noise::rewrite $netlist {}]] text injected
    list [string equal $text $netlist] $injected
} -result {1 {}}

test resistor-noise-continued {the injector follows the last continuation of its instance, past a comment} -body {
    set netlist [reading::text [case resistor_alone.spice] "the case"]
    set values [dict create {sky130_fd_pr__res_xhigh_po_0p35 l 200} {total 2000.0 body 1000.0}]
    lassign [$product eval [list resistor_noise::rewrite $netlist $values]] text injected
    list [lrange [split $text \n] 3 7] [dict get [lindex $injected 0] nets]
} -result {{{* length in um} {+ l=200} {* body noise of XR} {Rinj_xr injector_xr 0 1000} {Ginj_xr node 0 injector_xr 0 0.0005}} {node 0}}

test resistor-noise-unreadable {too few nodes, no l= and a garbled number are each refused with their line} -body {
    lmap line {
        "XR1 a vss sky130_fd_pr__res_xhigh_po_0p35 l=200"
        "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35"
        "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=2x0"
    } {
        catch {$product eval [list resistor_noise::rewrite "* case\n$line\n" {}]} message
        set message
    }
} -match glob -result {{netlist:2: cannot read the res_xhigh_po instance 'XR1 a vss *': 2 nodes where r0, r1 and sub are expected} {netlist:2: cannot read *: no l=} {netlist:2: cannot read *: l '2x0' is no plain number}}

# command
# It runs as signoff runs it, with the corner's files in the environment.
proc resistor_command {name netlist} {
    set folder [file join $::resistor_build $name]
    file delete -force $folder
    file mkdir $folder
    set status [catch {
        exec env SIGNOFF_HEADER=$::resistor_header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
            SIGNOFF_CORNER=tt SPICE_USERINIT_DIR=$::resistor_build \
            [info nameofexecutable] [file join $::root benches resistor_noise.tcl] 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [expr {$status != 0}] $output]
}

test resistor-noise-garbled-run {a res_xhigh_po line that cannot be read fails the run and names its line} -body {
    resistor_command garbled [case resistor_garbled.spice]
} -match glob -result {1 {resistor_noise: *resistor_garbled.spice:3: cannot read the res_xhigh_po instance 'XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=2.0.6': l '2.0.6' is no plain number}}

test resistor-noise-no-netlist {a missing netlist fails the run} -body {
    resistor_command no_netlist [file join $resistor_build absent.spice]
} -match glob -result {1 {resistor_noise: *absent.spice: cannot read the netlist under test}}

# share names
test resistor-noise-share-name {an extracted line finds its schematic name, and an unmatched one keeps its own} -body {
    set netlist [reading::text [case resistor_extracted.spice] "the case"]
    set found [$product eval [list resistor_noise::instances $netlist resistor_extracted.spice]]
    set schematics {}
    foreach path {design/fcicon.spice design/channel.spice} {
        lappend schematics $path [reading::text [file join $root $path] "the schematic"]
    }
    $product eval [list resistor_noise::share_names $found $schematics]
} -result {rf1 x7 rl}

test resistor-noise-vector {the injector's noise vector follows the hierarchy from the deck's top level} -body {
    set netlist [reading::text [case resistor_extracted.spice] "the case"]
    set paths [$product eval [list resistor_noise::paths [list "Xch in out vref vdd vss channel" $netlist]]]
    list [$product eval [list resistor_noise::vector [lindex [dict get $paths fcicon] 0] X88]] \
        [$product eval [list resistor_noise::vector [lindex [dict get $paths channel] 0] X3]] \
        [$product eval [list resistor_noise::vector "" XR]]
} -result {onoise_r.xch.xcore.rinj_x88 onoise_r.xch.rinj_x3 onoise_rinj_xr}

interp delete $product
interp delete $bugged
