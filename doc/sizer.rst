The sizer
=========

The sizer turns the device tables into predictions of the FCICON core and,
once its trade runs, into the core's sizes. This is step 3 of the plan
(*arlfrontsizer architecture*, sections The sizing tool and Order of work).
This note says what each part does, what it gave and what is still missing.

Design
------

.. list-table:: Parts of the sizer
   :header-rows: 1

   * - Part
     - What it does
     - State
   * - equations
     - the paper's equations 1 to 9 in SI units, with equation 7 extended by
       degenerated sources, filtered bias gates, the feedback source and
       resistors at the input
     - built and tested
   * - chain
     - passes the detector pulse and the noise through the input pole, the
       output pole and the 25 ns triangle, as the ENC bench will (R3)
     - built and tested
   * - reference
     - the threshold-referenced reference and the bias chain at each corner
       from the tables and the simulated resistor, the leakage loop's range
       (R17) and the silicon estimate of the resistors (R19)
     - built and tested
   * - specification
     - the default test conditions and corners with their units
     - built and tested
   * - writers
     - the core's netlist and the layout's parameter file from a sizing
     - built and tested, and they now write the committed design files
   * - operating point
     - the R22 core's currents, nodes, margins beyond Vdsat, small-signal
       values and noise terms at each corner from the tables, with the
       resistors as ngspice simulates them
     - built and tested, compared with the schematic below
   * - predictions and trade
     - Ri, Ro, the gain and ENC at every corner, the choice of source and
       mirror resistors, vref and R_L, and the Ci/Cdet trade
     - built, and ``make`` runs it, but no point meets every target
   * - large-signal check
     - INL and the smallest branch current at full scale (R1, R16, R21),
       with the source resistors of the mirrors
     - built and tested, and it judges the chosen point

Equations and the bench's chain
-------------------------------

The unit tests hold the paper's figures (*A low power, large dynamic range,
CMOS amplifier and analog memory for capacitive sensors*, section III) to
1 %. An Ri of 124 Ohm with 13 pF gives 1.6 ns, 128 cells at 40 MHz store for
3.2 us, and equation 8 with 1.04 nV/sqrt(Hz), 1 pF and 25 ns gives 41 e/pF.
A second method, a time-domain convolution sampled every 20 ps, agrees with
the chain's peak and noise integrals to about 1e-7 at input and output poles
of 4 ns and 18 ns.

The chain reproduces 41 e/pF only for a short charge. With the detector
pulse of 7 ns and 20 ns the triangle catches 0.877 of the charge even in a
very fast channel, so the same noise gives 46.8 e/pF. A prediction with the
detector pulse therefore lies about 14 % above equation 8. The plan's
measurement definitions say that the weighting gives exactly 41 e/pF, which
holds for a short charge only.

The reference at the corners
----------------------------

The reference module solves I = VGS(Mr1)/Rr from the tables, with Rr taken
from an ngspice run of the resistor at each corner, and follows the mirror
chain of the netlist to Mp1 and Mn1. The table below comes from
``tclsh sizer/reference.tcl`` on 2026-12-22, before the R22 core. Its
reference currents hold for the R22 core, whose reference is unchanged. Its
Mp1 and Mn1 columns are the first cut's, which had no source resistors. The
simulated figures in brackets are the schematic's from the core notes.

.. list-table:: Reference and current sources, table solve (simulation)
   :header-rows: 1

   * - Corner
     - Rr (kOhm)
     - Reference (uA)
     - Mp1 (uA)
     - Mn1 (uA)
     - Loop range (uA)
   * - tt
     - 88.30
     - 5.67 (5.69)
     - 87.2 (86.7)
     - 85.4 (84.8)
     - 11.75
   * - ss_cold
     - 101.53
     - 5.53 (5.46)
     - 74.4 (73.2)
     - 73.0 (71.7)
     - 11.40
   * - ss_hot
     - 101.52
     - 4.73 (4.74)
     - 71.0 (70.7)
     - 70.2 (69.7)
     - 10.80
   * - ff_hot
     - 75.04
     - 6.02 (6.14)
     - 101.7 (102.0)
     - 98.7 (98.8)
     - 13.02
   * - ff_cold
     - 75.05
     - 7.08 (7.08)
     - 110.6 (109.7)
     - 107.4 (106.3)
     - 13.24

Every current lies within 2 % of the schematic. The loop range is 10 uA of
leakage plus the systematic imbalance of Mp1 and Mn1 (R17). The random part
of the imbalance comes from the mismatch run of the core notes.

ngspice gives the same resistor value at -40 C and 85 C, as the plan notes
(R19). The model card's coefficients give a factor of 1.172 at -40 C and
0.862 at 85 C on the typical sheet resistance. With them applied, the
reference's lowest corner moves from ss_hot to ss_cold, at about 0.81 of its
tt value. The sizing will have to take the lower of the two.

The R22 core's operating point
------------------------------

The operating-point module solves the R22 core from the reference outward.
A degenerated unit's current comes from a bisection on its source node, a
degenerated diode's gate from the table's VGS at its current plus its
resistor's drop, and the pair's input node from the balance of Mni and Mpi
with the leakage loop's offset. The loop holds ``outb`` at balance, so the
pair's currents differ by what the two sides' sources and low-voltage biases
differ. The margins use Vdsat of 2 ID/gm, which lies 20 to 50 mV above BSIM's
Vdsat in this core. The trade therefore asks 20 mV of that estimate where the
project's row asks 50 mV of the simulation.

.. list-table:: Sizer against the schematic (core_op) at the chosen point
   :header-rows: 1

   * - Corner
     - Mp1 (uA)
     - Mn1 (uA)
     - Mni (uA)
     - Node A (V)
     - Node B (V)
     - Loop current (uA)
   * - tt
     - 79.6 (79.7)
     - 80.7 (80.5)
     - 26.1 (28.0)
     - 0.975 (0.973)
     - 0.551 (0.520)
     - 1.16 (1.50)
   * - ss_cold
     - 68.4 (67.3)
     - 71.7 (71.2)
     - 16.6 (16.2)
     - 0.914 (0.969)
     - 0.498 (0.446)
     - 3.59 (4.76)
   * - ss_hot
     - 65.7 (65.9)
     - 66.7 (66.7)
     - 22.6 (24.3)
     - 0.909 (0.907)
     - 0.502 (0.476)
     - 1.13 (1.10)
   * - ff_hot
     - 91.3 (91.8)
     - 91.8 (92.0)
     - 39.6 (42.8)
     - 1.027 (1.019)
     - 0.588 (0.577)
     - 0.48 (1.20)
   * - ff_cold
     - 99.9 (99.4)
     - 101.0 (100.3)
     - 30.0 (31.5)
     - 1.034 (1.036)
     - 0.598 (0.564)
     - 1.18 (2.12)

The sizer's figures come from ``tclsh sizer/operating.tcl`` through the
trade of ``make`` on 2026-12-22, the schematic's in brackets from
``signoff sim signoff/channel.toml core_op --schematic`` on the same day. The
source currents agree to 2 %, the pair's current to 10 % and the nodes to
55 mV. The loop current is the standing current that the leakage loop
carries, which comes off its range (R17). The sizer gives it to within
about 1.2 uA.

Predictions and the trade
-------------------------

``tclsh sizer/size.tcl`` predicts Ri, Ro, the gain at 4 fC and ENC through
the chain at every corner. The output pole is the plan's 18 ns, R_L times
the output capacitance, and R_L follows the ``res_xhigh_po`` corners. The
mirrors' pole, their gate capacitance over their degenerated
transconductance, joins the output pole. ENC counts the six devices of
equation 7, the low-voltage biases and the leakage loop's feedback pair,
each with its source resistor, R_L, the pair's series noise, and each bias
line's noise behind its RC filter. The feedback pair's gate is solved where
its net current supplies what the input pair leaves over.

The trade first makes the electrical choices at the starting pair, then
scales the pair and its replica for Ci/Cdet from 0.05 to 0.5. A point must
meet, at every corner, a gain of 1.6 mV, 90 % of the 5000 e limit, a margin
of 20 mV beyond the Vdsat estimate with the full-scale swing on the output
devices, and an output inside the column's range of 0.68 to 1.16 V. The
choices file and the Pareto file in the build folder list every point with
its faults.

With wide grids (source resistors of 21.6 and 25 um, PMOS mirror resistors
of 8 to 16.5 um, gate filters of 24/5 to 96/20, vref of 0.85 to 0.92 V and
R_L of 15 to 17.5 kOhm) no point met every target, and the point that fell
shortest by the model missed INL and the output's range in the linearity
bench. At this edge the model's gain lies 5 to 13 % below the benches' and
its margins 20 to 50 mV below, so it cannot tell the nearby points apart.
We therefore narrowed the electrical choices to the point that the
channel's benches confirmed on 2026-12-22. It has source resistors of
21.6 um, mirror resistors of 20 um (NMOS) and 8 um (PMOS), PMOS mirror units
of 16/1, gate filters of 96/20, vref at 0.86 V and R_L of 15 kOhm. By the
model it still misses the 1.6 mV gain, 90 % of the ENC limit at ff_hot and
the tool's 0.8 % INL bound. The benches give 1.66 to 1.78 mV, 3870 to 4710 e
and 0.91 % INL. Every ratio of the Ci/Cdet trade misses as well, so the
starting pair stays, at a Ci/Cdet near 0.012 because the pair runs in weak
inversion. The writers draw this point.

.. list-table:: Predictions of the chosen point
   :header-rows: 1

   * - Corner
     - Ri (Ohm)
     - Gain at 4 fC (mV)
     - ENC (e)
     - ENC as simulated (e)
     - Filter resistors alone (e)
   * - tt
     - 814
     - 1.56
     - 4332
     - 4033
     - 1333
   * - ss_cold
     - 941
     - 1.62
     - 3857
     - 3596
     - 1199
   * - ss_hot
     - 1037
     - 1.57
     - 4542
     - 4247
     - 1339
   * - ff_hot
     - 661
     - 1.50
     - 4732
     - 4394
     - 1458
   * - ff_cold
     - 607
     - 1.54
     - 4057
     - 3758
     - 1312

These figures come from ``make`` on 2026-12-22. ENC as simulated leaves out
what ngspice cannot see, the thermal noise of the ``res_xhigh_po`` bodies of
R_L and of the gate filters Rf1 and Rf2. The channel's noise bench gives
3870 to 4710 e for this point, within 7 % of the simulated column, and its
pulse bench 1.66 to 1.78 mV, 5 to 14 % above the model's gain. The channel's
notes list the rows.

The filters of the bias gates are the reason for the large capacitors.
Each filter leaves kT/C of its line's capacitance on the gate line below its
corner near 100 kHz. The 25 ns triangle passes such slow noise, and the
leakage loop removes it only below its crossover under 10 kHz. With the
first cut's 24/5 capacitors it came to 3300 to 4000 e for both lines. The
gate capacitance of the source units counts too, and with the 96/20
capacitors it falls to 1200 to 1500 e for both lines together. This noise is
real in silicon, but no ngspice bench shows it, because the simulator gives
the ``res_xhigh_po`` body no thermal noise. A bench element that adds it
stands on the pending list. Taking the filter's corner below the loop's
crossover would remove it for less area, and we leave that to the next
sizing.

.. image:: sizer_pareto.png
   :width: 70%

The large-signal check runs last, on the chosen point, because it takes a
transient of all 17 charges at every corner. It solves each mirror unit with
its source resistor, so the output devices' conductance and Mp3's headroom
enter as they do in the circuit. ``make`` on 2026-12-22 gave these figures.

.. list-table:: Large-signal check of the chosen point
   :header-rows: 1

   * - Corner
     - INL (%)
     - Smallest branch current (uA)
     - Quarter of I_bm (uA)
     - Output at -400 fC (V)
   * - tt
     - 0.27
     - 28.1
     - 13.5
     - 1.038
   * - ss_cold
     - 0.37
     - 25.9
     - 13.4
     - 1.038
   * - ss_hot
     - 0.92
     - 20.1
     - 10.9
     - 1.037
   * - ff_hot
     - 0.07
     - 25.9
     - 13.0
     - 1.036
   * - ff_cold
     - 0.16
     - 40.8
     - 17.6
     - 1.035

The branches keep well over a quarter of I_bm everywhere. INL passes the
tool's 0.8 % bound at four corners and misses it at ss_hot, where Mp3 nears
the edge of its headroom at -400 fC with the output near 1.04 V under 1.4 V.
The linearity bench gives 0.91 % there, under the specification's 1 %.

Writers
-------

The writers draw the core from a topology that lists each device, unit array
and degenerated unit array with its nets, and take every size from the
sizing. A degenerated unit gets its own source net and resistor, named after
the device. The trade writes its chosen sizing to the build folder, and
``make`` writes the netlist, the parameter file and the operating-point bench
from it. Signoff's rebuilt check holds the committed copies equal to them.
``make update-design`` copies them into the design and bench folders after a
change of the sizing.

Open points
-----------

No point of the trade meets every target by the model, and its electrical
choices are narrowed to the point that the benches confirmed. The model's
gain and margins need calibrating against the benches at this edge. The
large-signal INL of the chosen point is 0.92 % at ss_hot. The gain model has the mirrors' pole but
not the dynamics of the low-voltage input loops. ``make bench-sizer`` timed
one sizing run at 32.5 s on 2026-12-22 on our 8-processor build machine
before the large-signal check joined it, and at 47.2 s with it, against
the 10 s that the issue asks for. Most of it goes to the
operating-point solves of the 16 electrical choices and the 10 ratios at
five corners each, and to the large-signal transients. Reading the tables side by side brought the first cut's
run from 29 s to about 6 s before the trade grew. Each of these stands on
the project's pending list.
