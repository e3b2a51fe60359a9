source [file join $root sizer chain.tcl]

# the weighting and pulse that these worked answers assume
chain::configure {tshape 25e-9 te 7e-9 th 20e-9}

# "ok", or the value against what was expected
proc chain_near {value expected tolerance} {
    if {abs($value / $expected - 1.0) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within [expr {100 * $tolerance}] %"
}

# A channel far faster than the triangle, and a 0.1 ns pulse. The detector
# pulse would not do here: spread over 20 ns, it leaves the filtered peak
# about 12 % below that of a short charge, and equations 8 and 9 assume the
# short charge.
set chain_fast [chain::channel 10e3 1e-12 1e-12 1e-12]
set chain_short {0 0 0.05e-9 2e10 0.1e-9 0}

proc chain_fast_enc {densities} {
    chain::enc $::chain_fast $densities $::chain_short
}

test chain-ideal-series {1.04 nV/sqrt(Hz) on 1 pF gives the paper's 41 e} -body {
    set enc [chain_fast_enc {input_a2_hz 0 after_a2_hz 0 series_v2_hz 1.0816e-18}]
    chain_near [dict get $enc series] 41 0.02
} -result ok

test chain-ideal-parallel {noise at the input node gives equation 9} -body {
    set enc [chain_fast_enc {input_a2_hz 1e-24 after_a2_hz 0 series_v2_hz 0}]
    chain_near [dict get $enc input] \
        [equations::rms_electrons [equations::enc_parallel_c2 1e-24 25e-9]] 0.02
} -result ok

test chain-ideal-after {noise after the input node gives equation 9 as well} -body {
    set enc [chain_fast_enc {input_a2_hz 0 after_a2_hz 1e-24 series_v2_hz 0}]
    chain_near [dict get $enc after] \
        [equations::rms_electrons [equations::enc_parallel_c2 1e-24 25e-9]] 0.02
} -result ok

test chain-ideal-total {the total adds the paths in quadrature} -body {
    set enc [chain_fast_enc {input_a2_hz 1e-24 after_a2_hz 1e-24 series_v2_hz 1.0816e-18}]
    chain_near [dict get $enc total] [expr {sqrt([dict get $enc input] ** 2
        + [dict get $enc after] ** 2 + [dict get $enc series] ** 2)}] 1e-9
} -result ok

# The second method samples the chain every 20 ps. Each pole is a
# convolution with its sampled exponential, done as the recursion
# y = a y + (1 - a) x, and each moving average is a running sum over 25 ns.
# A sequence holds charge per sample, so the output in volts is R_L y / dt.
set chain_step 20e-12

proc chain_pole {samples tau} {
    set decay [expr {exp(-$::chain_step / $tau)}]
    set level 0.0
    lmap sample $samples {
        set level [expr {$decay * $level + (1.0 - $decay) * $sample}]
    }
}

proc chain_average {samples} {
    set count [expr {round(25e-9 / $::chain_step)}]
    set sum 0.0
    set index 0
    lmap sample $samples {
        set sum [expr {$sum + $sample}]
        if {$index >= $count} {
            set sum [expr {$sum - [lindex $samples [expr {$index - $count}]]}]
        }
        incr index
        expr {$sum / $count}
    }
}

proc chain_sampled {channel samples with_input_pole} {
    if {$with_input_pole} {
        set samples [chain_pole $samples [dict get $channel tau_in_s]]
    }
    chain_average [chain_average [chain_pole $samples [dict get $channel tau_out_s]]]
}

# samples of a piecewise-linear pulse at the middle of each step
proc chain_pulse_samples {pulse count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {($index + 0.5) * $::chain_step}]
        set current 0.0
        foreach {start low} [lrange $pulse 0 end-2] {stop high} [lrange $pulse 2 end] {
            if {$time >= $start && $time < $stop} {
                set current [expr {$low + ($high - $low) * ($time - $start) / ($stop - $start)}]
            }
        }
        lappend result [expr {$current * $::chain_step}]
    }
    return $result
}

# charge of a piecewise-linear pulse
proc chain_charge {pulse} {
    set charge 0.0
    foreach {start low} [lrange $pulse 0 end-2] {stop high} [lrange $pulse 2 end] {
        set charge [expr {$charge + 0.5 * ($low + $high) * ($stop - $start)}]
    }
    return $charge
}

# Peak per coulomb and the three noise gains by Parseval, for a one-sided
# density: variance = density / 2 * integral of h^2.
proc chain_convolution {channel pulse} {
    set horizon [expr {[lindex $pulse end-1] + 50e-9
        + 8 * ([dict get $channel tau_in_s] + [dict get $channel tau_out_s])}]
    set count [expr {int($horizon / $::chain_step)}]
    set step $::chain_step
    set load [dict get $channel load_ohm]
    set impulse [concat 1.0 [lrepeat [expr {$count - 1}] 0.0]]

    set output [chain_sampled $channel [chain_pulse_samples $pulse $count] 1]
    dict set result peak [expr {$load * [tcl::mathfunc::max {*}$output] / $step}]

    set response [chain_sampled $channel $impulse 1]
    set squares 0.0
    set slopes 0.0
    set previous 0.0
    foreach value $response {
        set squares [expr {$squares + $value * $value}]
        set slopes [expr {$slopes + ($value - $previous) ** 2}]
        set previous $value
    }
    dict set result input [expr {$load * $load * $squares / (2 * $step)}]
    dict set result series [expr {$load * $load * [dict get $channel capacitance_f] ** 2
        * $slopes / (2 * $step ** 3)}]

    set squares 0.0
    foreach value [chain_sampled $channel $impulse 0] {
        set squares [expr {$squares + $value * $value}]
    }
    dict set result after [expr {$load * $load * $squares / (2 * $step)}]
    return $result
}

# the first cut's poles
set chain_cut [chain::channel 16e3 4e-9 18e-9 6e-12]
set chain_second [chain_convolution $chain_cut [chain::detector_pulse]]

test chain-shape-peak {the peak per charge agrees with the convolution} -body {
    chain_near [chain::peak_per_charge $chain_cut] [dict get $chain_second peak] 0.02
} -result ok

foreach chain_path {input after series} {
    test chain-shape-$chain_path "the $chain_path noise gain agrees with Parseval" -body {
        chain_near [chain::noise_gain $chain_cut $chain_path] \
            [dict get $chain_second $chain_path] 0.02
    } -result ok
}

# paths behind a gate filter
proc chain_filtered_gain {path corner_hz} {
    chain::noise_gain [dict replace $::chain_cut filter_corner_hz $corner_hz] $path
}

test chain-filtered-open {a filter corner far above the channel leaves the bias and gate paths as after and series} -body {
    list [chain_near [chain_filtered_gain bias 1e13] [chain::noise_gain $chain_cut after] 1e-3] \
        [chain_near [chain_filtered_gain gate 1e13] [chain::noise_gain $chain_cut series] 1e-3]
} -result {ok ok}

test chain-filtered-low {a 1 kHz corner passes R_L^2 times pi/2 times 1 kHz on the bias path} -body {
    chain_near [chain_filtered_gain bias 1e3] [expr {16e3 ** 2 * acos(-1) / 2 * 1e3}] 1e-3
} -result ok

# the leakage loop below its crossover
test chain-loop-equal {a loop corner on the filter's 1 kHz corner passes R_L^2 times pi/4 times 1 kHz} -body {
    chain_near [chain::noise_gain [dict replace $::chain_cut filter_corner_hz 1e3 loop_corner_hz 1e3] bias] \
        [expr {16e3 ** 2 * acos(-1) / 4 * 1e3}] 1e-3
} -result ok

test chain-loop-sense {a faster loop removes more of the bias path, and the after path not at all} -body {
    set slow [chain::noise_gain [dict replace $::chain_cut filter_corner_hz 1e3 loop_corner_hz 1e2] bias]
    set fast [chain::noise_gain [dict replace $::chain_cut filter_corner_hz 1e3 loop_corner_hz 1e4] bias]
    list [expr {$fast < $slow}] [chain_near [chain::noise_gain [dict replace $::chain_cut loop_corner_hz 1e4] after] \
        [chain::noise_gain $::chain_cut after] 1e-9]
} -result {1 ok}

test chain-filtered-path {an unknown filtered path is refused} -body {
    chain::filtered_enc $chain_cut after {1e-24} 1e5
} -returnCodes error -match glob -result {unknown filtered path 'after'*}

test chain-power-enc {an output noise of 100 uV over the peak of one electron} -body {
    chain_near [chain::power_enc $chain_cut 1e-8] \
        [expr {1e-4 / ([chain::peak_per_charge $chain_cut] * $equations::electron_c)}] 1e-12
} -result ok

test chain-shape-detector {the detector pulse through a fast channel agrees with the convolution} -body {
    set channel [chain::channel 10e3 1e-12 1e-12 1e-12]
    set second [chain_convolution $channel [chain::detector_pulse]]
    chain_near [chain::peak_per_charge $channel] [dict get $second peak] 0.02
} -result ok

test chain-shape-equal-poles {equal poles agree with the convolution} -body {
    set channel [chain::channel 16e3 10e-9 10e-9 6e-12]
    set second [chain_convolution $channel [chain::detector_pulse]]
    list [chain_near [chain::peak_per_charge $channel] [dict get $second peak] 0.02] \
        [chain_near [chain::noise_gain $channel series] [dict get $second series] 0.02]
} -result {ok ok}

# the time response carries the whole charge and returns to zero
test chain-response-area {the filtered output integrates to R_L times the charge} -body {
    set step 0.25e-9
    set sum 0.0
    for {set index 1} {$index < 1600} {incr index} {
        set sum [expr {$sum + [chain::filtered_response $chain_cut [expr {$index * $step}]]}]
    }
    chain_near [expr {$sum * $step}] [expr {16e3 * [chain_charge [chain::detector_pulse]]}] 1e-4
} -result ok

test chain-response-end {the filtered output is back at zero after the triangle} -body {
    set peak [chain::peak_per_charge $chain_fast]
    expr {abs([chain::filtered_response $chain_fast 80e-9]) < 1e-9 * $peak}
} -result 1

# scaling
set chain_base {input_a2_hz 1e-24 after_a2_hz 1e-24 series_v2_hz 1e-18}
set chain_enc [chain::enc $chain_cut $chain_base]

proc chain_ratios {channel densities} {
    set enc [chain::enc $channel $densities]
    lmap path {input after series total} {
        format %.4f [expr {[dict get $enc $path] / [dict get $::chain_enc $path]}]
    }
}

test chain-scale-up {four times each density doubles ENC} -body {
    chain_ratios $chain_cut [dict map {key value} $chain_base {expr {4 * $value}}]
} -result {2.0000 2.0000 2.0000 2.0000}

test chain-scale-down {a quarter of each density halves ENC} -body {
    chain_ratios $chain_cut [dict map {key value} $chain_base {expr {$value / 4}}]
} -result {0.5000 0.5000 0.5000 0.5000}

test chain-scale-capacitance {doubled input capacitance doubles only the series ENC} -body {
    lrange [chain_ratios [chain::channel 16e3 4e-9 18e-9 12e-12] $chain_base] 0 2
} -result {1.0000 1.0000 2.0000}

test chain-scale-load {doubled transresistance leaves ENC alone} -body {
    chain_ratios [chain::channel 32e3 4e-9 18e-9 6e-12] $chain_base
} -result {1.0000 1.0000 1.0000 1.0000}

test chain-scale-peak {doubled transresistance doubles the peak} -body {
    chain_near [chain::peak_per_charge [chain::channel 32e3 4e-9 18e-9 6e-12]] \
        [expr {2 * [chain::peak_per_charge $chain_cut]}] 1e-9
} -result ok

# refused input
test chain-zero-tau {an input pole of zero is refused} -body {
    chain::channel 16e3 0 18e-9 6e-12
} -returnCodes error -result {tau_in_s must be positive, got 0.0}

test chain-missing-density {densities without the series key are refused} -body {
    chain::enc $chain_cut {input_a2_hz 1e-24 after_a2_hz 1e-24}
} -returnCodes error -result {densities give no series_v2_hz}

test chain-unknown-density {an unknown density is refused} -body {
    chain::enc $chain_cut {input_a2_hz 1e-24 after_a2_hz 1e-24 series_v2_hz 1e-18 bias_a2_hz 1e-24}
} -returnCodes error -match glob -result {unknown density 'bias_a2_hz'*}

test chain-negative-density {a negative density is refused} -body {
    chain::output_rms $chain_cut input -1e-24
} -returnCodes error -result {density must not be negative, got -1e-24}

test chain-unknown-path {an unknown noise path is refused} -body {
    chain::noise_gain $chain_cut output
} -returnCodes error -match glob -result {unknown noise path 'output'*}

test chain-bare-channel {a channel not made by chain::channel is refused} -body {
    chain::noise_gain {load_ohm 16e3 tau_in_s 4e-9} input
} -returnCodes error -match glob -result {*has no tau_out_s*}

test chain-pulse-step {a pulse that starts with a step is refused} -body {
    chain::peak_per_charge $chain_cut {0 1e8 5e-9 1e8 10e-9 0}
} -returnCodes error -result {pulse must start at time 0 from zero current and end at zero current}

test chain-pulse-order {a pulse with times out of order is refused} -body {
    chain::peak_per_charge $chain_cut {0 0 5e-9 1e8 4e-9 0}
} -returnCodes error -result {pulse times must rise, got 4e-9 after 5e-9}

test chain-silent-densities {densities that are all zero are refused} -body {
    chain::enc $chain_cut {input_a2_hz 0 after_a2_hz 0 series_v2_hz 0}
} -returnCodes error -result {every density is zero, so there is no noise to refer to the input}

# configuration
test chain-configure-order {a pulse whose electron time is not shorter than the hole time is refused} -body {
    chain::configure {tshape 25e-9 te 20e-9 th 7e-9}
} -returnCodes error -result {te 20e-9 is not shorter than th 7e-9}

test chain-configure-missing {conditions without the shaping time are refused} -body {
    chain::configure {te 7e-9 th 20e-9}
} -returnCodes error -result {the test conditions give no tshape}

test chain-configure-none {a pulse asked for before any configuration is refused} -body {
    set saved [list $chain::electron_time_s $chain::hole_time_s]
    set chain::electron_time_s {}
    set result [catch {chain::detector_pulse} message]
    lassign $saved chain::electron_time_s chain::hole_time_s
    list $result $message
} -result {1 {the detector pulse is not configured; call chain::configure}}

test chain-configure-follows {a longer hole time moves the pulse's last break} -body {
    chain::configure {tshape 25e-9 te 7e-9 th 30e-9}
    set end [lindex [chain::detector_pulse] end-1]
    chain::configure {tshape 25e-9 te 7e-9 th 20e-9}
    list $end [lindex [chain::detector_pulse] end-1]
} -result {30e-9 20e-9}
