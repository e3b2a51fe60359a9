# The small-signal and noise equations of the FCICON core, after the paper
# "A low power, large dynamic range, CMOS amplifier and analog memory for
# capacitive sensors", section III, equations 1 to 9.
#
# Every argument and result is in SI units, and each name carries its unit.
# A quantity that must be positive and is not raises an error, so a sizing
# step never goes on with a silent zero.

namespace eval equations {
    variable boltzmann_j_per_k 1.380649e-23
    variable electron_c 1.602176634e-19

    # MIM capacitance of cap_mim_m3_1, area term only
    variable mim_f_per_um2 2e-15

    # keys of the terms of the parallel sum
    variable term_keys {
        source   {required {sid_a2_hz gm_s rs_ohm} optional {}}
        bias     {required {svg_v2_hz gm_s corner_hz} optional {rs_ohm}}
        feedback {required {sid_a2_hz} optional {}}
        resistor {required {resistance_ohm} optional {}}
    }
}

# argument checks
proc equations::number {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        error "$name '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

proc equations::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        error "$name must be positive, got $value"
    }
    return $value
}

proc equations::non_negative {name value} {
    set value [number $name $value]
    if {$value < 0} {
        error "$name must not be negative, got $value"
    }
    return $value
}

# Equation 1: source transconductance in strong inversion.
proc equations::gms_strong {slope mobility_m2_per_vs cox_f_per_m2 drain_current_a width_m length_m} {
    foreach name {slope mobility_m2_per_vs cox_f_per_m2 drain_current_a width_m length_m} {
        positive $name [set $name]
    }
    return [expr {$slope * sqrt(2.0 * $mobility_m2_per_vs * $cox_f_per_m2
        * $drain_current_a * $width_m / ($slope * $length_m))}]
}

# Equation 2: input resistance.
proc equations::input_resistance {gms_ni_s gms_pi_s} {
    positive gms_ni_s $gms_ni_s
    positive gms_pi_s $gms_pi_s
    return [expr {1.0 / ($gms_ni_s + $gms_pi_s)}]
}

# Equation 3: input capacitance. The extra term holds what the paper's pair
# did not have, such as the n-well of Mpi, which sits on the input node.
proc equations::input_capacitance {cgs_ni_f cgs_pi_f {extra_f 0}} {
    positive cgs_ni_f $cgs_ni_f
    positive cgs_pi_f $cgs_pi_f
    non_negative extra_f $extra_f
    return [expr {double($cgs_ni_f) + $cgs_pi_f + $extra_f}]
}

# Equation 4: output resistance.
proc equations::output_resistance {gds_p3_s gds_n3_s} {
    positive gds_p3_s $gds_p3_s
    positive gds_n3_s $gds_n3_s
    return [expr {1.0 / ($gds_p3_s + $gds_n3_s)}]
}

proc equations::parallel_resistance {first_ohm second_ohm} {
    positive first_ohm $first_ohm
    positive second_ohm $second_ohm
    return [expr {1.0 / (1.0 / $first_ohm + 1.0 / $second_ohm)}]
}

# Equation 5: voltage gain into a resistance.
proc equations::voltage_gain {gms_ni_s gm_n3_s gm_n2_s gms_pi_s gm_p3_s gm_p2_s resistance_ohm} {
    foreach name {gms_ni_s gm_n3_s gm_n2_s gms_pi_s gm_p3_s gm_p2_s resistance_ohm} {
        positive $name [set $name]
    }
    return [expr {($gms_ni_s * $gm_n3_s / $gm_n2_s
        + $gms_pi_s * $gm_p3_s / $gm_p2_s) * $resistance_ohm}]
}

# The same gain with R_L in parallel with Ro, as in the paper's section IV.
proc equations::loaded_gain {gms_ni_s gm_n3_s gm_n2_s gms_pi_s gm_p3_s gm_p2_s output_ohm load_ohm} {
    set resistance_ohm [parallel_resistance $output_ohm $load_ohm]
    return [voltage_gain $gms_ni_s $gm_n3_s $gm_n2_s $gms_pi_s $gm_p3_s $gm_p2_s $resistance_ohm]
}

# Equation 6: series voltage density in V^2/Hz.
proc equations::series_density {temperature_k gamma gms_ni_s gms_pi_s} {
    variable boltzmann_j_per_k
    positive temperature_k $temperature_k
    positive gamma $gamma
    positive gms_ni_s $gms_ni_s
    positive gms_pi_s $gms_pi_s
    return [expr {8.0 * $boltzmann_j_per_k * $temperature_k * $gamma
        / (3.0 * ($gms_ni_s + $gms_pi_s))}]
}

# Equation 6 from the tables' drain noise of the two input devices.
proc equations::series_density_tables {sid_ni_a2_hz sid_pi_a2_hz gms_ni_s gms_pi_s} {
    positive sid_ni_a2_hz $sid_ni_a2_hz
    positive sid_pi_a2_hz $sid_pi_a2_hz
    positive gms_ni_s $gms_ni_s
    positive gms_pi_s $gms_pi_s
    return [expr {($sid_ni_a2_hz + $sid_pi_a2_hz) / pow($gms_ni_s + $gms_pi_s, 2)}]
}

# Equation 7 as printed: 6kT/Gamma times the gm of Mn1 to Mn3 and Mp1 to
# Mp3, in A^2/Hz. The list holds those six values.
proc equations::parallel_density_paper {temperature_k gamma gm_list_s} {
    variable boltzmann_j_per_k
    positive temperature_k $temperature_k
    positive gamma $gamma
    if {[llength $gm_list_s] != 6} {
        error "equation 7 sums six devices, got [llength $gm_list_s] gm values"
    }
    set sum 0.0
    foreach gm $gm_list_s {
        set sum [expr {$sum + [positive gm_s $gm]}]
    }
    return [expr {6.0 * $boltzmann_j_per_k * $temperature_k / $gamma * $sum}]
}

# Drain current density of a degenerated source or mirror device. The
# resistor's own voltage density is an argument so that a noiseless resistor
# can be asked for; parallel_density passes 4kT Rs.
proc equations::degenerated_source {sid_a2_hz gm_s rs_ohm resistor_v2_hz} {
    non_negative sid_a2_hz $sid_a2_hz
    positive gm_s $gm_s
    non_negative rs_ohm $rs_ohm
    non_negative resistor_v2_hz $resistor_v2_hz
    return [expr {($sid_a2_hz + $gm_s * $gm_s * $resistor_v2_hz)
        / pow(1.0 + $gm_s * $rs_ohm, 2)}]
}

# Power transfer of a first-order RC filter.
proc equations::lowpass_power {frequency_hz corner_hz} {
    non_negative frequency_hz $frequency_hz
    positive corner_hz $corner_hz
    return [expr {1.0 / (1.0 + pow($frequency_hz / $corner_hz, 2))}]
}

# One term of the parallel sum, as a current density in A^2/Hz at the
# given frequency. A term is a dict with a kind and that kind's keys:
#
#   kind source    sid_a2_hz gm_s rs_ohm
#       a current source or mirror device, its drain noise from the tables
#       and its source degeneration (rs_ohm 0 for none)
#   kind bias      svg_v2_hz gm_s corner_hz ?rs_ohm?
#       the gate voltage noise of a bias network, copied by a device of
#       transconductance gm_s behind an RC filter with corner_hz
#   kind feedback  sid_a2_hz
#       the leakage feedback source at the input node
#   kind resistor  resistance_ohm
#       a resistor at the input node
#
# Any term may also carry a name, which is only passed along.
proc equations::term_density {temperature_k frequency_hz term} {
    variable boltzmann_j_per_k
    variable term_keys
    positive temperature_k $temperature_k
    non_negative frequency_hz $frequency_hz
    if {[catch {dict size $term}] || ![dict exists $term kind]} {
        error "parallel term '$term' has no kind"
    }
    set kind [dict get $term kind]
    if {![dict exists $term_keys $kind]} {
        error "parallel term of unknown kind '$kind'"
    }

    # keys of this kind
    set required [dict get $term_keys $kind required]
    set allowed [concat kind name $required [dict get $term_keys $kind optional]]
    foreach key [dict keys $term] {
        if {$key ni $allowed} {
            error "parallel term of kind $kind has an unknown key '$key'"
        }
    }
    foreach key $required {
        if {![dict exists $term $key]} {
            error "parallel term of kind $kind has no $key"
        }
    }

    set kt [expr {$boltzmann_j_per_k * $temperature_k}]
    switch -- $kind {
        source {
            set rs_ohm [non_negative rs_ohm [dict get $term rs_ohm]]
            return [degenerated_source [dict get $term sid_a2_hz] \
                [dict get $term gm_s] $rs_ohm [expr {4.0 * $kt * $rs_ohm}]]
        }
        bias {
            set svg_v2_hz [non_negative svg_v2_hz [dict get $term svg_v2_hz]]
            set gm_s [positive gm_s [dict get $term gm_s]]
            set rs_ohm 0.0
            if {[dict exists $term rs_ohm]} {
                set rs_ohm [non_negative rs_ohm [dict get $term rs_ohm]]
            }
            set filter [lowpass_power $frequency_hz [dict get $term corner_hz]]
            return [expr {$svg_v2_hz * $gm_s * $gm_s * $filter
                / pow(1.0 + $gm_s * $rs_ohm, 2)}]
        }
        feedback {
            return [non_negative sid_a2_hz [dict get $term sid_a2_hz]]
        }
        resistor {
            return [expr {4.0 * $kt / [positive resistance_ohm [dict get $term resistance_ohm]]}]
        }
    }
}

# Equation 7 as a sum of terms, in A^2/Hz.
proc equations::parallel_density {temperature_k frequency_hz terms} {
    if {![llength $terms]} {
        error "the parallel sum has no terms"
    }
    set sum 0.0
    foreach term $terms {
        set sum [expr {$sum + [term_density $temperature_k $frequency_hz $term]}]
    }
    return $sum
}

# Equation 8: series ENC squared in C^2.
proc equations::enc_series_c2 {series_v2_hz capacitance_f measure_time_s} {
    positive series_v2_hz $series_v2_hz
    positive capacitance_f $capacitance_f
    positive measure_time_s $measure_time_s
    return [expr {$series_v2_hz * $capacitance_f * $capacitance_f / $measure_time_s}]
}

# Equation 9: parallel ENC squared in C^2.
proc equations::enc_parallel_c2 {parallel_a2_hz measure_time_s} {
    positive parallel_a2_hz $parallel_a2_hz
    positive measure_time_s $measure_time_s
    return [expr {$parallel_a2_hz * $measure_time_s / 3.0}]
}

# MIM capacitor of a width and length in um
proc equations::mim_capacitance {width_um length_um} {
    variable mim_f_per_um2
    return [expr {[positive width_um $width_um] * [positive length_um $length_um] * $mim_f_per_um2}]
}

# Crossover in Hz of the leakage loop. A current at the input node reaches
# outb as 1/ratio of it across the sense resistance, the transconductor
# integrates outb on C, and the sink's gm returns the current. The loop gain
# is gm_ota R g_sink / (ratio s C).
proc equations::loop_crossover {transconductance_s sink_gm_s sense_ohm ratio capacitance_f} {
    foreach name {transconductance_s sink_gm_s sense_ohm ratio capacitance_f} {
        positive $name [set $name]
    }
    return [expr {$transconductance_s * $sense_ohm * $sink_gm_s / ($ratio * $capacitance_f * 2.0 * acos(-1))}]
}

# Output noise power in V^2 of the leakage loop's integrator, whose
# transconductor runs in weak inversion. Below the loop's crossover the loop
# copies the transconductor's input noise to outb, and branch a carries it to
# out with the gain ratio R_L / Rbs, ratio being branch a's units over branch
# b's. Above the crossover it falls with one pole. Four devices of shot noise
# 2qI over gm = I/(n UT) give the input density, and the crossover grows with
# gm, so the transconductor's current drops out of the product. The shaping
# is taken as flat, because the crossover lies four decades below 1/tshape,
# and the devices' flicker noise is left out.
proc equations::integrator_noise_v2 {temperature_k slope_factor sink_gm_s ratio load_ohm sense_ohm capacitance_f} {
    variable boltzmann_j_per_k
    positive temperature_k $temperature_k
    positive slope_factor $slope_factor
    positive sink_gm_s $sink_gm_s
    positive ratio $ratio
    positive load_ohm $load_ohm
    positive sense_ohm $sense_ohm
    positive capacitance_f $capacitance_f
    set thermal_j [expr {$boltzmann_j_per_k * $temperature_k}]
    return [expr {2.0 * $slope_factor * $thermal_j * $sink_gm_s * $ratio * $load_ohm * $load_ohm
        / ($sense_ohm * $capacitance_f)}]
}

# charge in electrons
proc equations::electrons {charge_c} {
    variable electron_c
    return [expr {[number charge_c $charge_c] / $electron_c}]
}

proc equations::rms_electrons {charge_c2} {
    variable electron_c
    return [expr {sqrt([non_negative charge_c2 $charge_c2]) / $electron_c}]
}

# Storage time of a ring of cells written at one cell a clock.
proc equations::storage_time {cells frequency_hz} {
    if {![string is integer -strict $cells] || $cells <= 0} {
        error "cells must be a positive whole number, got '$cells'"
    }
    positive frequency_hz $frequency_hz
    return [expr {double($cells) / $frequency_hz}]
}

proc equations::time_constant {resistance_ohm capacitance_f} {
    positive resistance_ohm $resistance_ohm
    positive capacitance_f $capacitance_f
    return [expr {double($resistance_ohm) * $capacitance_f}]
}
