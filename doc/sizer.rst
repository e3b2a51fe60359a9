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
     - Ri, Ro, the gain and ENC at every corner, the choice of source
       and mirror resistors, vref and R_L, and the Ci/Cdet trade
     - built, but no point meets every target
   * - large-signal check
     - INL and the smallest branch current at full scale (R1, R16, R21),
       with the source resistors of the mirrors
     - built and tested, and it judges the chosen point
   * - writers
     - the core's netlist, the channel's netlist, the layout's parameter
       file and the operating-point bench from a sizing
     - built and tested, and they write the committed design files

``make`` runs ``tclsh sizer/size.tcl``, which reads the tables of the five
corners, makes the electrical choices, runs the Ci/Cdet trade and the
large-signal check on the chosen point, and writes the chosen sizing, the
predictions and the Pareto front to the build folder. The writers then draw
the netlists and the parameter file from that sizing. Unless a table names
another run, the figures of this note come from ``make`` in the ``.ci/run``
of a clean clone of commit 15ef80a on 2026-12-23.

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
bench. At this edge the model's gain lies 5 to 14 % below the benches' and
its margins 20 to 50 mV below, so it cannot tell the nearby points apart.
We therefore narrowed the electrical choices to the point that the
channel's benches confirmed. It has source resistors of 21.6 um, mirror
resistors of 20 um (NMOS) and 8 um (PMOS), PMOS mirror units of 16/1 and
gate filters of 96/20, with vref and R_L as the channel's notes give them
(*The amplifier channel*, section Design). By the model it still misses the
1.6 mV gain at four corners, 90 % of the ENC limit at ff_hot and the tool's
0.8 % INL bound at ss_hot. Every ratio of the Ci/Cdet trade misses as well,
so the starting pair stays, at a Ci/Cdet near 0.012 because the pair runs in
weak inversion. The writers draw this point. The channel's notes compare
each prediction with its bench (*The amplifier channel*, sections Pulse,
Noise and Ri and Ro).

.. table:: Predictions of the chosen point

   =======  ========  =========  =================  =======  ========================  ========================
   Corner   Ri (Ohm)  Ro (kOhm)  Gain at 4 fC (mV)  ENC (e)  ENC without R bodies (e)  Input time constant (ns)
   =======  ========  =========  =================  =======  ========================  ========================
   tt       814       165        1.563              4502     4211                      4.12
   ss_cold  941       147        1.615              4003     3748                      4.75
   ss_hot   1037      154        1.568              4713     4424                      5.25
   ff_hot   661       182        1.503              4926     4597                      3.35
   ff_cold  607       150        1.536              4225     3935                      3.07
   =======  ========  =========  =================  =======  ========================  ========================

The figures of this section come from the sizing in ``.ci/run`` on a clean
clone of commit 0879e9a on 2026-12-23. ENC now counts the leakage loop's
integrator and the thermal noise of every ``res_xhigh_po`` body (R_L, the
gate filters Rf1 to Rf4 and the reference's Rr), which the noise bench
counts through its injectors (*The amplifier channel*, section Noise). The
second ENC column leaves the bodies out. Each filter leaves kT/C of its
line's capacitance on the gate line below its corner near 7 kHz, and the
leakage loop removes it only below its crossover under 10 kHz, which is why
the core carries 96/20 capacitors. Taking the filter's corner well below the
loop's crossover would remove this noise for less area, which the next
sizing takes up.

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
between 4 % over the bench's (ss_cold) and 11 % under it (ff_hot).

.. table:: ENC by source (e), the sizer against the noise bench

   ==========  =========  ==========  ==============  ===============
   Source      Sizer, tt  Bench, tt   Sizer, ff_hot   Bench, ff_hot
   ==========  =========  ==========  ==============  ===============
   integrator  1212       1268        1352            1518
   R_L         849        823         979             946
   Rf1         1003       810         1106            867
   Rf2         879        930         950             964
   Rf3         153        156         171             203
   Rf4         108        149         125             212
   Rr          27         42          35              53
   total       4502       4564        4926            4985
   ==========  =========  ==========  ==============  ===============

``spec:model_enc`` compares the two totals and gives 0.2 to 3.0 % over the
five corners in the same run. The sizer splits Rf1 and Rf2 differently from
the bench, and their sum in quadrature lies 8 % over the bench's at tt and
12 % over it at ff_hot.

.. image:: sizer_pareto.png
   :width: 70%

The large-signal check runs last, on the chosen point, because it takes a
transient of all 17 charges at every corner. It solves each mirror unit with
its source resistor, so the output devices' conductance and Mp3's headroom
enter as they do in the circuit.

.. table:: Large-signal check of the chosen point

   =======  =======  ============================  ====================  =====================
   Corner   INL (%)  Smallest branch current (uA)  Quarter of I_bm (uA)  Output at -400 fC (V)
   =======  =======  ============================  ====================  =====================
   tt       0.27     28.1                          13.5                  1.038
   ss_cold  0.37     25.9                          13.4                  1.038
   ss_hot   0.92     20.1                          10.9                  1.037
   ff_hot   0.07     25.9                          13.0                  1.036
   ff_cold  0.16     40.8                          17.6                  1.035
   =======  =======  ============================  ====================  =====================

The branches keep well over a quarter of I_bm everywhere. INL passes the
tool's 0.8 % bound at four corners and misses it at ss_hot, where Mp3 nears
the edge of its headroom at -400 fC with the output near 1.04 V under 1.4 V.
The linearity bench gives 0.91 % there (*The amplifier channel*, section
Linearity), under the specification's 1 %.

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

- No point of the trade meets every target by the model, and its electrical
  choices are narrowed to the point that the benches confirmed. The model's
  gain and margins need calibrating against the benches at this edge.
- The large-signal INL of the chosen point is 0.92 % at ss_hot, over the
  tool's bound.
- The gain model has the mirrors' pole but not the dynamics of the
  low-voltage input loops.
- ENC leaves out the leakage loop's integrator, and the predictions are
  compared with a bench that leaves out the resistors' noise.
- ``make bench-sizer`` timed one sizing run at 35.4 s in the same clone on
  an 8-processor machine, against the 10 s asked. Most of it goes to the
  operating-point solves of the 16 electrical choices and the 10 ratios at
  five corners each, and to the large-signal transients.
- The reference module's mirror chain leaves out the source resistors.

Each of these stands on the project's pending list.
