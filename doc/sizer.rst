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
     - written, but stopped by the native device's table range
   * - large-signal check
     - INL and the smallest branch current at full scale (R1, R16, R21)
     - not built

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
gain at 4 fC and ENC through the chain at every corner. It then scales the
input pair and its replica for Ci/Cdet from 0.05 to 0.5, keeps the sizings
that meet a gain of 1.6 mV and 90 % of the 5000 e limit at every corner, and
takes the one of least area. Area is the footprint of the devices scaled by
one routing factor, fitted to the drawn first cut of 19606 um2.

The run stops at the native input device. In the core its gate sits a few
tens of millivolts below its source, and the tables start at VGS = 0 V, so
the tool refuses the point rather than extrapolate. The native's table needs
a range of negative gate voltages before the predictions and the trade can
run, and until then ``make`` writes the netlist from the first cut and
``make trade`` is left out of CI.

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

The native device's table range, the large-signal check, the trade, the
re-sized core, the predictions file that the ac, pulse and noise benches
will compare with, and ``make bench-sizer`` with its figure are still to
come. Each stands on the project's pending list.
