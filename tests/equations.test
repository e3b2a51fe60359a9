source [file join $root sizer equations.tcl]

# "ok", or the value against what was expected
proc equations_near {value expected tolerance} {
    if {abs($value / $expected - 1.0) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within [expr {100 * $tolerance}] %"
}

set equations_kt [expr {$equations::boltzmann_j_per_k * 300.0}]

# the paper's numbers
test equations-time-constant {124 Ohm with 13 pF gives 1.6 ns} -body {
    equations_near [equations::time_constant 124 13e-12] 1.6e-9 0.01
} -result ok

test equations-time-constant-double {doubled Ri doubles the time constant} -body {
    equations_near [expr {[equations::time_constant 248 13e-12]
        / [equations::time_constant 124 13e-12]}] 2 0.01
} -result ok

test equations-storage {128 cells at 40 MHz hold a sample for 3.2 us} -body {
    equations_near [equations::storage_time 128 40e6] 3.2e-6 0.01
} -result ok

test equations-storage-cells {doubled cells double the storage time} -body {
    equations_near [expr {[equations::storage_time 256 40e6]
        / [equations::storage_time 128 40e6]}] 2 0.01
} -result ok

test equations-storage-frequency {doubled frequency halves the storage time} -body {
    equations_near [expr {[equations::storage_time 128 80e6]
        / [equations::storage_time 128 40e6]}] 0.5 0.01
} -result ok

# equation 8 at 1.04 nV/sqrt(Hz), 1 pF and 25 ns
proc equations_enc {density_v2_hz capacitance_f time_s} {
    equations::rms_electrons [equations::enc_series_c2 $density_v2_hz $capacitance_f $time_s]
}
set equations_density [expr {1.04e-9 ** 2}]

test equations-enc-series {equation 8 gives 41 e per pF} -body {
    equations_near [equations_enc $equations_density 1e-12 25e-9] 41 0.01
} -result ok

test equations-enc-capacitance {doubled capacitance doubles ENC} -body {
    equations_near [expr {[equations_enc $equations_density 2e-12 25e-9]
        / [equations_enc $equations_density 1e-12 25e-9]}] 2 0.01
} -result ok

test equations-enc-density {doubled density raises ENC by sqrt(2)} -body {
    equations_near [expr {[equations_enc [expr {2 * $equations_density}] 1e-12 25e-9]
        / [equations_enc $equations_density 1e-12 25e-9]}] [expr {sqrt(2)}] 0.01
} -result ok

test equations-enc-time {doubled t_m lowers ENC by sqrt(2)} -body {
    equations_near [expr {[equations_enc $equations_density 1e-12 50e-9]
        / [equations_enc $equations_density 1e-12 25e-9]}] [expr {sqrt(0.5)}] 0.01
} -result ok

test equations-enc-parallel {equation 9 against its formula} -body {
    equations_near [equations::enc_parallel_c2 1e-24 25e-9] [expr {1e-24 * 25e-9 / 3}] 1e-12
} -result ok

test equations-electrons {one electron's charge is one electron} -body {
    list [format %.12g [equations::electrons 1.602176634e-19]] \
        [format %.12g [equations::rms_electrons [expr {(2 * 1.602176634e-19) ** 2}]]]
} -result {1 2}

# equations 1 to 5
test equations-gms {equation 1 against the square-law hand value} -body {
    set value [equations::gms_strong 1.3 0.04 5e-3 200e-6 1e-3 1e-6]
    equations_near $value [expr {sqrt(1.3 * 2 * 0.04 * 5e-3 * 200e-6 * 1e-3 / 1e-6)}] 1e-12
} -result ok

test equations-gms-current {four times the current doubles gms} -body {
    equations_near [expr {[equations::gms_strong 1.3 0.04 5e-3 800e-6 1e-3 1e-6]
        / [equations::gms_strong 1.3 0.04 5e-3 200e-6 1e-3 1e-6]}] 2 1e-12
} -result ok

test equations-input-resistance {4.03 mS on each side gives the paper's 124 Ohm} -body {
    equations_near [equations::input_resistance 4.03e-3 4.03e-3] 124 0.01
} -result ok

test equations-input-capacitance {the n-well adds to Cgs of the pair} -body {
    list [format %.6g [equations::input_capacitance 1e-12 2e-12]] \
        [format %.6g [equations::input_capacitance 1e-12 2e-12 0.5e-12]]
} -result {3e-12 3.5e-12}

test equations-output-resistance {equation 4 on two conductances} -body {
    format %.6g [equations::output_resistance 1e-7 1.5e-7]
} -result 4e+06

test equations-gain {unit mirrors give gms_ni + gms_pi times Ro} -body {
    format %.6g [equations::voltage_gain 1e-3 2e-4 2e-4 3e-3 5e-4 5e-4 1e6]
} -result 4000

test equations-gain-mirrors {a 1:2 mirror on the native side doubles its share} -body {
    format %.6g [equations::voltage_gain 1e-3 4e-4 2e-4 3e-3 5e-4 5e-4 1e6]
} -result 5000

test equations-gain-loaded {R_L in parallel with Ro} -body {
    format %.6g [equations::loaded_gain 1e-3 2e-4 2e-4 3e-3 5e-4 5e-4 3e6 1.5e6]
} -result 4000

# equation 6
test equations-series-density {equation 6 against its formula} -body {
    equations_near [equations::series_density 300 1.5 1e-3 2e-3] \
        [expr {8 * $equations_kt * 1.5 / (3 * 3e-3)}] 1e-12
} -result ok

test equations-series-tables {table densities of 8kT Gamma gms/3 give equation 6} -body {
    set sid_ni [expr {8 * $equations_kt * 1.5 * 1e-3 / 3}]
    set sid_pi [expr {8 * $equations_kt * 1.5 * 2e-3 / 3}]
    equations_near [equations::series_density_tables $sid_ni $sid_pi 1e-3 2e-3] \
        [equations::series_density 300 1.5 1e-3 2e-3] 1e-12
} -result ok

# equation 7
test equations-parallel-paper {equation 7 on six equal devices} -body {
    equations_near [equations::parallel_density_paper 300 1.5 [lrepeat 6 1e-4]] \
        [expr {6 * $equations_kt / 1.5 * 6e-4}] 1e-12
} -result ok

test equations-parallel-paper-count {equation 7 with five devices is refused} -body {
    equations::parallel_density_paper 300 1.5 [lrepeat 5 1e-4]
} -returnCodes error -result {equation 7 sums six devices, got 5 gm values}

test equations-degeneration-none {a source without degeneration gives its S_id} -body {
    equations_near [equations::degenerated_source 4e-24 1e-4 0 0] 4e-24 1e-12
} -result ok

test equations-degeneration-quarter {gm Rs of 1 with a noiseless resistor gives S_id/4} -body {
    equations_near [equations::degenerated_source 4e-24 1e-4 1e4 0] 1e-24 1e-12
} -result ok

test equations-degeneration-noisy {the sum's source term adds 4kT Rs through gm} -body {
    set term {kind source sid_a2_hz 4e-24 gm_s 1e-4 rs_ohm 1e4}
    equations_near [equations::parallel_density 300 1e6 [list $term]] \
        [expr {(4e-24 + 1e-8 * 4 * $equations_kt * 1e4) / 4}] 1e-12
} -result ok

test equations-filter {the bias filter passes half the power at its corner} -body {
    set term {kind bias svg_v2_hz 1e-16 gm_s 1e-4 corner_hz 1e5}
    list [equations_near [equations::parallel_density 300 0 [list $term]] 1e-24 1e-12] \
        [equations_near [equations::parallel_density 300 1e5 [list $term]] 0.5e-24 1e-12] \
        [equations_near [equations::parallel_density 300 1e6 [list $term]] [expr {1e-24 / 101}] 1e-12]
} -result {ok ok ok}

test equations-filter-degenerated {a degenerated copying device lowers the bias noise} -body {
    set term {kind bias svg_v2_hz 1e-16 gm_s 1e-4 corner_hz 1e5 rs_ohm 1e4}
    equations_near [equations::parallel_density 300 0 [list $term]] 0.25e-24 1e-12
} -result ok

test equations-parallel-sum {the sum adds every kind of term} -body {
    set terms {
        {kind source sid_a2_hz 4e-24 gm_s 1e-4 rs_ohm 0 name Mp1}
        {kind bias svg_v2_hz 1e-16 gm_s 1e-4 corner_hz 1e5}
        {kind feedback sid_a2_hz 2e-24}
        {kind resistor resistance_ohm 1e6}
    }
    equations_near [equations::parallel_density 300 1e5 $terms] \
        [expr {4e-24 + 0.5e-24 + 2e-24 + 4 * $equations_kt / 1e6}] 1e-12
} -result ok

# refused input
test equations-term-kind {a term of unknown kind is refused} -body {
    equations::parallel_density 300 1e6 {{kind diode sid_a2_hz 1e-24}}
} -returnCodes error -result {parallel term of unknown kind 'diode'}

test equations-term-missing {a source term without its gm is refused} -body {
    equations::parallel_density 300 1e6 {{kind source sid_a2_hz 1e-24 rs_ohm 0}}
} -returnCodes error -result {parallel term of kind source has no gm_s}

test equations-term-key {a misspelt key is refused} -body {
    equations::parallel_density 300 1e6 {{kind resistor resistance 1e6}}
} -returnCodes error -result {parallel term of kind resistor has an unknown key 'resistance'}

test equations-term-empty {an empty sum is refused} -body {
    equations::parallel_density 300 1e6 {}
} -returnCodes error -result {the parallel sum has no terms}

test equations-term-resistor {a resistor of zero Ohm is refused} -body {
    equations::parallel_density 300 1e6 {{kind resistor resistance_ohm 0}}
} -returnCodes error -result {resistance_ohm must be positive, got 0.0}

# the leakage loop's integrator at 300 K, n = 1.4, a 50 uS sink, branch a
# four times branch b, 13.75 kOhm on out, 30 kOhm on outb and 3.6 pF
set equations_integrator {300 1.4 50e-6 4 13.75e3 30e3 3.6e-12}

test equations-integrator-hand {the integrator's output noise against a hand value of 63.72 uV} -body {
    equations_near [expr {sqrt([equations::integrator_noise_v2 {*}$equations_integrator])}] 63.72e-6 1e-3
} -result ok

# The same figure built up from the loop: the input density of four devices
# of shot noise, the gain R_L/(Rbs/4) below the crossover, and one pole
# above it. The transconductor's current must drop out.
proc equations_loop_power {current_a} {
    lassign $::equations_integrator kelvin slope sink ratio load sense capacitance
    set thermal_v [expr {$equations::boltzmann_j_per_k * $kelvin / $equations::electron_c}]
    set gm [expr {$current_a / ($slope * $thermal_v)}]
    set density [expr {8.0 * $equations::electron_c * $current_a / ($gm * $gm)}]
    set gain [expr {$ratio * $load / $sense}]
    set crossover [expr {$gm * $sink * $sense / ($ratio * 2 * acos(-1) * $capacitance)}]
    return [expr {$density * $gain * $gain * $crossover * acos(-1) / 2}]
}

test equations-loop-crossover {the loop's crossover against a hand value of 1657.9 Hz at 100 nS} -body {
    equations_near [equations::loop_crossover 1e-7 50e-6 30e3 4 3.6e-12] 1657.9 1e-4
} -result ok

test equations-loop-crossover-zero {a loop without capacitance is refused} -body {
    equations::loop_crossover 1e-7 50e-6 30e3 4 0
} -returnCodes error -match glob -result {capacitance_f must be positive*}

test equations-integrator-loop {the closed form agrees with the loop at 5 nA and at 20 nA} -body {
    set closed [equations::integrator_noise_v2 {*}$equations_integrator]
    list [equations_near [equations_loop_power 5e-9] $closed 1e-9] \
        [equations_near [equations_loop_power 20e-9] $closed 1e-9]
} -result {ok ok}

test equations-integrator-capacitance {doubled capacitance halves the integrator's power} -body {
    set doubled [lreplace $equations_integrator 6 6 7.2e-12]
    equations_near [expr {[equations::integrator_noise_v2 {*}$doubled]
        / [equations::integrator_noise_v2 {*}$equations_integrator]}] 0.5 1e-9
} -result ok

test equations-integrator-sink {a sink of zero gm is refused} -body {
    equations::integrator_noise_v2 {*}[lreplace $equations_integrator 2 2 0]
} -returnCodes error -match glob -result {sink_gm_s must be positive*}

test equations-mim {a MIM capacitor of 30 by 30 um gives 1.8 pF} -body {
    equations_near [equations::mim_capacitance 30 30] 1.8e-12 1e-9
} -result ok

test equations-zero-capacitance {equation 8 with zero capacitance is refused} -body {
    equations::enc_series_c2 1e-18 0 25e-9
} -returnCodes error -result {capacitance_f must be positive, got 0.0}

test equations-negative-time {a negative time constant is refused} -body {
    equations::time_constant 124 -13e-12
} -returnCodes error -result {capacitance_f must be positive, got -1.3e-11}

test equations-text {a gm that is no number is refused} -body {
    equations::input_resistance 1e-3 fast
} -returnCodes error -result {gms_pi_s 'fast' is not a finite number}

test equations-cells {half a cell is refused} -body {
    equations::storage_time 1.5 40e6
} -returnCodes error -result {cells must be a positive whole number, got '1.5'}

test equations-missing {a missing argument is refused} -body {
    equations::enc_series_c2 1e-18 1e-12
} -returnCodes error -match glob -result {wrong # args*}
