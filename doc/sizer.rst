The sizer
=========

The sizer turns the device tables into predictions of the FCICON core and,
once its trade runs, into the core's sizes. This is step 3 of the plan
(*arlfrontsizer architecture*, sections The sizing tool and Order of work).
Part of it is built. This note says what each part does, what it gave and
what is still missing.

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
   * - predictions and trade
     - Ri, Ro, the gain and ENC at every corner, and the Ci/Cdet trade
     - built, and ``make`` runs it, but no ratio meets ENC
   * - large-signal check
     - INL and the smallest branch current at full scale (R1, R16, R21)
     - built and tested, not yet called by the trade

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
``tclsh sizer/reference.tcl`` on 2026-12-22. The simulated figures in
brackets are the schematic's from the core notes.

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

Predictions and the trade
-------------------------

``tclsh sizer/size.tcl`` reads the specification and the sizing, finds each
device's gate voltage for its current in the tables and predicts Ri, Ro, the
gain at 4 fC and ENC through the chain at every corner. The currents come
from the reference module, and the input pair takes the replica's share of
I_total. The load is the plan's first cut of 16 kOhm and 1.125 pF, because
the channel around the core is not built yet. The table below is the first
cut as ``make`` predicted it on 2026-12-22.

.. list-table:: Predictions of the first cut
   :header-rows: 1

   * - Corner
     - Ri (Ohm)
     - Ro (kOhm)
     - Gain at 4 fC (mV)
     - ENC (e)
     - Input pole (ns)
   * - tt
     - 737
     - 134
     - 1.92
     - 7163
     - 3.7
   * - ss_cold
     - 675
     - 119
     - 1.94
     - 6334
     - 3.4
   * - ss_hot
     - 988
     - 131
     - 1.82
     - 7218
     - 5.0
   * - ff_hot
     - 751
     - 143
     - 1.92
     - 7976
     - 3.8
   * - ff_cold
     - 492
     - 112
     - 2.00
     - 7152
     - 2.5

The input pole lies near the plan's 4 ns. ENC is 6300 to 8000 e, far above
the specification's 5000 e, and it comes almost wholly from the six devices
that carry bias current into the signal path, as the review found (R22). The
bias network's noise is not yet in these figures, so the real ENC will be
higher still.

The trade scales the input pair and its replica for Ci/Cdet from 0.05 to 0.5,
keeps the sizings that meet a gain of 1.6 mV and 90 % of the 5000 e limit at
every corner, and takes the one of least area. Area is the footprint of the
devices scaled by one routing factor, fitted to the drawn first cut of
19606 um2. The pair runs in weak inversion, where its gate capacitance is
small, so the first cut's Ci/Cdet is only about 0.01, and a ratio of 0.15 or
more needs a native device so wide that its gate drops below -0.4 V at ff,
off the tables. Those rows stand in the Pareto file with that reason. At 0.05
and 0.1 ENC stays near 8000 e, so no ratio meets the targets and the first cut
stays in use. Ci also leaves out the n-well of Mpi so far.

.. image:: sizer_pareto.png
   :width: 70%

The large-signal check integrates the input node and branch a over time from
the tables for the 17 charges of the INL definition. On the first cut it gave
0.19 % at tt, 0.63 % at ss_cold and 0.90 % at ss_hot, where Mp3 runs out of
headroom at 1.4 V for negative charges (R21). That is over the tool's 0.8 %
bound, and the linearity bench of step 4 will show whether it holds. The
smallest current left in Mn2 was 16.4 uA at ss_cold and ss_hot, above a
quarter of I_bm.

Writers
-------

The writers draw the core from a topology that lists each device and unit
array with its nets, and take every size from the sizing. ``make`` writes
the netlist and the parameter file to the build folder, and signoff's
rebuilt check holds the committed copies equal to them. ``make
update-design`` copies them into the design folder after a change of the
sizing. The first cut is a sizing file of its own and gives the same
instances as the hand-drawn netlist that it replaced.

Open points
-----------

Meeting ENC needs the source degeneration and low-voltage mirror inputs of
R22, which the topology does not have yet. The trade therefore has no point
to choose, the core is not re-sized, the large-signal check is not yet a
condition of the trade, and ``make bench-sizer`` is not written. A sizing run
takes about 35 s, mostly in loading the tables, against the 10 s that the
issue asks for. Each of these stands on the project's pending list.
