# Method of the power-up bench, run on a synthetic channel of ideal elements
# whose probed nodes step at known times.

set startup_build [file join $root build tests startup]

# the corner's test conditions as signoff hands them to a deck
set startup_params {
    vdd 1.5 cdet 5e-12 cload 0.5e-12 qmip 4e-15 qfull 400e-15
    te 7e-9 th 20e-9 ileak 10e-6 tshape 25e-9
}

# The power-up deck on the synthetic channel with its lines changed by map,
# in a folder of its own. Returns the figures, and fails on any ngspice
# error or on a figure that is no number.
proc startup_run {name {map {}}} {
    set folder [file join $::startup_build $name]
    file delete -force $folder
    file mkdir $folder

    # synthetic channel
    set channel [open [file join $::root tests cases startup_channel.spice] r]
    set synthetic [string map $map [read $channel]]
    close $channel
    set channel [open [file join $folder channel.spice] w]
    puts -nonewline $channel $synthetic
    close $channel

    # bench deck without its title line
    set channel [open [file join $::root benches startup.sp] r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [list "* power-up bench on the synthetic channel, written by tests/startup.test"]
    dict for {param value} $::startup_params {
        lappend deck ".param $param=$value"
    }
    lappend deck ".include channel.spice" {*}$lines
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel

    # one ngspice run, one thread
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder: $message"
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    # a figure's own name may hold 'error'
    if {[regexp -line {^\s*Error\M.*$|^.* failed!$} $log line]} {
        error "ngspice reported '$line' in $folder"
    }

    # name = number lines
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> figure value]} {
            if {![string is double -strict $value]} {
                error "$figure = '$value' in $folder is no number"
            }
            dict set figures $figure $value
        }
    }
    return $figures
}

proc startup_figures {figures names} {
    lmap name $names {format %.2f [dict get $figures $name]}
}

# known steps
test startup-bias {the reference, Mp1 and Mn1 read 1, 3 and 5 % off 20 us after the ramp} -body {
    startup_figures [startup_run plain] {bias_error_pct p1_error_pct n1_error_pct}
} -result {1.00 3.00 5.00}

test startup-out {out reads 40 mV off at 20 us, 13 mV below vref at 100 us and 53 mV from its DC point} -body {
    startup_figures [startup_run plain] {out_early_mv out_settle_mv out_drift_mv lcc_drift_mv}
} -result {40.00 13.00 53.00 4.00}

test startup-preset {a preset that falls through half the supply at 27 us ends 26 us after the ramp} -body {
    startup_figures [startup_run plain] {preset_end_us}
} -result 26.00

# leakage of either sign
test startup-leakage {10 uA fed in reads 3 mV, 10 uA drawn out 23 mV, each 53 mV from its DC point} -body {
    startup_figures [startup_run plain] {out_settle_plus_mv out_settle_minus_mv out_drift_plus_mv out_drift_minus_mv}
} -result {3.00 23.00 53.00 53.00}

test startup-leakage-turned {a leakage source turned round reads the two signs swapped} -body {
    startup_figures [startup_run turned {{1m*v(in)} {-1m*v(in)}}] {out_settle_plus_mv out_settle_minus_mv}
} -result {23.00 3.00}

# out on the other side of vref
test startup-out-above {out 13 mV above vref at 100 us reads the same distance} -body {
    startup_figures [startup_run above {{40m - 53m} {40m - 27m}}] {out_settle_mv out_drift_mv}
} -result {13.00 27.00}

# a preset that does not end
test startup-preset-stuck {a preset still high 100 us after the ramp fails the run} -body {
    startup_run stuck {{28u - time} {300u - time}}
} -returnCodes error -match glob -result {*ngspice reported*}

test startup-no-preset {a channel without the preset nodes fails the run} -body {
    startup_run missing {{Bpreset preset} {* Bpreset preset} {Bpreset_n} {* Bpreset_n}}
} -returnCodes error -match glob -result {*ngspice reported*}
