# Method of the benches' false operating point check, on sources that put
# the input node and the output where a case wants them

source [file join $root tests decks.tcl]

set false_point_build [file join $root build tests false_point]

# The check after an op or a tran of the sources. Returns pass, or the
# check's error line.
proc false_point {name in_v offset_mv analysis} {
    set folder [file join $::false_point_build $name]
    file delete -force $folder
    file mkdir $folder
    set deck [list "false point check, $name" \
        "Vref vref 0 0.86" \
        "Vin in 0 $in_v" \
        "Vout out vref [expr {$offset_mv / 1000.0}]" \
        "Rin in 0 1k" "Rout out 0 1k" "Cout out 0 1p" \
        ".control" "set noaskquit" $analysis "set checked = out" \
        ".include [file join $::root benches false_point.sp]" \
        "echo done" ".endc" ".end"]
    set output [open [file join $folder run.sp] w]
    puts $output [join $deck \n]
    close $output
    set output [open [file join $folder .spiceinit] w]
    puts $output "set num_threads=1"
    close $output
    if {[catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder ($message)"
    }
    set log [reading::text [file join $folder run.log] "the run's log"]
    if {![regexp -line {^done$} $log]} {
        error "the check did not run to its end in $folder"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error} $line]} {
            return [string trim $line]
        }
    }
    return pass
}

# the windows, just inside and just past
test false-point-inside {an input at 0.51 and 0.94 V and an output 239 mV either side pass} -body {
    list [false_point low_inside 0.51 239 op] [false_point high_inside 0.94 -239 op]
} -result {pass pass}

test false-point-input-low {an input at 0.49 V fails} -body {
    false_point input_low 0.49 0 op
} -match glob -result {Error: false operating point, in at 0.49 V and out *0 mV from vref}

test false-point-input-high {an input at 0.96 V fails} -body {
    false_point input_high 0.96 0 op
} -match glob -result {Error: false operating point, in at 0.96 V*}

test false-point-output {an output 241 mV above or below vref fails} -body {
    list [false_point output_above 0.75 241 op] [false_point output_below 0.75 -241 op]
} -match glob -result {{Error: false operating point*241 mV from vref} {Error: false operating point*-241 mV from vref}}

# a transient reads its first point
test false-point-transient {after a transient the check reads the DC point, whatever follows} -body {
    list [false_point tran_inside 0.75 100 "tran 1n 10n"] [false_point tran_past 0.75 300 "tran 1n 10n"]
} -match glob -result {pass {Error: false operating point*300 mV from vref}}

# no analysis
test false-point-no-analysis {a check with no analysis before it fails the run} -body {
    false_point none 0.75 0 ""
} -returnCodes {ok error} -match regexp -result {rror|ngspice failed}
