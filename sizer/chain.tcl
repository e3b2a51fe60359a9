# ENC predictions through the chain of the bench ("arlfrontsizer
# architecture", section "The sizing tool", and "Design review of the plan",
# R3). Equations 8 and 9 of the paper hold for a channel much faster than the
# 25 ns triangle. Ours has an input pole near 4 ns and an output pole near
# 18 ns, so we pass the signal and the noise through the same poles and the
# same triangle as the bench does.
#
# The detector current and the noise at the input node see the input pole
# tau_in = Ri (cdet + Ci). The current-source noise at nodes A and B enters
# behind it and sees only the output pole. The series voltage noise drives
# e_n s (cdet + Ci) into the input node. Everything then meets R_L, the output
# pole R_L C_out and the triangle. The channel inverts, and we work with
# magnitudes throughout.

source [file join [file dirname [info script]] equations.tcl]

namespace eval chain {
    # the specification's weighting and detector pulse, set by chain::configure
    variable shaping_s {}
    variable electron_time_s {}
    variable hole_time_s {}
    variable pulse_rise_s 0.2e-9

    # noise paths and their densities' keys
    variable paths {input input_a2_hz after after_a2_hz series series_v2_hz}

    # Paths behind a gate filter: current at nodes A and B from a bias
    # line, and series voltage from a gate of the input pair. A channel
    # that gives the leakage loop's crossover as loop_corner_hz has the
    # bias path's current removed below it, as the loop corrects it there.
    variable filtered_paths {bias gate}

    # eight-point Gauss-Legendre rule on [-1, 1]
    variable gauss_nodes {
        -0.9602898564975363 -0.7966664774136267 -0.5255324099163290
        -0.1834346424956498 0.1834346424956498 0.5255324099163290
        0.7966664774136267 0.9602898564975363
    }
    variable gauss_weights {
        0.1012285362903763 0.2223810344533745 0.3137066458778873
        0.3626837833783620 0.3626837833783620 0.3137066458778873
        0.2223810344533745 0.1012285362903763
    }

    # largest disagreement between the coarse and the fine noise integral
    variable integral_tolerance 1e-4

    # peaks already found
    variable peaks [dict create]
}

# Weighting and detector pulse from the test conditions tshape, te and th
proc chain::configure {conditions} {
    variable shaping_s
    variable electron_time_s
    variable hole_time_s
    foreach key {tshape te th} {
        if {![dict exists $conditions $key]} {
            error "the test conditions give no $key"
        }
        equations::positive $key [dict get $conditions $key]
    }
    if {[dict get $conditions te] >= [dict get $conditions th]} {
        error "te [dict get $conditions te] is not shorter than th [dict get $conditions th]"
    }
    set shaping_s [dict get $conditions tshape]
    set electron_time_s [dict get $conditions te]
    set hole_time_s [dict get $conditions th]
}

# A channel from its transresistance, its two poles and the capacitance at
# the input node (cdet + Ci).
proc chain::channel {load_ohm tau_in_s tau_out_s capacitance_f {shaping_s {}}} {
    if {$shaping_s eq ""} {
        set shaping_s [set [namespace current]::shaping_s]
    }
    if {$shaping_s eq ""} {
        error "the weighting is not configured; call chain::configure"
    }
    set result [dict create]
    foreach name {load_ohm tau_in_s tau_out_s capacitance_f shaping_s} {
        dict set result $name [equations::positive $name [set $name]]
    }
    return $result
}

proc chain::field {channel key} {
    if {[catch {dict get $channel $key} value]} {
        error "channel '$channel' has no $key; make it with chain::channel"
    }
    return $value
}

# The detector current per coulomb as breakpoints {time_s current_a ...}.
# The 0.2 ns rise takes about 2 % of the charge off the nominal pulse. A
# bench that draws the pulse as the plan describes it loses the same, so we
# keep the rise and divide by the nominal charge.
proc chain::detector_pulse {} {
    variable electron_time_s
    variable hole_time_s
    variable pulse_rise_s
    if {$electron_time_s eq "" || $hole_time_s eq ""} {
        error "the detector pulse is not configured; call chain::configure"
    }
    set te $electron_time_s
    set th $hole_time_s
    return [list 0.0 0.0 \
        $pulse_rise_s [expr {1.0 / $te + 1.0 / $th}] \
        $te [expr {(1.0 - $te / $th) / $th}] \
        $th 0.0]
}

# Slope changes {time_s change_a_per_s ...} of a piecewise-linear pulse.
proc chain::slope_changes {pulse} {
    if {[llength $pulse] < 6 || [llength $pulse] % 2} {
        error "pulse '$pulse' is no list of at least three time and current pairs"
    }
    foreach {time current} $pulse {
        equations::number time_s $time
        equations::non_negative current_a $current
    }
    if {[lindex $pulse 0] != 0 || [lindex $pulse 1] != 0 || [lindex $pulse end] != 0} {
        error "pulse must start at time 0 from zero current and end at zero current"
    }
    set result {}
    set previous 0.0
    set charge 0.0
    foreach {time current} [lrange $pulse 0 end-2] {next_time next_current} [lrange $pulse 2 end] {
        if {$next_time <= $time} {
            error "pulse times must rise, got $next_time after $time"
        }
        set slope [expr {($next_current - $current) / ($next_time - $time)}]
        lappend result $time [expr {$slope - $previous}]
        set previous $slope
        set charge [expr {$charge + 0.5 * ($current + $next_current) * ($next_time - $time)}]
    }
    lappend result [lindex $pulse end-1] [expr {-$previous}]
    if {$charge <= 0} {
        error "pulse carries no charge"
    }
    return $result
}

# Constants of the two poles for output_sum, worked out once per channel
# rather than at every time and every slope change. Near-equal poles are
# merged into one, with tau^3 and tau^2 as its two scales. Distinct poles
# keep tau^4 each.
proc chain::poles {tau_a tau_b} {
    set sum1 [expr {$tau_a + $tau_b}]
    set sum2 [expr {$tau_a * $tau_a + $tau_a * $tau_b + $tau_b * $tau_b}]
    set sum3 [expr {$sum1 * ($tau_a * $tau_a + $tau_b * $tau_b)}]
    if {abs($tau_a - $tau_b) < 1e-4 * max($tau_a, $tau_b)} {
        set tau [expr {0.5 * $sum1}]
        return [list $sum1 $sum2 $sum3 1 $tau $tau [expr {$tau ** 3}] [expr {$tau ** 2}] 0.0]
    }
    return [list $sum1 $sum2 $sum3 0 $tau_a $tau_b [expr {$tau_a ** 4}] [expr {$tau_b ** 4}] [expr {$tau_a - $tau_b}]]
}

# The slope changes at each of the triangle's three delays, as {shift start
# weighted_change ...}, in the order output_sum adds them.
proc chain::delayed {changes shaping} {
    set result {}
    foreach {delay_index weight} {0 1.0 1 -2.0 2 1.0} {
        set shift [expr {$delay_index * $shaping}]
        foreach {start change} $changes {
            lappend result $shift $start [expr {$weight * $change}]
        }
    }
    return $result
}

# The second difference over the shaping time of the slope changes' response
# to t^3/6, the inverse transform of 1 / (s^4 (1 + s a) (1 + s b)). That
# response is a cubic less the poles' delay terms, plus the divided
# difference of tau^4 exp(-t/tau) between the poles. Near-equal poles take
# the derivative instead, where the difference would cancel. Before its
# start a change adds nothing.
proc chain::output_sum {poles delayed time_s} {
    lassign $poles sum1 sum2 sum3 near tau_a tau_b scale_a scale_b difference
    set sum 0.0
    if {$near} {
        foreach {shift start change} $delayed {
            set t [expr {$time_s - $start - $shift}]
            if {$t > 0} {
                set sum [expr {$sum + $change * (($t * $t * $t / 6.0 - $sum1 * $t * $t / 2.0 + $sum2 * $t - $sum3)
                    + (4.0 * $scale_a + $t * $scale_b) * exp(-$t / $tau_a))}]
            }
        }
    } else {
        foreach {shift start change} $delayed {
            set t [expr {$time_s - $start - $shift}]
            if {$t > 0} {
                set sum [expr {$sum + $change * (($t * $t * $t / 6.0 - $sum1 * $t * $t / 2.0 + $sum2 * $t - $sum3)
                    + ($scale_a * exp(-$t / $tau_a) - $scale_b * exp(-$t / $tau_b)) / $difference)}]
            }
        }
    }
    return $sum
}

# Output volts at one time for a pulse given per coulomb. The triangle is
# (1 - exp(-sT))^2 / (sT)^2, so the output is a second difference of the
# pulse's twice-integrated response over the shaping time.
proc chain::response_at {channel changes time_s} {
    set load [field $channel load_ohm]
    set shaping [field $channel shaping_s]
    set poles [poles [field $channel tau_in_s] [field $channel tau_out_s]]
    return [expr {$load * [output_sum $poles [delayed $changes $shaping] $time_s] / ($shaping * $shaping)}]
}

proc chain::filtered_response {channel time_s {pulse {}}} {
    if {$pulse eq ""} {
        set pulse [detector_pulse]
    }
    return [response_at $channel [slope_changes $pulse] [equations::number time_s $time_s]]
}

# Peak of the filtered output per coulomb, in V/C.
proc chain::peak_per_charge {channel {pulse {}}} {
    variable peaks
    if {$pulse eq ""} {
        set pulse [detector_pulse]
    }

    # one search for each channel and pulse in a run
    set key [list [dict get $channel load_ohm] [field $channel tau_in_s] [field $channel tau_out_s] \
        [field $channel shaping_s] $pulse]
    if {[dict exists $peaks $key]} {
        return [dict get $peaks $key]
    }
    set peak [search_peak $channel $pulse]
    dict set peaks $key $peak
    return $peak
}

proc chain::search_peak {channel pulse} {
    set changes [slope_changes $pulse]
    set load [field $channel load_ohm]
    set tau_in [field $channel tau_in_s]
    set tau_out [field $channel tau_out_s]
    set shaping [field $channel shaping_s]
    set poles [poles $tau_in $tau_out]
    set delayed [delayed $changes $shaping]
    set square [expr {$shaping * $shaping}]

    # coarse grid
    set horizon [expr {[lindex $pulse end-1] + 2.0 * $shaping + 6.0 * ($tau_in + $tau_out)}]
    set count 1000
    set step [expr {$horizon / $count}]
    set best -1
    set best_value -Inf
    for {set index 0} {$index <= $count} {incr index} {
        set value [expr {$load * [output_sum $poles $delayed [expr {$index * $step}]] / $square}]
        if {$value > $best_value} {
            set best $index
            set best_value $value
        }
    }
    if {$best == $count} {
        error "the filtered output still rises at [expr {$horizon * 1e9}] ns"
    }

    # golden section around the best point
    set low [expr {max(0, $best - 1) * $step}]
    set high [expr {($best + 1) * $step}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_value [expr {$load * [output_sum $poles $delayed $left] / $square}]
    set right_value [expr {$load * [output_sum $poles $delayed $right] / $square}]
    for {set round 0} {$round < 60} {incr round} {
        if {$left_value > $right_value} {
            set high $right
            set right $left
            set right_value $left_value
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_value [expr {$load * [output_sum $poles $delayed $left] / $square}]
        } else {
            set low $left
            set left $right
            set left_value $right_value
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_value [expr {$load * [output_sum $poles $delayed $right] / $square}]
        }
    }
    return [expr {max($best_value, $left_value, $right_value)}]
}

# |H(f)|^2 of one path; averaged replaces sin^4 of the triangle by its
# mean of 3/8, which the tail above many lobes may use.
proc chain::power_gain {channel path frequency_hz {averaged 0}} {
    set load [dict get $channel load_ohm]
    set shaping [dict get $channel shaping_s]
    set x [expr {acos(-1) * $frequency_hz * $shaping}]
    if {$averaged} {
        set triangle [expr {0.375 / $x ** 4}]
    } elseif {$x < 1e-4} {
        set triangle [expr {1.0 - 2.0 * $x * $x / 3.0}]
    } else {
        set triangle [expr {(sin($x) / $x) ** 4}]
    }
    set omega [expr {2.0 * acos(-1) * $frequency_hz}]
    set output_pole [expr {1.0 / (1.0 + ($omega * [dict get $channel tau_out_s]) ** 2)}]
    set input_pole [expr {1.0 / (1.0 + ($omega * [dict get $channel tau_in_s]) ** 2)}]
    set gain [expr {$load * $load * $triangle * $output_pole}]
    switch -- $path {
        input { return [expr {$gain * $input_pole}] }
        after { return $gain }
        bias {
            set corner [field $channel filter_corner_hz]
            set gain [expr {$gain / (1.0 + ($frequency_hz / $corner) ** 2)}]
            if {[dict exists $channel loop_corner_hz]} {
                set loop [dict get $channel loop_corner_hz]
                set gain [expr {$gain * $frequency_hz ** 2 / ($frequency_hz ** 2 + $loop ** 2)}]
            }
            return $gain
        }
        series {
            set admittance [expr {$omega * [dict get $channel capacitance_f]}]
            return [expr {$gain * $input_pole * $admittance * $admittance}]
        }
        gate {
            set corner [field $channel filter_corner_hz]
            set admittance [expr {$omega * [dict get $channel capacitance_f]}]
            return [expr {$gain * $input_pole * $admittance * $admittance
                / (1.0 + ($frequency_hz / $corner) ** 2)}]
        }
    }
    error "unknown noise path '$path'"
}

# Gauss-Legendre over [low, high] in frequency, or in log frequency.
proc chain::panel {channel path low high logarithmic averaged} {
    variable gauss_nodes
    variable gauss_weights
    set sum 0.0
    if {$logarithmic} {
        set middle [expr {0.5 * (log($high) + log($low))}]
        set half [expr {0.5 * (log($high) - log($low))}]
        foreach node $gauss_nodes weight $gauss_weights {
            set frequency [expr {exp($middle + $half * $node)}]
            set sum [expr {$sum + $weight * $frequency
                * [power_gain $channel $path $frequency $averaged]}]
        }
    } else {
        set middle [expr {0.5 * ($high + $low)}]
        set half [expr {0.5 * ($high - $low)}]
        foreach node $gauss_nodes weight $gauss_weights {
            set sum [expr {$sum + $weight
                * [power_gain $channel $path [expr {$middle + $half * $node}] $averaged]}]
        }
    }
    return [expr {$half * $sum}]
}

# Log-spaced panels between two frequencies.
proc chain::log_panels {channel path low high per_decade averaged} {
    set count [expr {max(1, int(ceil($per_decade * log10($high / $low))))}]
    set ratio [expr {pow($high / $low, 1.0 / $count)}]
    set sum 0.0
    set start $low
    for {set index 0} {$index < $count} {incr index} {
        set stop [expr {$index == $count - 1 ? $high : $start * $ratio}]
        set sum [expr {$sum + [panel $channel $path $start $stop 1 $averaged]}]
        set start $stop
    }
    return $sum
}

# Local exponent p of |H|^2 ~ f^p.
proc chain::exponent {channel path frequency_hz averaged} {
    set near [expr {$frequency_hz * 1.001}]
    return [expr {log([power_gain $channel $path $near $averaged]
        / [power_gain $channel $path $frequency_hz $averaged]) / log(1.001)}]
}

# The integral of |H(f)|^2 from 0 to infinity at one resolution. Below the
# first zero of the triangle the panels are log-spaced, then each lobe of
# sin^4 gets its own panel, and above the last lobe sin^4 is replaced by its
# mean and the panels are log-spaced again. The two ends are power laws.
proc chain::integral {channel path per_decade lobes} {
    variable filtered_paths
    set shaping [dict get $channel shaping_s]
    set first_zero [expr {1.0 / $shaping}]
    set corners [list $first_zero \
        [expr {1.0 / (2.0 * acos(-1) * [dict get $channel tau_in_s])}] \
        [expr {1.0 / (2.0 * acos(-1) * [dict get $channel tau_out_s])}]]
    if {$path in $filtered_paths} {
        lappend corners [field $channel filter_corner_hz]
    }
    if {$path eq "bias" && [dict exists $channel loop_corner_hz]} {
        lappend corners [dict get $channel loop_corner_hz]
    }
    set bottom [expr {1e-3 * [tcl::mathfunc::min {*}$corners]}]
    set last_lobe [expr {$lobes * $first_zero}]
    set top [expr {1e4 * [tcl::mathfunc::max $last_lobe {*}[lrange $corners 1 end]]}]

    # below the bottom
    set slope [exponent $channel $path $bottom 0]
    if {$slope <= -1} {
        error "noise path $path does not converge at low frequency"
    }
    set sum [expr {[power_gain $channel $path $bottom] * $bottom / ($slope + 1.0)}]

    # up to the first zero
    set sum [expr {$sum + [log_panels $channel $path $bottom $first_zero $per_decade 0]}]

    # lobes
    for {set lobe 1} {$lobe < $lobes} {incr lobe} {
        set sum [expr {$sum + [panel $channel $path [expr {$lobe * $first_zero}] \
            [expr {($lobe + 1) * $first_zero}] 0 0]}]
    }

    # averaged tail
    set sum [expr {$sum + [log_panels $channel $path $last_lobe $top $per_decade 1]}]
    set slope [exponent $channel $path $top 1]
    if {$slope >= -1} {
        error "noise path $path does not converge at high frequency"
    }
    return [expr {$sum + [power_gain $channel $path $top 1] * $top / (-1.0 - $slope)}]
}

# Output variance per unit white density of one path: Ohm^2 Hz for the
# current paths input and after, Hz for the series path. The integral is
# done twice at different resolutions, and a disagreement is an error.
proc chain::noise_gain {channel path} {
    variable paths
    variable filtered_paths
    variable integral_tolerance
    if {![dict exists $paths $path] && $path ni $filtered_paths} {
        error "unknown noise path '$path' (known: [dict keys $paths] $filtered_paths)"
    }
    foreach key {load_ohm tau_in_s tau_out_s capacitance_f shaping_s} {
        field $channel $key
    }
    set coarse [integral $channel $path 6 32]
    set fine [integral $channel $path 12 64]
    if {abs($fine - $coarse) > $integral_tolerance * $fine} {
        error "noise integral of path $path does not settle: $coarse against $fine"
    }
    return $fine
}

# Filtered rms output in V for a white density of one path.
proc chain::output_rms {channel path density} {
    equations::non_negative density $density
    return [expr {sqrt($density * [noise_gain $channel $path])}]
}

# ENC in electrons for a dict of white densities with the keys input_a2_hz
# (at the input node), after_a2_hz (at nodes A and B) and series_v2_hz.
# Returns each path's ENC and their quadrature sum as total.
proc chain::enc {channel densities {pulse {}}} {
    variable paths
    if {[catch {dict size $densities}]} {
        error "densities '$densities' are no dict"
    }
    foreach key [dict keys $densities] {
        if {$key ni [dict values $paths]} {
            error "unknown density '$key' (known: [dict values $paths])"
        }
    }
    set sources 0
    foreach key [dict values $paths] {
        if {![dict exists $densities $key]} {
            error "densities give no $key"
        }
        if {[equations::non_negative $key [dict get $densities $key]] > 0} {
            incr sources
        }
    }
    if {!$sources} {
        error "every density is zero, so there is no noise to refer to the input"
    }

    # each path over the peak of one electron
    set peak_per_electron [expr {[peak_per_charge $channel $pulse] * $equations::electron_c}]
    set result [dict create]
    set total 0.0
    foreach {path key} $paths {
        # a path without noise needs no integral
        if {[dict get $densities $key] == 0} {
            dict set result $path 0.0
            continue
        }
        set electrons [expr {[output_rms $channel $path [dict get $densities $key]]
            / $peak_per_electron}]
        dict set result $path $electrons
        set total [expr {$total + $electrons * $electrons}]
    }
    dict set result total [expr {sqrt($total)}]
    return $result
}

# ENC in electrons of noise behind a gate filter of corner_hz, on the path
# bias (current densities at node A or B) or gate (voltage densities on a
# gate of the input pair, referred to the input node), one result for each
# density given.
proc chain::filtered_enc {channel path densities corner_hz {pulse {}}} {
    variable filtered_paths
    if {$path ni $filtered_paths} {
        error "unknown filtered path '$path' (known: $filtered_paths)"
    }
    dict set channel filter_corner_hz [equations::positive corner_hz $corner_hz]
    set peak_per_electron [expr {[peak_per_charge $channel $pulse] * $equations::electron_c}]
    set gain [noise_gain $channel $path]
    set result {}
    foreach density $densities {
        equations::non_negative density $density
        lappend result [expr {sqrt($density * $gain) / $peak_per_electron}]
    }
    return $result
}

# ENC in electrons of an output noise power in V^2 behind the triangle
proc chain::power_enc {channel power_v2 {pulse {}}} {
    equations::non_negative power_v2 $power_v2
    return [expr {sqrt($power_v2) / ([peak_per_charge $channel $pulse] * $equations::electron_c)}]
}
