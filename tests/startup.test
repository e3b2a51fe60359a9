# Method of the power-up bench, run on a synthetic channel of ideal elements
# whose probed nodes step at known times.

source [file join $root tests decks.tcl]

set startup_build [file join $root build tests startup]

# the power-up deck on the synthetic channel, its lines changed by map
proc startup_run {name {map {}}} {
    return [deck_run [file join $::startup_build $name] startup [case startup_channel.spice] [list channel_map $map]]
}

# known steps
test startup-bias {the reference, Mp1 and Mn1 read 1, 3 and 5 % off 20 us after the ramp} -body {
    rounded [startup_run plain] {bias_error_pct p1_error_pct n1_error_pct}
} -result {1.00 3.00 5.00}

test startup-out {out reads 40 mV off at 20 us, 13 mV below vref at 100 us and 53 mV from its DC point} -body {
    rounded [startup_run plain] {out_early_mv out_settle_mv out_drift_mv lcc_drift_mv}
} -result {40.00 13.00 53.00 4.00}

test startup-preset {a preset that falls through half the supply at 27 us ends 26 us after the ramp} -body {
    rounded [startup_run plain] {preset_end_us}
} -result 26.00

# leakage of either sign
test startup-leakage {10 uA fed in reads 3 mV, 10 uA drawn out 23 mV, each 53 mV from its DC point} -body {
    rounded [startup_run plain] {out_settle_plus_mv out_settle_minus_mv out_drift_plus_mv out_drift_minus_mv}
} -result {3.00 23.00 53.00 53.00}

test startup-leakage-turned {a channel whose out falls with leakage fed in reads the two signs swapped} -body {
    rounded [startup_run turned {{1m*v(in)} {-1m*v(in)}}] {out_settle_plus_mv out_settle_minus_mv}
} -result {23.00 3.00}

# out on the other side of vref
test startup-out-above {out 13 mV above vref at 100 us reads the same distance} -body {
    rounded [startup_run above {{40m - 53m} {40m - 27m}}] {out_settle_mv out_drift_mv}
} -result {13.00 27.00}

# a preset that does not end
test startup-preset-stuck {a preset still high 100 us after the ramp fails the run} -body {
    startup_run stuck {{28u - time} {300u - time}}
} -returnCodes error -match glob -result {*ngspice reported*}

test startup-no-preset {a channel without the preset nodes fails the run} -body {
    startup_run missing {{Bpreset preset} {* Bpreset preset} {Bpreset_n} {* Bpreset_n}}
} -returnCodes error -match glob -result {*ngspice reported*}
