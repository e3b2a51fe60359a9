The FCICON core
===============

The core is the symmetric current conveyor of the reference paper
(*A low power, large dynamic range, CMOS amplifier and analog memory for
capacitive sensors*, section III) as the plan
(*arlfrontsizer architecture*, section The amplifier channel) adapts it to
1.5 V. Its netlist is written by the sizer from the chosen sizing. Since the
review's R22 every current source and mirror carries a source resistor, and
the mirrors have low-voltage inputs. The sections Design, Bias network and
The R22 core describe this core. The sections from Operating point on still
give the figures of the first cut, which this core replaced, until their
runs are repeated. Each of them says so.

Design
------

The detector node ``in`` meets two common-gate input devices. Mni is the
native ``nfet_03v3_nvt`` and Mpi is a ``pfet_01v8_lvt`` in its own n-well,
tied to ``in``, because two LVT devices on their bulk terminals need more than
1.4 V of gate span at ss_cold. Current sources Mp1 and Mn1 feed the drains of
the pair, nodes A and B. What the pair does not take flows through the folded
cascodes Mpc and Mnc into the mirror inputs Mn2 and Mp2. Branch a (Mp3 and
Mn3, four units each) copies the signal 1:1 to ``outa``. Branch b (Mp4 and
Mn4, one unit each) copies it 1:4 to ``outb`` for the leakage loop.

Each unit of Mp1, Mn1 and the mirrors has its own source resistor of
``res_high_po_0p35`` (R22). The resistor lowers the unit's drain noise toward
4kT/R and makes the unit's current depend on the resistor more than on the
threshold. We use ``res_high_po`` there and not ``res_xhigh_po`` for two
reasons seen in ngspice. The voltage term of the ``res_xhigh_po`` model turns
negative at some tens of volts, and with dozens of short ones the DC solver
settled on such false points at ss_cold and in power-up transients. And
ngspice gives the body of ``res_xhigh_po`` no thermal noise at all, so a
bench could not see the resistors' noise.

A diode-connected mirror input would need its Vgs plus the source drop, about
1 V at ss_cold, which leaves no room for Mp1 and Mpc above it. The mirror
inputs are therefore low-voltage ones. In the NMOS mirror the common-gate
device Mln holds ``n2`` one Vgs below the gate of Mnc and passes the current
of Mb17 to the mirror gate ``n2_gate``, which settles wherever Mn2 needs it.
The PMOS mirror is its mirror image with Mlp and Mb18. We expect the mirror's
pole near a diode's, because the loop through Mln closes at the gate
capacitance. The pulse bench of step 4 will measure it.

The pair behaves like a class-AB stack whose current follows the difference
of its two gate voltages, so a replica of the pair at one fifth of its width
sets both gates. Its native half Mrn has its drain held at the level of node A
by the cascode Mrk, whose gate is Mpc's, so that the replica and the pair see
the same drain voltage at every corner. The replica's sinks and sources come
from plain bias lines without source resistors, because a resistor would
cost the sink of the PMOS half its compliance at ss_cold. A native follower,
Mf, holds the replica's middle node at the target of ``in``.

Every mirror ratio is made of repeated unit devices, because the kit's models
are binned in width (R15). The bias units that copy the source units (Mb2,
Mb3, Mb4) are units of the same size with the same resistor. The cascode
legs and the low-voltage biases use half units, a half-width device with a
resistor of twice the length.

.. list-table:: Devices of the signal path
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Units
     - Source resistor L (um)
   * - Mni
     - ``nfet_03v3_nvt``
     - 60/0.5, 10 fingers
     - 1
     - none
   * - Mpi
     - ``pfet_01v8_lvt``
     - 120/0.35, 20 fingers
     - 1
     - none
   * - Mp1
     - ``pfet_01v8_lvt``
     - 32/2, 4 fingers
     - 7
     - 21.6
   * - Mn1
     - ``nfet_01v8_lvt``
     - 12/2, 2 fingers
     - 7
     - 21.6
   * - Mpc, Mnc
     - ``pfet_01v8_lvt``, ``nfet_01v8_lvt``
     - 48/0.35 and 48/0.5, 8 fingers
     - 1 each
     - none
   * - Mn2, Mn3, Mn4
     - ``nfet_01v8_lvt``
     - 6/2
     - 4, 4, 1
     - 20
   * - Mp2, Mp3, Mp4
     - ``pfet_01v8_lvt``
     - 16/1, 2 fingers
     - 4, 4, 1
     - 8
   * - Mln, Mlp
     - ``nfet_01v8_lvt``, ``pfet_01v8_lvt``
     - 24/0.5 and 24/0.35, 4 fingers
     - 1 each
     - none

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - detector node, a current input near 0.7 V
   * - outa
     - output
     - branch a, the channel's output through R_L
   * - outb
     - output
     - branch b at a quarter of branch a, sensed by the leakage loop
   * - vref
     - input
     - the output's reference, 0.86 V, for the leakage loop and its sense
       resistor
   * - vdd
     - supply
     - 1.5 V, 1.4 V at the slow corners
   * - vss
     - supply
     - ground and substrate

Bias network
------------

The reference is threshold-referenced (R16). Mr1, an LVT device of 16/2, puts
its Vgs across ``res_xhigh_po_0p35`` XRr, and the native Mr2 closes the loop,
so the current is near Vth/R. The slow process raises the threshold while the
high resistor corner raises R, and the current stays within 0.83 to 1.25 of
its tt value over the five corners. In the start-up leg two long PMOS devices
in series, Ms1a and Ms1b, pull a node high, and Ms3 then pulls the reference's
PMOS mirror gate down. Once the reference carries current, Ms2 pulls that node
low from ``nbias`` and Ms3 lets go. A PMOS gate capacitor on the reference's
drain node (XCr, 24/5 with two fingers) is needed for stability. Without it
the Mr1 and Mr2 loop rang near 50 MHz at ff_cold in a power-up transient probe
on 2026-12-22, and with it all five corners settled.

From the reference, two degenerated diode legs make the gate lines ``nbias``
for Mn1 and ``pbias`` for Mp1, so both current sources take their current
from one reference through unit mirrors (the plan, section Leakage
compensation). A unit carries twice the reference current. The gates of Mpc
and Mnc come from a half-unit diode with its source resistor plus a resistor
of the same material (Ra and Rb), so that nodes A and B sit one resistor drop
inside the sources' degeneration at every corner. Both cascode gates carry a
MOS bypass capacitor (Cpc, Cnc), because noise on them reaches the signal
through the capacitance of nodes A and B. Two plain diode lines, ``nplain``
and ``pplain``, feed the replica, the follower and the start-up. Every bias
gate in the signal path is filtered. Mp1 and Mn1 see a ``res_xhigh_po_0p35``
of L = 200 um and a MOS gate capacitor of 96/20, and the two replica outputs
see the same resistor and a 25 by 25 um MIM capacitor (R4, R8, R10). The
gate capacitors are that large because each filter leaves kT/C of its line
on the gate below its corner, which the sizer's notes explain. Mlp's gate
taps the chain of Mpc's gate one resistor (Rc, 40 um) higher, so that Mlp
keeps its VDS at ff_hot.

Leakage loop
------------

The leakage compensation of the plan (section Leakage compensation) sits in
the core, because it needs the core's bias lines. Branch b drives the sense
resistor Rbs of about 33 kOhm to ``vref``. A five-transistor transconductor of
long devices (Ma1 to Ma4, with a tail of two long devices in series, Ma5 and
Ma6, on the plain line) compares ``outb`` with ``vref`` and integrates the
difference on two MIM capacitors, Ci and Cj, at node ``lcc``. At the input
node two source units Mfp, the same units as Mp1 on the same gate line,
push a fixed current in, and the sink Mfn, whose gate is ``lcc``, takes out
what the leakage and the core's imbalance leave over. Both carry source
resistors. The fixed current is about 20 uA at ss_cold and 30 uA at
ff_cold, so the loop covers 10 uA of leakage of either sign plus the
imbalance at every corner (R17).

We first drew the plan's push-pull pair, with a steered PMOS source on
``lcc`` and the sink's gate on a level-shifted copy of ``lcc``. The noise of
the level shift's current sink reached the sink's gate unfiltered, inside the
loop and above its crossover, and the noise bench gave up to 13000 e at
ff_hot with it. With the fixed source the same bench gives 3790 to 4650 e.
The source units add the noise of two sixths of Mp1, which the sizer counts.

The loop's integrator adds about 1500 e at ff_hot, because the 25 ns
triangle passes the slow noise of ``lcc`` between the loop's crossover and a
few hundred kHz. That noise grows with the sink's transconductance and falls
with the integrating capacitance and the sense resistor, so Rbs is 32 um
(about 33 kOhm) and Rfn 15 um, with the halved tail keeping the crossover at
2.2 to 8.2 kHz over the corners and leakage.

Power-on preset
---------------

At power-up the integrator starts discharged, and the gate filters of Mp1
and Mn1 need some tens of microseconds. The loop alone would leave ``out``
far from ``vref`` when the first samples are read back (R20). A power-on
timer therefore holds a preset for the first 14 to 32 us after the supply
ramp.

Mt1, a long PMOS on the reference's mirror gate, charges the MIM capacitor Ct
(20 by 20 um) with about 26 nA at tt, by the hand estimate in the channel's
notes. Until the reference runs it carries
nothing, so the timer also covers the reference's own start. An inverter of
long devices (Mi1, Mi2) turns the slow ramp on ``timer`` into ``preset``,
and a second one (Mi3, Mi4) gives ``preset_n``. While ``preset`` is high,
the PMOS switch Mw1 shorts Rf1 and the NMOS switch Mw2 shorts Rf2. Each
switch is of the type that the line's voltage leaves a full gate drive, since
``n1_gate`` sits near 0.9 V and ``p1_gate`` near 0.3 V at ss_cold. At the
same time Ma8 connects a second tail device, Ma7 (0.42/1), which speeds up
the integrator about twentyfold, so that ``lcc`` slews to its level within
about 20 us and the loop holds ``out`` at ``vref`` at whatever leakage there
is. When the timer ends, the switches open on settled gates and the loop
goes on from where it stands.

Once ``timer`` reaches the supply, none of these devices carries current.
The switches are off with no voltage across them, so they add no noise, and
the DC point of every bench has the preset off. The channel's notes give
the power-up results.

The R22 core
------------

``signoff sim signoff/channel.toml core_op --schematic`` on 2026-12-22 gave
these figures, with ``vref`` at 0.85 V, before the leakage loop moved into
the core and before the sizer's final choice of ``vref`` at 0.86 V and R_L of
15 kOhm. The channel's notes hold the current rows. Every row of the project's own configuration passed
on the schematic, with the smallest margin beyond Vdsat 54 mV, at ss_cold.

.. list-table:: Operating point of the R22 core on the schematic
   :header-rows: 1

   * - Corner
     - ``in`` (V)
     - A (V)
     - B (V)
     - Mp1 (uA)
     - Mn1 (uA)
     - Mni (uA)
     - Supply (uA)
   * - tt
     - 0.785
     - 0.973
     - 0.520
     - 79.7
     - 80.5
     - 28.0
     - 299
   * - ss_cold
     - 0.719
     - 0.969
     - 0.446
     - 67.3
     - 71.2
     - 16.2
     - 271
   * - ss_hot
     - 0.764
     - 0.907
     - 0.476
     - 65.9
     - 66.7
     - 24.3
     - 245
   * - ff_hot
     - 0.854
     - 1.019
     - 0.577
     - 91.8
     - 92.0
     - 42.8
     - 321
   * - ff_cold
     - 0.804
     - 1.036
     - 0.564
     - 99.4
     - 100.3
     - 31.5
     - 381

A probe deck of the core with an ideal 16.5 kOhm load, 1.09 pF at ``outa``,
a frozen ideal leakage loop, the 4 fC detector pulse and the 25 ns triangle
built of delay lines (the plan's noise bench, ahead of step 4) gave 1.69 to
1.82 mV at 4 fC and 3610 to 4500 e over the five corners. The first cut gave
11800 to 17600 e in the same deck. This probe is not a bench of the project,
and its figures leave out the thermal noise of the ``res_xhigh_po`` filter
resistors, which ngspice does not simulate. The sizer's notes estimate that
noise at 1200 to 1500 e.

Operating point
---------------

This section gives the first cut's figures. The R22 core's are in the
section above, and the mismatch run is not repeated yet.

The bench ``core_op`` holds ``outa`` at ``vref`` = 0.92 V through an ideal
16 kOhm load and closes an ideal, range-limited leakage loop from ``outb`` to
``in``. It prints the node voltages, the branch currents and each stack
device's Vds beyond Vdsat. The extracted netlist numbers its devices finger
by finger, so the bench reads currents and Vdsat from copies of the devices
that sit in the bench itself. Ideal sources give each copy the voltages of
the core's own nodes, and the copies draw nothing from the core or from the
supply. On the schematic the copies give the same figures as probes inside
the core, to the printed precision. The ``xhigh_po`` model has a second DC
solution at a few hundred volts, so the bench sets nodesets on the gate
lines.

The tables give the schematic first and the extracted netlist second. The
schematic's figures come from ``signoff sim signoff/channel.toml core_op
--schematic`` and the extracted ones from ``signoff run
signoff/channel.toml``, both run on 2026-12-22 on the first cut's layout,
before the source resistors of R22.

.. list-table:: Nodes in V, schematic / extracted
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - in
     - 0.754 / 0.754
     - 0.691 / 0.692
     - 0.738 / 0.738
     - 0.821 / 0.821
     - 0.767 / 0.767
   * - A
     - 1.034 / 1.034
     - 1.054 / 1.057
     - 0.982 / 0.985
     - 1.007 / 1.005
     - 1.096 / 1.094
   * - B
     - 0.423 / 0.423
     - 0.172 / 0.171
     - 0.379 / 0.378
     - 0.662 / 0.663
     - 0.448 / 0.449
   * - replica middle
     - 0.754 / 0.754
     - 0.695 / 0.696
     - 0.738 / 0.738
     - 0.819 / 0.819
     - 0.767 / 0.768

.. list-table:: Output and replica in mV, schematic / extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - outa minus vref
     - -0.16 / -0.16
     - -0.21 / -0.21
     - -0.11 / -0.11
     - -0.18 / -0.18
     - -0.31 / -0.30
   * - Mrn Vds
     - 226 / 227
     - 351 / 353
     - 177 / 178
     - 122 / 122
     - 293 / 293

All nodes sit in the plan's windows at ss_cold (section Headroom at 1.4 V),
on both netlists. Signoff's rows ``core_in``, ``core_a``, ``core_b`` and
``core_out`` hold them as rows of the project's own. Node B at ss_cold is
21 mV above its floor of 0.15 V after extraction.

.. list-table:: Currents in uA, schematic / extracted
   :header-rows: 1

   * - Branch
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Mni
     - 34.1 / 34.6
     - 27.5 / 28.7
     - 29.8 / 30.6
     - 41.9 / 41.8
     - 39.7 / 39.6
   * - Mpi
     - 30.9 / 30.7
     - 23.8 / 24.4
     - 27.5 / 28.0
     - 38.1 / 37.1
     - 34.8 / 33.7
   * - Mp1
     - 86.7 / 86.7
     - 73.2 / 73.2
     - 70.7 / 70.7
     - 102.0 / 101.9
     - 109.7 / 109.6
   * - Mn1
     - 84.8 / 84.7
     - 71.7 / 71.6
     - 69.7 / 69.7
     - 98.8 / 98.7
     - 106.3 / 106.2
   * - Mpc
     - 52.6 / 52.7
     - 45.7 / 47.5
     - 41.0 / 42.2
     - 60.1 / 58.8
     - 70.1 / 68.1
   * - Mnc
     - 53.9 / 54.0
     - 47.9 / 49.0
     - 42.2 / 43.1
     - 60.7 / 59.8
     - 71.5 / 70.2
   * - outa
     - 53.4 / 53.5
     - 46.6 / 46.9
     - 41.7 / 41.9
     - 61.0 / 60.9
     - 71.1 / 70.9
   * - outb
     - 13.4 / 13.4
     - 11.6 / 11.7
     - 10.4 / 10.5
     - 15.3 / 15.2
     - 17.8 / 17.7
   * - reference
     - 5.69 / 5.72
     - 5.46 / 5.54
     - 4.74 / 4.80
     - 6.14 / 6.13
     - 7.08 / 7.06
   * - leakage loop
     - -3.2 / -3.2
     - -3.7 / -3.7
     - -2.3 / -2.3
     - -3.7 / -3.7
     - -4.9 / -4.8
   * - supply
     - 276.4 / 276.6
     - 239.0 / 239.7
     - 221.6 / 222.2
     - 318.8 / 318.3
     - 357.2 / 356.6

The reference is lowest at ss_hot, at 0.83 of its tt value. There the input
devices carry 29.8 and 27.5 uA and the cascode branches 41.0 and 42.2 uA on
the schematic, which meets the first cut's 25 uA and 40 uA. At ss_cold Mpi
carries 23.8 uA, because the slow PMOS threshold moves more than the replica
follows. The sizer sizes the currents at the reference's lowest corner from
the tables and will have to cover this case as well. The leakage loop takes
up the imbalance of Mp1 and Mn1, which is 2.3 to 4.9 uA. Extraction moves the
branch currents by up to 5 %, and most at the slow corners in the input
devices and the cascode branches.

.. list-table:: Vds beyond Vdsat in mV, schematic / extracted
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Mp1
     - 231 / 231
     - 171 / 168
     - 185 / 182
     - 299 / 300
     - 272 / 274
   * - Mn1
     - 309 / 309
     - 86 / 85
     - 254 / 253
     - 523 / 524
     - 351 / 352
   * - Mni
     - 228 / 228
     - 324 / 325
     - 180 / 182
     - 121 / 120
     - 290 / 288
   * - Mpi
     - 260 / 261
     - 474 / 475
     - 280 / 281
     - 54 / 54
     - 260 / 259
   * - Mpc
     - 238 / 238
     - 270 / 270
     - 201 / 201
     - 190 / 190
     - 288 / 287
   * - Mnc
     - 271 / 271
     - 284 / 284
     - 245 / 245
     - 254 / 254
     - 305 / 305
   * - Mn2
     - 491 / 491
     - 559 / 559
     - 458 / 458
     - 434 / 434
     - 534 / 534
   * - Mp2
     - 485 / 486
     - 702 / 703
     - 453 / 453
     - 288 / 288
     - 537 / 537
   * - Mn3
     - 732 / 732
     - 778 / 778
     - 720 / 719
     - 690 / 691
     - 753 / 753
   * - Mp3
     - 339 / 338
     - 298 / 297
     - 245 / 244
     - 381 / 381
     - 437 / 437
   * - Mn4
     - 731 / 730
     - 776 / 776
     - 719 / 718
     - 689 / 689
     - 751 / 751
   * - Mp4
     - 340 / 340
     - 300 / 299
     - 246 / 245
     - 383 / 383
     - 439 / 440

Every device keeps at least 50 mV, the bound of the project's row
``core_headroom``. The tightest are Mn1 at ss_cold (85 mV after extraction)
and Mpi at ff_hot (54 mV), where the input node rises to 0.82 V and node B to
0.66 V.

Mismatch
--------

Thirty fixed-seed mismatch samples at tt came from
``signoff sim signoff/channel.toml core_op --schematic --samples 30 --corner tt``,
run on 2026-12-22. The statistics below are over the 30 samples. Each copy
in the bench draws its own mismatch, so in this run only the node voltages
and the supply current are exact, and the margins are those of a device of
the same kind at the same bias.

.. list-table:: Mismatch at tt, 30 samples
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range
   * - outa minus vref (mV)
     - -2.0
     - 21.4
     - -48.1 to 39.9
   * - leakage loop (uA)
     - -4.0
     - 2.6
     - -9.9 to 0.8
   * - in (V)
     - 0.756
     - 0.011
     - 0.740 to 0.786
   * - smallest Vds beyond Vdsat (mV)
     - 203
     - 23
     - 137 to 229
   * - supply (uA)
     - 278
     - 11.9
     - 258 to 304

The spread of ``outa`` comes mostly from branch b, whose single unit mirrors
set ``outb``, which the leakage loop holds at ``vref``. Branch a then carries
the mismatch between the two branches into R_L. Its three sigma, about
64 mV, comes off the output range that +/-400 fC may use (S3), and the
linearity bench of step 4 has to show the swing with that margin taken off.
The loop's largest standing current, 9.9 uA, also comes out of its range,
which the leakage bench's ``lcc_margin_ua`` row judges (R17).

Layout
------

The layout is drawn in Magic by the core's layout script from the netlist and
the parameter file, and ``make layout`` writes it to the build folder as GDS.
Every device comes from the kit's generators, and the rows take their units
from the netlist's instance names, so that new sizes or unit counts need no
change to the script. The rows run from the bottom as follows.

.. list-table:: Rows of the layout, bottom to top
   :header-rows: 1

   * - Row
     - Routes
     - Devices
   * - NMOS mirror
     - up
     - Mn3, Mn2 and Mn4 in common-centroid order with a dummy at each end,
       then Mnc, Mln, the bypass capacitor Cnc, the NMOS bias legs without
       source resistors, Mb6, Mb7, Mb11, Mb13 and Mb19, and the integrator's
       tail Ma5 and Ma6
   * - Mn1
     - down
     - the 7 units with a dummy at each end, then the NMOS bias legs with
       source resistors, Mb2, Mb3, Mb12, Mb14 and Mb18, and in rings of
       their own the loop's sink Mfn, its two source units Mfp, and the
       preset's NMOS devices Ma7, Ma8, Mi2, Mi4 and Mw2
   * - input
     - up
     - Mf, Mrn, Mni, Mpi and Mrp inside a p+ guard ring tied to ``vss``, and
       beside it in a ring of their own the reference's Mr1 and Mr2, the
       start-up NMOS, Md and the resistors Rd, Rr, Ra, Rc and Rb
   * - Mp1
     - down
     - the 7 units with a dummy at each end
   * - PMOS mirror
     - up
     - Mp3, Mp2 and Mp4 in the same order with dummies, then Mpc, Mlp, Mb9,
       Mb17, the PMOS bias legs Mb15, Mb5, Mb8 and Mb10 and the replica
       cascode Mrk
   * - PMOS bias
     - up
     - Mb4 and Mb16, the reference's Mr3 and Mr4, Mb1, the capacitors Cr and
       Cpc, the start-up pull-up and the preset's PMOS devices Mt1, Mi1, Mi3
       and Mw1, and beside them the filter resistors Rf3 and Rf4
   * - nested under PMOS bias
     - down
     - the integrator's input pair Ma1 and Ma2 in a p+ ring and its load
       Ma3 and Ma4 in an n+ ring
   * - NMOS filter
     - up
     - the gate filter capacitor Cf1 with the MIM capacitors Cf3, Cf4 and
       the timer's Ct over it, and the filter resistor Rf1
   * - PMOS filter
     - up
     - the gate filter capacitor Cf2 with the integrator capacitors Ci and Cj
       over it, and the filter resistor Rf2 and the sense resistor Rbs

Each mirror puts half of every group's units left of its centre and the
other half at the mirrored places on the right. Mn3 and Mn2 alternate from
the ends inwards and the single unit of branch b sits in the middle, in the
order 3 2 3 2 4 2 3 2 3, and the PMOS mirror follows the same order.

Every unit with a source resistor has it in a band under the unit, in the
same order and centred in the unit's column. The script finds these pairs in
the netlist as nets that join only a MOS source and one end of a resistor
whose other end is a rail. A metal 2 bar under the unit joins its source
stripes to that end, and the rail end runs on metal 1 straight to the row's
tap ring, so no source net takes a routing track. In the NMOS rows the band
shares the row's p+ ring. In the PMOS rows it lies below the n-well and its
ring, on the substrate, which holds the resistors' bodies at ``vss``.

Each MOS row shares one tap ring on its rail, and the n-well of a PMOS row
is one well. Mpi and Mrp keep their own n-well and ring, tied to ``in`` and
to ``mid``. A row routes up or down to a channel, and two rows that face each
other share one, which leaves six channels. A pin leaves on a metal 2 stub
up or a metal 4 stub down to its net's metal 3 track. A net on more than one
channel has a metal 4 spine at the free place nearest to its pins, running
over the rows in between, where only the stubs of the rows that route down
take metal 4. In those rows the gate pin of a long device sits on its first
gate contact, and that of a short one sits 0.6 um left of the device, 1.2 um
from its neighbour. Every net that is no port carries its name as a label on
a track or on its source bar, so the extracted netlist keeps the names that
``benches/core_op.sp`` probes. The ports are labelled pins at the lower end
of their spines, in the order of the subcircuit.

.. list-table:: Ports of the core
   :header-rows: 1

   * - Port
     - Net
   * - 1
     - ``in``, the detector node
   * - 2
     - ``outa``, the output of branch a into R_L
   * - 3
     - ``outb``, the output of branch b, which Rbs takes to ``vref``
   * - 4
     - ``vref``, the reference of the leakage loop
   * - 5
     - ``vdd``
   * - 6
     - ``vss``

The leakage loop sits in space that the rows left free. Its transconductor
lies in the band under the n-well of the PMOS bias row, which held only the
two source resistors of Mb4 and Mb16 at its left end. Its p+ and n+ rings
route down to the channel below, which the bias row leaves to the PMOS
mirror, so the loop costs that row no height. The feedback pair and its
level shift fill the right ends of the two NMOS rows that share the lowest
channel. Mfp keeps an n-well and n+ ring of its own there, with Rfp in the
band below it as in the PMOS rows. The native Mfn has a p+ ring of its own,
3 um from the thin-oxide devices on either side, with Rfn in the band below
it. The loop adds five tracks to the lowest channel and five to the channel
over the PMOS mirror, and its node ``lcc`` has a spine from the lowest
channel up to Ci.

Magic's extraction gives a bent resistor another length than the sum of its
segments. ``make resistor-lengths`` draws both resistor types with 2 and 4
segments, extracts them and compares the lengths with the script's
correction. A ``res_xhigh_po_0p35`` extracts 1.07 um plus 0.13 um a segment
longer than drawn. A ``res_high_po_0p35`` extracts 4.29 um less 0.13 um a
segment shorter, because its generator lays the end contacts 2.16 um into the
first and last segment. The script corrects the segments by these amounts,
so that each resistor matches its netlist length within 0.4 %. The high_po
figure holds for segments of 3 um or more, and the script refuses shorter
ones. Every resistor has an even count of segments, which puts both of its
ends at its foot.

.. list-table:: Layout figures from ``signoff run signoff/channel.toml --only drc,lvs,pex``, 2026-12-23, with the power-on preset
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, LVS and extraction
     - pass, 153 devices and 6 ports
   * - area of the core
     - 31561 um2
   * - wiring capacitance
     - 3184 fF

.. image:: fcicon_layout.png
   :width: 50%

The gate filter capacitors Cf1 and Cf2 are the largest devices of the core,
with about 1920 um2 of gate each, and each one takes a row of its own. Their
four fingers make each of them 82 um wide, which leaves room beside it for one
filter resistor. The bias devices, the loop's devices and the other two
filter resistors fill the mirror and bias rows, and the NMOS mirror row,
123 um wide with the integrator's long tail devices, sets the width.

The MIM capacitors Cf3, Cf4 and Ct lie over Cf1, and Ci and Cj over Cf2. Their
plates take metal 3 and metal 4, and a row that routes up has no metal 3 of
its own and no metal 4 but the spines, which the script keeps clear of the
capacitors. Their plates keep 1.45 um from the tracks of the channels above
and below, beyond the 1.34 um of rule capm.11. Each capacitor takes its plates
down on metal 4 to the channel under the row. The bottom plates sit on ``vss``
and shield the gates of Cf1 and Cf2 below them. The extraction gives
``n1_gate`` 0.12 pF of wiring capacitance to ``vss`` in all, little beside the
gate capacitance of Cf1.

Ci is 30 um square and taller than a filter row, so it raises the row that
carries it by about 4.6 um. Over Cf1 beside Cf3 and Cf4 it would have left the
six spines that cross that row too few gaps between the plates, and two of
them would have gone round the right edge of the core. The PMOS filter row
therefore routes up to a channel of its own at the top, and Ci lies over Cf2.
Only the four nets of that channel cross this row, and their spines find room
beside Ci. Its plates go down to the channel between the two filter rows. The
wiring of ``lcc`` adds 92 fF to ``vss``, about 5 % of Ci, and couples less
than 10 fF to any other net.

The core is 124 um wide and 254 um high. The power-on preset added 648 um2
to the 30913 um2 of the core before it. Its devices fill free ends of the
Mn1 and PMOS bias rows and Ct lies over Cf1, so nearly all of that is the
height of the channel tracks for ``timer``, ``preset`` and ``preset_n``. The
channels give every net a track of its own, and a channel that put nets with
separate spans on one track would be the next step in area. The core alone
exceeds the specification's channel area of 0.02 mm2, before R_L.

Open points
-----------

The supply current is 221 to 357 uA, above the plan's estimate of 180 uA and
the specification's stretch bound of 150 uA. The bias legs, the reference and
the replica take about 70 uA of it at tt, and every current scales with the
reference. The sizer's step revisits the bias legs.

The first cut has no source degeneration. The noise row needs it (R22), and
the sizer adds it with the low-voltage mirror inputs.
