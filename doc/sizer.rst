The sizer
=========

The sizer turns the device tables into predictions of the FCICON core and
the channel, trades the core's sizes and electrical choices against the
specification, and writes the design files. It is step 3 of the plan
(*arlfrontsizer architecture*, sections The sizing tool and Order of work).
This note says what each part does, what it gives for the design on main and
what is still missing.

Design
------

.. list-table:: Parts of the sizer
   :header-rows: 1

   * - Part
     - What it does
     - State
   * - equations
     - the paper's equations 1 to 9 in SI units, with equation 7
       extended by degenerated sources, filtered bias gates, the
       feedback source and resistors at the input
     - built and tested
   * - chain
     - passes the detector pulse and the noise through the input pole,
       the output pole and the 25 ns triangle, as the ENC bench does
       (R3)
     - built and tested
   * - reference
     - the threshold-referenced reference at each corner from the tables
       and the simulated resistor, and the silicon estimate of the
       resistors (R19)
     - built and tested, but its own mirror chain misses its test
   * - specification
     - reads the corners and the test conditions from the copy of the
       specification's limits, so that the sizer and the benches work
       at the same conditions
     - built and tested
   * - operating point
     - the core's currents, nodes, margins beyond Vdsat, small-signal
       values and noise terms at each corner from the tables, with the
       resistors as ngspice simulates them
     - built and tested
   * - predictions and trade
     - Ri, Ro, the gain and ENC at the five corners and four crossings,
       and the trade over Ci/Cdet, the PMOS mirror resistors and the gate
       filters, with the filters' capacitors chosen by area
     - built, but no candidate meets every target
   * - bench verification
     - short forms of the pulse, linearity and noise benches on each
       candidate's schematic, in rounds of three up the front (R24)
     - built and tested, and the six candidates it ran all miss
   * - large-signal check
     - INL and the smallest branch current at full scale (R1, R16, R21),
       with the source resistors of the mirrors
     - built and tested, and it judges the chosen point
   * - writers
     - the core's netlist, the channel's netlist, the layout's parameter
       file and the operating-point bench from a sizing
     - built and tested, and they write the committed design files

``make`` runs ``tclsh sizer/size.tcl``, which reads the tables of the three
processes, judges every candidate of the trade by the model, runs the
large-signal check and the short benches on the candidates it walks, and
writes the chosen sizing, the predictions and the Pareto front to the build
folder. The writers then draw the netlists and the parameter file from that
sizing. Unless a table names another run, the figures of this note come from
``make`` in the ``.ci/run`` of a clean clone of commit 5f1901c on
2026-12-23.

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
from an ngspice run of the resistor at each corner. ``tclsh
sizer/reference.tcl`` in the same clone gave the table below, against the
schematic's reference in the core's notes (*The FCICON core*, section
Operating point). The silicon estimate applies the model card's temperature
coefficients of ``res_xhigh_po`` to the simulated Rr and solves the loop
again.

.. table:: Reference at the corners, table solve against the schematic

   =======  =========  ==============  =========================  ====================  =====================
   Corner   Rr (kOhm)  Reference (uA)  Against the schematic (%)  Silicon factor of Rr  Silicon estimate (uA)
   =======  =========  ==============  =========================  ====================  =====================
   tt       88.30      5.673           -0.3                       0.995                 5.705
   ss_cold  101.53     5.532           +1.3                       1.182                 4.610
   ss_hot   101.52     4.728           -0.3                       0.853                 5.671
   ff_hot   75.04      6.022           -1.9                       0.871                 7.073
   ff_cold  75.05      7.083           0.0                        1.162                 6.001
   =======  =========  ==============  =========================  ====================  =====================

The table solve lies within 2 % of the schematic at every corner. ngspice
gives the same resistor value at -40 C and 85 C, as the plan notes (R19).
With the card's coefficients the reference's lowest corner moves from ss_hot
to ss_cold, at 0.81 of its tt value, and the sizing will have to take the
lower of the two.

The module also follows the mirror chain from the reference to Mp1 and Mn1,
with nodes A and B read from the core's notes. That chain still has the
first cut's plain mirrors and leaves out the source resistors, so it gives
Mp1 and Mn1 6 to 13 % above the schematic. The operating-point module below
is the one that the trade uses. The test of that chain at tt stands as a
listed miss.

The operating point
-------------------

The operating-point module solves the core from the reference outward. A
degenerated unit's current comes from a bisection on its source node, a
degenerated diode's gate from the table's VGS at its current plus its
resistor's drop, and the pair's input node from the balance of Mni and Mpi
with the leakage loop's offset. The loop holds ``outb`` at balance, so the
pair's currents differ by what the two sides' sources and low-voltage biases
differ. The loop current is the standing current that the leakage loop
carries, the fixed source less the sink, which comes off its range (R17).
The table gives the module's figures at the chosen point on the tables of
the same clone, and in brackets their difference from the schematic's
``core_op`` run of the core's notes.

.. table:: The sizer at the chosen point, and its difference from the schematic

   =======  =============  ==============  =============  ==============  ==============  =================
   Corner   Mp1 (uA)       Mn1 (uA)        Mni (uA)       Node A (V)      Node B (V)      Loop current (uA)
   =======  =============  ==============  =============  ==============  ==============  =================
   tt       79.6 (0.0 %)   80.7 (+0.3 %)   26.1 (-6.5 %)  0.975 (+1 mV)   0.552 (+31 mV)  1.16 (-0.46 uA)
   ss_cold  68.4 (+1.7 %)  71.7 (+0.7 %)   16.6 (+3.7 %)  0.914 (-55 mV)  0.498 (+51 mV)  3.59 (-1.65 uA)
   ss_hot   65.7 (-0.3 %)  66.7 (0.0 %)    22.6 (-6.9 %)  0.909 (+1 mV)   0.502 (+26 mV)  1.13 (-0.04 uA)
   ff_hot   91.3 (-0.5 %)  91.8 (-0.2 %)   39.6 (-8.0 %)  1.027 (+9 mV)   0.588 (+11 mV)  0.48 (-0.27 uA)
   ff_cold  99.9 (+0.5 %)  101.0 (+0.7 %)  30.0 (-4.4 %)  1.034 (-2 mV)   0.599 (+34 mV)  1.18 (-1.17 uA)
   =======  =============  ==============  =============  ==============  ==============  =================

The source currents agree within 2 %, the pair's current within 8 %, the
nodes within 55 mV and the loop's standing current within 1.7 uA. The margins use Vdsat of 2 ID/gm, which lies 20 to 50 mV
above BSIM's Vdsat in this core. The trade therefore asks 20 mV of that
estimate where the project's row asks 50 mV of the simulation.

Predictions
-----------

``tclsh sizer/size.tcl`` predicts Ri, Ro, the gain at 4 fC and ENC through
the chain at every corner. The output pole is the plan's 18 ns, R_L times
the output capacitance, and R_L follows the ``res_xhigh_po`` corners. The
mirrors' pole, their gate capacitance over their degenerated
transconductance, joins the output pole. ENC counts the six devices of
equation 7, the low-voltage biases and the leakage loop's feedback pair,
each with its source resistor, R_L, the pair's series noise, and each bias
line's noise behind its RC filter. The feedback pair's gate is solved where
its net current supplies what the input pair leaves over.

The trade
---------

The tool judges each candidate at the five locked corners and at four
crossings of the specification's ranges that no locked corner covers (R33).
Each crossing is a locked corner with another supply or other passives.

.. table:: Crossings that the trade judges

   ===================  ===========  =======  =====  ========
   Name                 Based on     Supply   Temp   Passives
   ===================  ===========  =======  =====  ========
   ``ff_hot_1v4``       ``ff_hot``   1.4 V    85 C   low
   ``ff_hot_1v4_high``  ``ff_hot``   1.4 V    85 C   high
   ``ss_cold_low``      ``ss_cold``  1.4 V    -40 C  low
   ``ss_hot_low``       ``ss_hot``   1.4 V    85 C   low
   ===================  ===========  =======  =====  ========

A candidate must give, at all nine, a gain of 1.6 mV, an ENC with the
resistors' bodies of 4500 e, a margin of 20 mV beyond the Vdsat estimate
with the full-scale swing on the output devices, and an output inside the
column's range of 0.68 to 1.16 V. The large-signal check then asks 0.8 % of
INL and a quarter of I_bm in the branches. The candidates span Ci/Cdet of
0.012, 0.018 and 0.027, PMOS mirror resistors of 6 and 8 um, and four gate
filters for Mn1 and Mp1 (200 um with 16 pF, 400 um with 8 pF, and 800 um
with 8 and 16 pF). The pair runs in weak inversion near a Ci/Cdet of 0.012,
and the paper's range of 0.05 to 0.5 puts its gates outside the tables, so
the ratios lie around the starting pair. vref and R_L keep the values that
the step 4 benches confirmed, because the output's range at full scale
leaves vref and the gain no room. The source and NMOS mirror resistors also
keep one value each, 21.6 and 20 um, only to hold the sizing run's time,
since each further value doubles the DC solves and the walk's large-signal
checks.

Each gate filter keeps a ``res_xhigh_po_0p35`` in segments of 20 um, because
a MOS pseudo-resistor failed the DC check of R25 (*The amplifier channel*,
section Gate filters). Its capacitor takes the type of least area under the
frozen area model among those its line allows, a MOS gate on the line's own
rail or a ``cap_mim_m3_1`` plate. The gate's 8.4 fF/um2 beats the plate's
2 fF/um2 at every size, so both lines take MOS gates. The two-layer MIM is
not offered yet, because the layout generator does not draw it. Below the
leakage loop's crossover the loop removes the noise of the bias lines, so
the model now gives each line's noise the loop's high-pass as well as the
filter's low-pass. The loop's crossover comes from the transconductor's
weak-inversion gm, Rbs in parallel with branch b's output resistance, the
sink's degenerated gm and Ci plus Cj.

.. table:: Crossover of the leakage loop (kHz), the model against the loop bench

   =======  =====  =====
   Corner   Model  Bench
   =======  =====  =====
   tt       5.12   4.17
   ss_cold  5.92   3.34
   ss_hot   3.42   2.17
   ff_hot   4.80   5.30
   ff_cold  8.56   8.18
   =======  =====  =====

The model's crossover lies up to 77 % over the bench's at the slow corners,
so it credits the loop with more of the bias lines' noise there than the
bench finds.

The model solves the DC point once for each choice of pair and mirrors and
then works out the signal for each filter, which leaves the point unchanged.
No candidate meets every target. The walk then takes the candidates in
order of the model's shortfall, least first, and runs the large-signal
check and the short benches on them in rounds of three. A round passes
when a candidate meets every target in its benches. The short benches are
the pulse at ss_hot, nine charges of the linearity bench at ss_hot, the
noise bench with the resistors' injectors at ff_hot, and linearity and
noise at the two crossings that the model finds worst. They run on the
candidate's own schematic, two at a time, in a folder of the candidate laid
out like the repository. When no round passes after two, the candidate of
least shortfall in its bench figures is kept and its misses are listed. The
predictions stay the model's own.

.. table:: Candidates that the short benches ran

   ===  =======  =======  ======  ==========  =============  =============  ==================  =============  =====================
   No.  Ci/Cdet  Rp (um)  Filter  Area (um2)  Model ENC (e)  Model INL (%)  Bench ENC (e)       Bench INL (%)  Outcome
   ===  =======  =======  ======  ==========  =============  =============  ==================  =============  =====================
   1    0.018    8        800/16  34586       4910           1.48           4858 / 4901 / 5121  2.08 / 1.57    refused
   2    0.018    6        800/16  34558       4980           1.20           4927 / 4968 / 5200  1.77 / 1.11    kept, least shortfall
   3    0.018    8        200/16  31711       4995           1.48           4962 / 5002 / 5225  2.08 / 1.57    refused
   4    0.018    8        800/8   29755       5029           1.48           5014 / 5057 / 5310  2.06 / 1.53    refused
   5    0.018    6        200/16  31683       5063           1.20           5030 / 5068 / 5303  1.77 / 1.11    refused
   6    0.018    6        800/8   29728       5097           1.20           5081 / 5122 / 5388  1.76 / 1.08    refused
   ===  =======  =======  ======  ==========  =============  =============  ==================  =============  =====================

The filter is given as length in um over capacitance in pF. The bench's ENC
is given at ff_hot, ff_hot_1v4 and ss_hot_low, and its INL at ff_hot_1v4 and
ss_hot_low, the two crossings that the model found worst. Every candidate
gave 1.67 mV of gain at ss_hot and 0.54 to 0.80 % INL there. For the kept
candidate the model's ENC lies 3 to 5 % under the bench's at ff_hot and at
the two crossings. None meets the 4500 e at ff_hot, and INL at the fast
process with 1.4 V stays over 1.7 %, where the pair's larger currents take
the output branch's headroom. The kept candidate has the 6 um PMOS mirror
resistors, which help INL at the crossings but take Mlp's drain to 41.5 mV
beyond Vdsat at ff_hot, under the core's 50 mV row.

We compared the short forms with the full benches once, on the kept
candidate. The short pulse gave 1.669 mV at ss_hot as the full one does, and
the noise bench at 25 points a decade gave 4927 e at ff_hot against the full
bench's 4924 e. INL is the one that moves. Taken through the same fit, nine
of the full bench's seventeen points at ss_hot give 0.556 % against its
0.614 %, and five gave 0.445 %, so the short form reads INL about a tenth
low and the tool's 0.8 % bound keeps that margin under the specification's
1 %. The sizing run's report ends with its wall time, which was 446 s in
the ``make`` of ``.ci/run`` on two cores on a clean clone of d2a5c8f,
against the 5 min that the plan's budget gives sizing. ``make bench-sizer``
times the same run.

.. image:: sizer_pareto.png
   :width: 70%

.. table:: Predictions of the chosen point

   =======  ========  =========  =================  =======  ========================  ========================
   Corner   Ri (Ohm)  Ro (kOhm)  Gain at 4 fC (mV)  ENC (e)  ENC without R bodies (e)  Input time constant (ns)
   =======  ========  =========  =================  =======  ========================  ========================
   tt       763       155        1.580              4386     4252                      3.88
   ss_cold  885       140        1.631              3904     3800                      4.49
   ss_hot   970       154        1.592              4604     4457                      4.93
   ff_hot   592       174        1.527              4780     4613                      3.02
   ff_cold  556       137        1.551              4099     3983                      2.83
   =======  ========  =========  =================  =======  ========================  ========================

ENC against the noise bench
---------------------------

The integrator's transconductor Ma1 to Ma4 runs at about 9 nA a side, deep
in weak inversion. Below the loop's crossover the loop copies its input noise
to ``outb``, and branch a takes it to ``out`` with four times R_L over Rbs.
Above the crossover the loop's gain falls with one pole. Four devices of
shot noise give an input density of 8qI/gm^2, and the crossover grows with
gm, so the current cancels and the output noise power comes to 2 n kT g_fn
k R_L^2 / (Rbs C). Here g_fn is the degenerated gm of the sink Mfn, k is
branch a's units over branch b's, C is Ci plus Cj and n is the slope factor
that the NMOS table gives in weak inversion. The replica's gate filters Rf3
and Rf4 act on the input pair's gates, where a gate's noise moves the input
node like a series voltage of that gate's share of the pair's gms. Rr moves
the reference and through it both bias lines at once, and equal changes of
Mn1 and Mp1 cancel at the output, so only the difference of the two copies
counts. The model leaves out the devices' flicker noise. Its integrator lies
between 3 % over the bench's (ss_cold) and 11 % under it (ff_hot).

.. table:: ENC by source (e), the sizer against the noise bench

   ==========  =========  ==========  ==============  ===============
   Source      Sizer, tt  Bench, tt   Sizer, ff_hot   Bench, ff_hot
   ==========  =========  ==========  ==============  ===============
   integrator  1204       1265        1342            1515
   R_L         845        823         974             945
   Rf1         486        559         585             594
   Rf2         418        649         491             666
   Rf3         148        147         166             191
   Rf4         106        139         122             204
   Rr          7          25          9               34
   total       4386       4533        4780            4924
   ==========  =========  ==========  ==============  ===============

``spec:model_enc`` compares the two totals and gives 2.6 to 4.5 % over the
five corners in the same run. With the loop's high-pass the model now gives
Rf1 and Rf2 less than the bench does, 25 % less in quadrature at tt and
14 % less at ff_hot. Part of the gap is Rf2's line, which also feeds the
feedback source Mfp at the input node and the low-voltage bias Mb17, which
the model does not pass Rf2's noise through.

The large-signal check judges each candidate that the walk takes, at the
five corners and the four crossings. It solves each mirror unit with its
source resistor, so the output devices' conductance and Mp3's headroom enter
as they do in the circuit. The unit's source node is found by false position
with the Illinois step, which needs a few table reads where bisection needed
thirty, and a test holds it to bisection's current within 1e-6. Candidates
that differ only in their gate filters share one check.

.. table:: Large-signal check of the chosen point

   ===================  =======  ============================  ====================  =====================
   Corner               INL (%)  Smallest branch current (uA)  Quarter of I_bm (uA)  Output at -400 fC (V)
   ===================  =======  ============================  ====================  =====================
   tt                   0.14     27.0                          13.4                  1.040
   ss_cold              0.33     25.4                          13.4                  1.040
   ss_hot               0.77     19.0                          10.8                  1.040
   ff_hot               0.08     22.8                          12.4                  1.039
   ff_cold              0.19     40.0                          17.5                  1.037
   ``ff_hot_1v4``       1.20     24.6                          13.3                  1.031
   ``ff_hot_1v4_high``  0.88     8.1                           8.8                   1.047
   ``ss_cold_low``      0.40     44.2                          18.4                  1.024
   ``ss_hot_low``       1.17     34.5                          15.1                  1.026
   ===================  =======  ============================  ====================  =====================

At the locked corners INL now passes the tool's 0.8 % bound everywhere, and
the linearity bench gives 0.61 % at ss_hot (*The amplifier channel*, section
Results on the schematic). At the fast crossings the pair's larger currents
leave the branches less headroom at 1.4 V, and INL reaches 1.20 % with low
passives, where the short bench gave 1.77 %. With high passives Mn2 keeps
8.1 uA against a quarter of I_bm, 8.8 uA.

Area model
----------

We estimate the core's area from the boxes that the kit's generators draw
for its devices. Each unit of a device gets a box whose width and height are
linear in its sizes, with constants for each device type, and the predicted
core area is the sum of these boxes times one routing factor. The factor
carries everything else in the core, such as the tap rings, the routing
channels, the row-end dummies and the ragged ends of the rows. The MOS gate
capacitors are drawn by the MOS generators and fall on the MOS lines, so they
need no class of their own. The MIM capacitors count in full although they
sit over other rows. ``area::core`` in ``sizer/area.tcl`` gives the
prediction for a sizing.

The constants were fitted once to the step 4 core, drawn from the parameter
file at commit 5205833, and they are frozen in ``sizer/area_model.tcl``,
because a model judged on the layout it was fitted to agrees by construction
(*Design review of the plan*, R26). ``make area-fit
AREA_FIT_LAYOUT="step 4 core"`` reads every device box and the core's box
back from the GDS with Magic, fits each type by least squares over its
units, and prints the residual of every device. A refit is a change of its
own, and neither ``make``, ``make test`` nor CI runs it. The fit reads the
core as 124.465 by 253.585 um, or 31562 um2, because Magic reads two edges of
the GDS 5 nm further out than KLayout, which gave the 31561 um2 of the plan
(*arlfrontsizer architecture*, section Area). The devices' boxes sum to
13122 um2, so the routing factor is 2.405.

.. list-table:: Classes of the area model (n fingers or segments, W and L in um)
   :header-rows: 1

   * - Device types
     - Box width (um)
     - Box height (um)
     - Residual over the class (rms)
   * - ``nfet_01v8_lvt``, ``nfet_03v3_nvt``
     - 0.550 + 0.290 n + 1.000 n L
     - 0.880 + 1.000 W / n
     - none
   * - ``pfet_01v8_lvt``
     - 0.565 + 0.339 n + 0.998 n L
     - 1.081 + 0.996 W / n
     - 0.15 um wide, 0.24 um high, 5.7 % of area
   * - ``res_high_po_0p35``
     - -0.608 + 0.910 n
     - 1.093 + 1.039 L / n
     - 0.47 um wide, 0.63 um high, 18 % of area
   * - ``res_xhigh_po_0p35``
     - 1.080 + 0.830 n
     - 3.400 + 1.030 L / n
     - none
   * - ``cap_mim_m3_1``
     - 1.860 + 1.000 W
     - 0.400 + 1.000 L
     - none

The NMOS, xhigh_po and MIM boxes fit exactly. The PMOS and high_po classes
each mix devices that carry their own tap ring (Mpi and Mrp, and Ra, Rb, Rc,
Rd and Rbs) with devices that share the ring of their row, and the model
cannot tell them apart from the sizing. Their fit therefore misses Mrp by
32 % and the ringed resistors by up to 60 % of their box, and the bare
source resistors come out 4 to 13 % off. Over each class the sums still agree
to 0.2 % and 1.7 %.

``make`` runs ``make area`` after the layout. It prints the predicted and
the drawn area of the core and their difference, and it fails when the drawn
core lies more than 10 % from the frozen model's prediction for the
committed parameter file, or when the boxes or the constants cannot be read.

The core of step 5b is the first layout outside the fit. The model predicts
34558 um2 for it and the GDS measures 31561 um2, 8.7 % under the model and
inside the 10 %. The core's box did not grow, because its width is set by
the NMOS mirror row and the wider pair and the longer gate filters still fit
beside their rows, while the model adds their boxes in full. A core drawn
tighter would follow the model more closely, and the next part of step 5
judges the dense core the same way.

Writers
-------

The writers draw the core from a topology that lists each device, unit array
and degenerated unit array with its nets, and take every size from the
sizing. A degenerated unit gets its own source net and resistor, named after
the device. ``make`` writes the netlists, the parameter file and the
operating-point bench from the chosen sizing, and signoff's rebuilt check
holds the committed copies equal to them. ``make update-design`` copies them
into the design and bench folders after a change of the sizing.

Open points
-----------

- No candidate of the trade meets every target, by the model or by the
  short benches. The kept candidate misses 4500 e at ff_hot and at two
  crossings and 0.8 % INL at two crossings, and at the slow crossing with
  low passives its ENC of 5200 e is over the specification's 5000 e.
- The kept candidate takes Mlp to 41.5 mV beyond Vdsat at ff_hot, under
  the core's 50 mV row. The model saw it, but the walk's benches do not run
  the headroom.
- The large-signal INL is 1.20 % at the fast crossing, over the tool's
  bound. The model's lowest gain, 1.46 mV at ``ss_hot_low``, misses the
  tool's 1.6 mV at a crossing where no short bench measures the gain.
- The model's loop crossover lies up to 77 % over the loop bench's at the
  slow corners.
- The sizing run takes 446 s against the plan's 5 min, and for that
  reason the trade leaves the source and NMOS mirror resistors at one value
  each.
- The two-layer MIM is not offered, because the layout generator does not
  draw it yet.
- The reference module's mirror chain leaves out the source resistors.

Each of these stands on the project's pending list.
