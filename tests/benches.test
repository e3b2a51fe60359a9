source [file join $root tests decks.tcl]
source [file join $root benches linearity.tcl]

# run folders of this suite
set benches_build [file join $root build tests benches]

# physics, with ngspice's 27 C
set boltzmann 1.380649e-23
set electron 1.602176634e-19
set kelvin 300.15

proc within {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# The plan's detector current of one coulomb as breakpoints {time current ...}.
proc detector_pulse {te th {rise 0.2e-9}} {
    return [list 0.0 0.0 $rise [expr {1.0 / $te + 1.0 / $th}] $te [expr {(1.0 - $te / $th) / $th}] $th 0.0]
}

# A piecewise-linear current at a time.
proc pulse_at {pulse time} {
    if {$time <= 0 || $time >= [lindex $pulse end-1]} {
        return 0.0
    }
    foreach {start low} [lrange $pulse 0 end-2] {stop high} [lrange $pulse 2 end] {
        if {$time <= $stop} {
            return [expr {$low + ($high - $low) * ($time - $start) / ($stop - $start)}]
        }
    }
    return 0.0
}

# Charge of a piecewise-linear current.
proc pulse_charge {pulse} {
    set charge 0.0
    foreach {start low} [lrange $pulse 0 end-2] {stop high} [lrange $pulse 2 end] {
        set charge [expr {$charge + 0.5 * ($low + $high) * ($stop - $start)}]
    }
    return $charge
}

# Peak and its time of a pulse through two equal poles of tau, on a grid of
# step seconds, each pole integrated exactly for an input linear over a step.
proc two_pole_peak {pulse tau step horizon} {
    set decay [expr {exp(-$step / $tau)}]
    set first 0.0
    set second 0.0
    set input 0.0
    set previous_first 0.0
    set best 0.0
    set best_time 0.0
    set count [expr {int($horizon / $step)}]
    for {set index 1} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set next [pulse_at $pulse $time]
        set slope [expr {($next - $input) / $step}]
        set first_next [expr {$next - $slope * $tau + ($first - $input + $slope * $tau) * $decay}]
        set slope [expr {($first_next - $first) / $step}]
        set second [expr {$first_next - $slope * $tau + ($second - $first + $slope * $tau) * $decay}]
        set first $first_next
        set input $next
        if {$second > $best} {
            set best $second
            set best_time $time
        }
    }
    return [list $best $best_time]
}

# Peak of a pulse behind the triangle of tshape rise and fall (unit area),
# as two moving averages on a grid of step seconds.
proc triangle_peak {pulse tshape step} {
    set width [expr {int(round($tshape / $step))}]
    set count [expr {int(([lindex $pulse end-1] + 2.0 * $tshape) / $step) + 2}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [pulse_at $pulse [expr {($index + 0.5) * $step}]]
    }
    foreach pass {1 2} {
        set averaged {}
        set sum 0.0
        for {set index 0} {$index < $count} {incr index} {
            set sum [expr {$sum + [lindex $samples $index]}]
            if {$index >= $width} {
                set sum [expr {$sum - [lindex $samples [expr {$index - $width}]]}]
            }
            lappend averaged [expr {$sum / $width}]
        }
        set samples $averaged
    }
    return [tcl::mathfunc::max {*}$samples]
}

# Pulse bench on an ideal two-pole channel
# The channel is a conveyor into 16.5 kOhm with two 10 ns poles, so the
# expected output is the plan's pulse through the two poles, worked out here
# on a 2 ps grid.
proc two_pole_figures {} {
    return [deck_run [file join $::benches_build pulse_two_pole] pulse [case channel_two_pole.spice]]
}

proc two_pole_expected {pulse charge} {
    lassign [two_pole_peak $pulse 10e-9 2e-12 120e-9] peak time
    return [list [expr {1e3 * 16.5e3 * $charge * $peak}] [expr {1e9 * $time}]]
}

test benches-pulse-positive {the pulse bench reads +4 fC on the two-pole channel within 0.3 % and 0.1 ns} -body {
    set figures [two_pole_figures]
    lassign [two_pole_expected [detector_pulse 7e-9 20e-9] 4e-15] gain time
    list [within [figure $figures gain_pos_mv] $gain 0.003] \
        [expr {abs([figure $figures peak_pos_ns] - $time) <= 0.1}]
} -result {1 1}

test benches-pulse-negative {the pulse bench reads -4 fC on the two-pole channel within 0.3 % and 0.1 ns} -body {
    set figures [two_pole_figures]
    lassign [two_pole_expected [detector_pulse 7e-9 20e-9] 4e-15] gain time
    list [within [figure $figures gain_neg_mv] $gain 0.003] \
        [expr {abs([figure $figures peak_neg_ns] - $time) <= 0.1}]
} -result {1 1}

test benches-pulse-test {the 2 ns test pulse of one mip reads within 0.3 % and 0.1 ns} -body {
    set figures [two_pole_figures]
    set height [expr {1.0 / 1.8e-9}]
    lassign [two_pole_expected [list 0.0 0.0 0.2e-9 $height 1.8e-9 $height 2e-9 0.0] 4e-15] gain time
    list [within [figure $figures test_gain_mv] $gain 0.003] \
        [expr {abs([figure $figures test_peak_ns] - $time) <= 0.1}]
} -result {1 1}

# A pulse drawn backwards, rising slowly to its top at th, peaks over 5 ns
# later, and a channel of the wrong sign reads near zero, so the tolerances
# above catch a swapped edge or sign.
test benches-pulse-edge {a pulse drawn with its edges swapped peaks over 5 ns away} -body {
    set forward [detector_pulse 7e-9 20e-9]
    set backward [list 0.0 0.0 [expr {20e-9 - 7e-9}] [lindex $forward 5] 19.8e-9 [lindex $forward 3] 20e-9 0.0]
    lassign [two_pole_expected $forward 4e-15] - forward_time
    lassign [two_pole_expected $backward 4e-15] - backward_time
    expr {$backward_time - $forward_time > 5}
} -result 1

# Noise bench on ideal channels
# ENC from white series noise e_n at the input capacitance C is
# e_n C / sqrt(tshape) in coulombs for the triangle (equation 8), and from
# white parallel noise i_n it is i_n sqrt(tshape / 3) (equation 9). Both
# hold for a charge that arrives at once. The bench measures the peak of the
# plan's detector pulse, which the triangle reads lower, so the expectation
# carries the ratio of the two peaks, worked out here on a 5 ps grid.
proc deficit {te th} {
    set pulse [detector_pulse $te $th]
    return [expr {1.0 / (25e-9 * [triangle_peak $pulse 25e-9 5e-12])}]
}

test benches-noise-paper {1.04 nV/sqrt(Hz) on 1 pF gives the paper's 41 e through the triangle} -body {
    expr {round(1.04e-9 * 1e-12 / sqrt(25e-9) / $electron)}
} -result 41

test benches-noise-series {the noise bench gives equation 8's ENC of white series noise within 1 %} -body {
    set density 1.04e-9
    set series_ohm [expr {$density ** 2 / (4.0 * $boltzmann * $kelvin)}]
    set params [dict merge $plan_params [list cdet 1e-12 series_ohm $series_ohm]]
    set figures [deck_run [file join $benches_build noise_series] noise [case channel_series_noise.spice] [list params $params]]
    set expected [expr {$density * 1e-12 / sqrt(25e-9) / $electron * [deficit 7e-9 20e-9]}]
    list [within [figure $figures enc_e] $expected 0.01] [format %.0f $expected]
} -result {1 47}

test benches-noise-parallel {the noise bench gives equation 9's ENC of white parallel noise within 1 %} -body {
    set parallel_ohm 5000.0
    set params [dict merge $plan_params [list parallel_ohm $parallel_ohm]]
    set figures [deck_run [file join $benches_build noise_parallel] noise [case channel_parallel_noise.spice] [list params $params]]
    set current [expr {sqrt(4.0 * $boltzmann * $kelvin / $parallel_ohm)}]
    set expected [expr {$current * sqrt(25e-9 / 3.0) / $electron * [deficit 7e-9 20e-9]}]
    within [figure $figures enc_e] $expected 0.01
} -result 1

# INL fit
# Seventeen points on 0.5 mV/fC with one point raised by d. At the middle
# charge the fit keeps its slope and that residual is d (1 - 1/17). At
# 200 fC the residual is d (1 - 1/17 - q^2 / S) and the slope grows by
# d q / S, with S the sum of the squared charges.
proc synthetic {raised lift} {
    set charges {}
    set amplitudes {}
    for {set step -8} {$step <= 8} {incr step} {
        set charge [expr {$step * 50e-15}]
        set amplitude [expr {0.5e-3 / 1e-15 * $charge + 1e-3}]
        if {$step == $raised} {
            set amplitude [expr {$amplitude + $lift}]
        }
        lappend charges $charge
        lappend amplitudes $amplitude
    }
    return [list $charges $amplitudes]
}

test benches-inl-middle {a 1.7 mV lift at zero charge gives 0.8 % INL} -body {
    lassign [synthetic 0 1.7e-3] charges amplitudes
    set result [linearity::inl $charges $amplitudes 400e-15]
    list [format %.6f [dict get $result inl_pct]] [dict get $result worst_charge]
} -result {0.800000 0.0}

test benches-inl-off-middle {a 2 mV lift at 200 fC gives its residual over the fitted output at 400 fC} -body {
    lassign [synthetic 4 2e-3] charges amplitudes
    set sum 0.0
    foreach charge $charges {
        set sum [expr {$sum + $charge ** 2}]
    }
    set slope [expr {0.5e-3 / 1e-15 + 2e-3 * 200e-15 / $sum}]
    set expected [expr {100.0 * 2e-3 * (1 - 1 / 17.0 - (200e-15) ** 2 / $sum) / ($slope * 400e-15)}]
    set result [linearity::inl $charges $amplitudes 400e-15]
    list [expr {abs([dict get $result inl_pct] - $expected) < 1e-9}] [format %.3g [dict get $result worst_charge]]
} -result {1 2e-13}

test benches-inl-reversed {the points in reversed order give the same INL and worst charge} -body {
    lassign [synthetic 4 2e-3] charges amplitudes
    set forward [linearity::inl $charges $amplitudes 400e-15]
    set backward [linearity::inl [lreverse $charges] [lreverse $amplitudes] 400e-15]
    list [expr {abs([dict get $forward inl_pct] - [dict get $backward inl_pct]) < 1e-12}] \
        [expr {[dict get $forward worst_charge] == [dict get $backward worst_charge]}]
} -result {1 1}

test benches-inl-sign {amplitudes of the wrong sign are refused} -body {
    lassign [synthetic 0 0] charges amplitudes
    linearity::inl $charges [lmap amplitude $amplitudes {expr {-$amplitude}}] 400e-15
} -returnCodes error -match glob -result {*wrong sign*}

test benches-inl-log {the post script reads a log of 17 points and prints INL} -body {
    set lines [linearity::report [linearity::read_points [case linearity_log.txt]] 400e-15]
    lrange $lines 0 1
} -result {{inl_pct = 0.8} {inl_worst_fc = 0}}

test benches-inl-short {a log of 16 points is refused} -body {
    linearity::report [lrange [linearity::read_points [case linearity_log.txt]] 1 end] 400e-15
} -returnCodes error -match glob -result {16 charges where the plan asks for 17}

test benches-inl-garbled {a garbled point is refused} -body {
    linearity::read_points [case linearity_garbled_log.txt]
} -returnCodes error -match glob -result {*linearity_garbled_log.txt:3, amplitude: '0.02x' is no finite number}

# prediction post script
# It runs as signoff runs it, with the corner and the run folder in the
# environment, and must end non-zero on anything missing or garbled.
proc run_predicted {name bench corner log predictions} {
    set folder [file join $::benches_build predicted $name]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        file copy [case $log] [file join $folder run.log]
    }
    set status [catch {
        exec env SIGNOFF_CORNER=$corner SIGNOFF_DIR=$folder [info nameofexecutable] \
            [file join $::root benches predicted.tcl] $bench --predictions $predictions 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [expr {$status != 0}] $output]
}

test benches-predicted-ac {Ri and Ro errors against the predictions of ss_cold} -body {
    lindex [run_predicted ac ac ss_cold bench_ac_log.txt [case predictions_good.tsv]] 1
} -result "ri_predicted = 940.4 from column ri_ohm\nri_error_pct = 5.96\nro_predicted = 154000.0 from column ro_ohm\nro_error_pct = 23"

test benches-predicted-enc {the ENC with the resistors and the integrator is compared with enc_e} -body {
    lindex [run_predicted noise noise tt bench_noise_log.txt [case predictions_good.tsv]] 1
} -result "enc_predicted = 4111.0 from column enc_e\nenc_error_pct = 2.775"

test benches-predicted-no-enc {a prediction file without enc_e fails for the noise bench} -body {
    run_predicted no_enc noise tt bench_noise_log.txt [case predictions_no_enc.tsv]
} -match glob -result {1 {*no column enc_e}}

test benches-predicted-no-file {a missing prediction file fails} -body {
    run_predicted no_file ac tt bench_ac_log.txt [case predictions_absent.tsv]
} -match glob -result {1 {*predictions_absent.tsv: cannot read the predictions}}

test benches-predicted-no-corner {a corner without predictions fails} -body {
    run_predicted no_corner ac sf_cold bench_ac_log.txt [case predictions_good.tsv]
} -match glob -result {1 {*no row for corner 'sf_cold'}}

test benches-predicted-garbled {a garbled prediction fails} -body {
    run_predicted garbled ac tt bench_ac_log.txt [case predictions_garbled.tsv]
} -match glob -result {1 {*tt, ri_ohm: '81x.8' is no finite number}}

test benches-predicted-garbled-figure {a garbled figure in the log fails} -body {
    run_predicted garbled_figure ac tt bench_ac_garbled_log.txt [case predictions_good.tsv]
} -match glob -result {1 {*ro_ohm: 'nan' is no finite number}}

test benches-predicted-no-column {a prediction file without the gain column fails for the pulse bench} -body {
    run_predicted no_column pulse tt bench_pulse_log.txt [case predictions_no_gain.tsv]
} -match glob -result {1 {*no column gain_mv}}

test benches-predicted-no-figure {a log without the bench's figure fails} -body {
    run_predicted no_figure pulse tt bench_ac_log.txt [case predictions_good.tsv]
} -match glob -result {1 {*no line 'gain_pos_mv = number'}}

test benches-predicted-no-log {a run folder without its log fails} -body {
    run_predicted no_log ac tt "" [case predictions_good.tsv]
} -match glob -result {1 {*run.log: cannot read the bench's log}}
