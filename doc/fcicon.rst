The FCICON core
===============

The core is the symmetric current conveyor of the reference paper
(*A low power, large dynamic range, CMOS amplifier and analog memory for
capacitive sensors*, section III) as the plan
(*arlfrontsizer architecture*, section The amplifier channel) adapts it to
1.5 V. The sizer writes its netlist and its layout's parameter file. Its
reference, its bias network, the leakage loop and a power-on preset sit
inside it. This note describes the core, its operating point and its
layout. The channel's notes give the benches of the channel around it.

Design
------

The detector node ``in`` meets two common-gate input devices. Mni is the
native ``nfet_03v3_nvt`` and Mpi is a ``pfet_01v8_lvt`` in its own n-well,
tied to ``in``, because two LVT devices on their bulk terminals need more
than 1.4 V of gate span at ss_cold. Current sources Mp1 and Mn1 feed the
drains of the pair, nodes A and B. What the pair does not take flows through
the folded cascodes Mpc and Mnc into the mirror inputs Mn2 and Mp2. Branch a
(Mp3 and Mn3, four units each) copies the signal 1:1 to ``outa``. Branch b
(Mp4 and Mn4, one unit each) copies it 1:4 to ``outb`` for the leakage loop.

Each unit of Mp1, Mn1 and the mirrors has its own source resistor of
``res_high_po_0p35`` (R22). The resistor lowers the unit's drain noise toward
4kT/R and makes the unit's current depend on the resistor more than on the
threshold. A probe deck ahead of step 4, which is not a bench of the
project, gave 11800 to 17600 e for the first cut, which had no source
resistors, and 3610 to 4500 e once they were in.
We use ``res_high_po`` there and not ``res_xhigh_po`` for two reasons seen
in ngspice. The voltage term of the ``res_xhigh_po`` model turns negative at
some tens of volts, and with dozens of short ones the DC solver settled on
such false points at ss_cold and in power-up transients. And ngspice gives
the body of ``res_xhigh_po`` no thermal noise, so a bench could not see the
resistors' noise.

A diode-connected mirror input would need its Vgs plus the source drop,
about 1 V at ss_cold, which leaves no room for Mp1 and Mpc above it. The
mirror inputs are therefore low-voltage ones. In the NMOS mirror the
common-gate device Mln holds ``n2`` one Vgs below the gate of Mnc and passes
the current of Mb17 to the mirror gate ``n2_gate``, which settles wherever
Mn2 needs it. The PMOS mirror is its mirror image with Mlp and Mb18.

The pair behaves like a class-AB stack whose current follows the difference
of its two gate voltages, so a replica of the pair at one fifth of its width
sets both gates. Its native half Mrn has its drain held at the level of node
A by the cascode Mrk, whose gate is Mpc's, so that the replica and the pair
see the same drain voltage at every corner. The replica's sinks and sources
come from plain bias lines without source resistors, because a resistor would
cost the sink of the PMOS half its compliance at ss_cold. A native follower,
Mf, holds the replica's middle node at the target of ``in``.

Every mirror ratio is made of repeated unit devices, because the kit's models
are binned in width (R15). The bias units that copy the source units (Mb2,
Mb3, Mb4) are units of the same size with the same resistor. The cascode
legs and the low-voltage biases use half units, a half-width device with a
resistor of twice the length.

.. table:: Devices of the signal path

   =============  ====================================  =============================  =======  ======================
   Device         Type                                  W/L (um)                       Units    Source resistor L (um)
   =============  ====================================  =============================  =======  ======================
   Mni            ``nfet_03v3_nvt``                     92.9/0.5, 10 fingers           1        none
   Mpi            ``pfet_01v8_lvt``                     185.8/0.35, 20 fingers         1        none
   Mp1            ``pfet_01v8_lvt``                     32/2, 4 fingers                7        21.6
   Mn1            ``nfet_01v8_lvt``                     12/2, 2 fingers                7        21.6
   Mpc, Mnc       ``pfet_01v8_lvt``, ``nfet_01v8_lvt``  48/0.35 and 48/0.5, 8 fingers  1 each   none
   Mn2, Mn3, Mn4  ``nfet_01v8_lvt``                     6/2                            4, 4, 1  20
   Mp2, Mp3, Mp4  ``pfet_01v8_lvt``                     16/1, 2 fingers                4, 4, 1  6
   Mln, Mlp       ``nfet_01v8_lvt``, ``pfet_01v8_lvt``  24/0.5 and 24/0.35, 4 fingers  1 each   none
   =============  ====================================  =============================  =======  ======================

Ports
-----

.. table:: Ports of the core, in the order of the subcircuit

   ========  =========  =============================================================
   Port      Direction  Description
   ========  =========  =============================================================
   ``in``    input      detector node, a current input near 0.7 V
   ``outa``  output     branch a, the channel's output through R_L
   ``outb``  output     branch b at a quarter of branch a, sensed by the leakage loop
   ``vref``  input      the output's reference, for the leakage loop and Rbs
   ``vdd``   supply     1.5 V, 1.4 V at the slow corners
   ``vss``   supply     ground and substrate
   ========  =========  =============================================================

Bias network
------------

The reference is threshold-referenced (R16). Mr1, an LVT device of 16/2,
puts its Vgs across ``res_xhigh_po_0p35`` XRr, and the native Mr2 closes the
loop, so the current is near Vth/R. The slow process raises the threshold
while the high resistor corner raises R, and in the operating point below
the current stays within 0.83 to 1.25 of its tt value over the five corners.
The plan's probe of a constant-gm reference gave 0.58 to 1.66 of its tt
current, which would have nearly tripled every current at ff_hot for a core
sized at ss_cold, and that is why we use this one.

In the start-up leg two long PMOS devices in series, Ms1a and Ms1b, pull a
node high, and Ms3 then pulls the reference's PMOS mirror gate down. Once the
reference carries current, Ms2 pulls that node low from ``nbias`` and Ms3
lets go. A PMOS gate capacitor on the reference's drain node (XCr, 24/5 with
two fingers) keeps the Mr1 and Mr2 loop stable. Without it the loop rang near
50 MHz at ff_cold in a power-up probe on 2026-12-22.

From the reference, two degenerated diode legs make the gate lines ``nbias``
for Mn1 and ``pbias`` for Mp1, so both current sources take their current
from one reference through unit mirrors (the plan, section Leakage
compensation). A unit carries twice the reference current. The gates of Mpc
and Mnc come from a half-unit diode with its source resistor plus a resistor
of the same material (Ra and Rb), so that nodes A and B sit one resistor drop
inside the sources' degeneration at every corner. Both cascode gates carry a
MOS bypass capacitor (Cpc, Cnc), because noise on them reaches the signal
through the capacitance of nodes A and B. Mlp's gate taps the chain of Mpc's
gate one resistor (Rc, 40 um) higher, so that Mlp keeps its Vds at ff_hot.
Two plain diode lines, ``nplain`` and ``pplain``, feed the replica, the
follower and the start-up.

Every bias gate in the signal path is filtered. Mp1 and Mn1 see a
``res_xhigh_po_0p35`` of L = 800 um in 40 segments (Rf1, Rf2) and a MOS gate
capacitor of 95.24/20 in four fingers (Cf1, Cf2), and the two replica outputs
see a resistor of L = 200 um (Rf3, Rf4) and a 25 by 25 um MIM capacitor (R4,
R8, R10). The sizer chose the filters' length and capacitance by area at its
noise target (*The sizer*, section The trade). A MOS pseudo-resistor in
place of Rf1 and Rf2 was tried and refused (*The amplifier channel*, section
Gate filters).

Leakage loop
------------

The leakage compensation of the plan (section Leakage compensation) sits in
the core, because it needs the core's bias lines. Branch b drives the sense
resistor Rbs (``res_high_po_0p35`` of 32 um, about 33 kOhm) to ``vref``. A
five-transistor transconductor of long devices (Ma1 to Ma4, with a tail of
two long devices in series, Ma5 and Ma6, on the plain line) compares
``outb`` with ``vref`` and integrates the difference on two MIM capacitors,
Ci and Cj, at node ``lcc``. At the input node two source units Mfp, the same
units as Mp1 on the same gate line, push a fixed current in, and the sink
Mfn (with Rfn of 15 um), whose gate is ``lcc``, takes out what the leakage
and the core's imbalance leave over. The fixed current is about 19 uA at
ss_cold and 29 uA at ff_cold, so the loop covers 10 uA of leakage of either
sign plus the imbalance at every corner (R17).

We first drew the plan's push-pull pair, with a steered PMOS source on
``lcc`` and the sink's gate on a level-shifted copy of ``lcc``. The noise of
the level shift's current sink reached the sink's gate unfiltered, inside
the loop and above its crossover, and the noise bench gave up to 13000 e at
ff_hot with it. The fixed source removed that path. Its units add the noise
of two sixths of Mp1, which the sizer counts.

The loop's integrator adds about 1500 e at ff_hot, because the 25 ns
triangle passes the slow noise of ``lcc`` between the loop's crossover and a
few hundred kHz. That noise grows with the sink's transconductance and falls
with the integrating capacitance and the sense resistor. Rbs and Rfn take it
down, and the halved tail keeps the crossover under 10 kHz. The channel's
notes give the crossover and the range by corner (*The amplifier channel*,
section Leakage loop).

Power-on preset
---------------

At power-up the integrator starts discharged, and the gate filters of Mp1
and Mn1 need some tens of microseconds. The loop alone would leave ``out``
far from ``vref`` when the first samples are read back (R20), so a power-on
timer holds a preset for some tens of microseconds after a fast supply ramp,
such as the benches' 1 us ramp.

Mt1, a long PMOS (0.42/6) on the reference's mirror gate, charges the MIM
capacitor Ct (20 by 20 um). Until the reference runs it carries nothing, so
the timer also covers the reference's own start. An inverter of long devices
(Mi1, Mi2) turns the slow ramp on ``timer`` into ``preset``, and a second one
(Mi3, Mi4) gives ``preset_n``. While ``preset`` is high, the PMOS switch Mw1
shorts Rf1 and the NMOS switch Mw2 shorts Rf2. Each switch is of the type
that the line's voltage leaves a full gate drive, since ``n1_gate`` sits
near 0.9 V and ``p1_gate`` near 0.3 V at ss_cold. At the same time Ma8
connects a second tail device, Ma7 (0.42/1), which speeds up the integrator
about twentyfold, so that ``lcc`` slews to its level and the loop holds
``out`` at ``vref`` at whatever leakage there is. When the timer ends, the
switches open on settled gates and the loop goes on from where it stands.

Once ``timer`` reaches the supply, none of these devices carries current.
The switches are off with no voltage across them, so they add no noise, and
the DC point of every bench has the preset off. The channel's notes give the
power-up results and a hand check of the timer (*The amplifier channel*,
section Power-up).

The preset needs the supply to rise faster than the timer. After a slow
ramp, such as one of 1 ms, or after a short dip of the supply, the timer
follows the supply and the preset is absent or short. ``out`` then settles
at the leakage loop's own slow rate. The specification's start-up row is
defined after a 1 us ramp, and no requirement sets a start-up time after a
slower one.

Operating point
---------------

The bench ``core_op`` drives ``outa`` into an ideal load of R_L's typical
value to ``vref``, with the core's own leakage loop closed. It prints the
node voltages, the branch currents and each stack device's Vds beyond Vdsat.
The extracted netlist numbers its devices finger by finger, so the bench
reads currents and Vdsat from copies of the devices that sit in the bench
itself. Ideal sources give each copy the voltages of the core's own nodes,
and the copies draw nothing from the core or from the supply. The ``xhigh_po``
model has a second DC solution at a few hundred volts, so the bench sets
nodesets on the gate lines. Under mismatch each copy draws its own mismatch,
so in a mismatch run only the node voltages and the supply current are exact.

The tables give the schematic first and the extracted core second. The
extracted figures come from the ``signoff run`` of ``.ci/run`` on a clean
clone of commit 302e6a8 on 2026-12-23, and the schematic's from
``signoff sim signoff/channel.toml core_op --schematic`` on the same commit.
The sizer's reference module reads the first two tables. These runs hold the
step 4 sizes. The sizing of step 5b, with its wider pair, 6 um PMOS mirror
resistors and longer gate filters, has not been run into them. Its headroom
row, which Mlp now misses at ff_hot, is in the channel's notes (*The
amplifier channel*, section Results on the schematic).

.. table:: Nodes in V, schematic / extracted

   ==============  =============  =============  =============  =============  =============
   Node            tt             ss_cold        ss_hot         ff_hot         ff_cold
   ==============  =============  =============  =============  =============  =============
   in              0.785 / 0.785  0.719 / 0.719  0.764 / 0.764  0.853 / 0.853  0.804 / 0.804
   A               0.973 / 0.974  0.969 / 0.971  0.907 / 0.910  1.018 / 1.017  1.036 / 1.034
   B               0.521 / 0.521  0.447 / 0.446  0.477 / 0.476  0.578 / 0.578  0.565 / 0.566
   replica middle  0.781 / 0.781  0.707 / 0.707  0.762 / 0.762  0.860 / 0.860  0.797 / 0.797
   ==============  =============  =============  =============  =============  =============

.. table:: Currents in uA, schematic / extracted

   ============  =============  =============  =============  =============  =============
   Branch        tt             ss_cold        ss_hot         ff_hot         ff_cold
   ============  =============  =============  =============  =============  =============
   Mni           27.9 / 28.3    16.0 / 16.7    24.3 / 25.0    43.0 / 43.0    31.4 / 31.3
   Mpi           29.5 / 29.4    21.2 / 21.8    25.5 / 26.1    43.8 / 42.7    33.7 / 32.6
   Mp1           79.7 / 79.6    67.3 / 67.6    65.9 / 66.0    91.8 / 91.5    99.4 / 98.9
   Mn1           80.5 / 80.5    71.2 / 71.3    66.7 / 66.7    92.0 / 91.8    100.3 / 100.1
   Mpc           51.8 / 51.9    51.3 / 53.0    41.6 / 42.6    48.8 / 47.7    68.0 / 66.3
   Mnc           51.0 / 51.1    50.0 / 50.9    41.2 / 41.8    48.2 / 47.6    66.6 / 65.6
   outa          58.0 / 58.1    56.7 / 56.8    46.8 / 46.8    55.8 / 55.8    75.7 / 75.8
   outb          14.5 / 14.5    14.2 / 14.2    11.7 / 11.7    14.0 / 13.9    18.9 / 18.9
   reference     5.69 / 5.72    5.46 / 5.54    4.74 / 4.80    6.14 / 6.13    7.08 / 7.06
   leakage loop  1.6 / 1.6      5.2 / 5.3      1.2 / 1.3      0.8 / 0.6      2.4 / 2.2
   supply        322.7 / 322.7  290.7 / 290.6  263.9 / 263.7  347.8 / 347.9  410.4 / 410.9
   ============  =============  =============  =============  =============  =============

.. table:: Vds beyond Vdsat and other figures in mV, schematic / extracted

   ===========  =========  ===========  =========  ===========  =========
   Device       tt         ss_cold      ss_hot     ff_hot       ff_cold
   ===========  =========  ===========  =========  ===========  =========
   Mp1          103 / 103  75 / 73      83 / 80    104 / 105    129 / 131
   Mn1          145 / 145  113 / 113    103 / 103  164 / 165    188 / 189
   Mni          134 / 135  211 / 213    77 / 80    99 / 98      192 / 191
   Mpi          192 / 192  224 / 224    208 / 209  176 / 175    177 / 177
   Mpc          281 / 282  384 / 386    246 / 249  251 / 249    315 / 313
   Mnc          492 / 492  547 / 549    444 / 447  504 / 502    544 / 542
   Mn2          105 / 105  52 / 51      78 / 77    172 / 173    130 / 131
   Mp2          106 / 106  75 / 72      98 / 96    112 / 114    111 / 112
   Mn3          390 / 390  407 / 406    400 / 400  412 / 412    375 / 375
   Mp3          332 / 332  269 / 268    242 / 241  410 / 410    420 / 420
   Mn4          388 / 388  408 / 407    399 / 399  407 / 407    374 / 373
   Mp4          333 / 333  268 / 267    243 / 242  415 / 416    422 / 422
   Mln          361 / 361  504 / 505    345 / 346  212 / 211    394 / 394
   Mlp          322 / 323  597 / 599    294 / 296  81 / 80      376 / 375
   outa - vref  3.0 / 3.0  -1.9 / -1.9  2.5 / 2.6  11.2 / 11.2  3.0 / 3.0
   Mrn Vds      198 / 199  272 / 272    154 / 155  169 / 169    242 / 242
   ===========  =========  ===========  =========  ===========  =========

The nodes sit in the plan's windows at ss_cold (section Headroom at 1.4 V)
on both netlists, and the rows ``core_in``, ``core_a``, ``core_b`` and
``core_out`` of the project's own hold them. Extraction moves no node by
more than 3 mV and no current of the signal path by more than 5 %. The
reference is lowest at ss_hot. At ss_cold Mni carries only 16.0 uA against
Mpi's 21.2 uA, because the slow PMOS threshold moves more than the replica
follows, and the leakage loop takes up the difference of 5.2 uA. The
tightest device is Mn2 at ss_cold, 51 mV beyond Vdsat after extraction
against the 50 mV of the project's row ``core_headroom``.

Layout
------

The core's layout script draws the core in Magic from the netlist and the
parameter file, and ``make layout`` writes it to the build folder as GDS.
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
     - Mn3, Mn2 and Mn4 in common-centroid order with a dummy at each
       end, then Mnc, Mln, Cnc, the NMOS bias legs without source
       resistors (Mb6, Mb7, Mb11, Mb13, Mb19) and the integrator's tail
       Ma5 and Ma6
   * - Mn1
     - down
     - the 7 units with a dummy at each end, the NMOS bias legs with
       source resistors (Mb2, Mb3, Mb12, Mb14, Mb18), and in rings of
       their own the sink Mfn, the two source units Mfp and the preset's
       Ma7, Ma8, Mi2, Mi4 and Mw2
   * - input
     - up
     - Mf, Mrn, Mni, Mpi and Mrp inside a p+ guard ring tied to ``vss``,
       and beside it in a ring of their own Mr1, Mr2, the start-up NMOS,
       Md and the resistors Rd, Rr, Ra, Rc and Rb
   * - Mp1
     - down
     - the 7 units with a dummy at each end
   * - PMOS mirror
     - up
     - Mp3, Mp2 and Mp4 in the same order with dummies, then Mpc, Mlp,
       Mb9, Mb17, the PMOS bias legs Mb15, Mb5, Mb8 and Mb10 and the
       replica cascode Mrk
   * - PMOS bias
     - up
     - Mb4, Mb16, Mr3, Mr4, Mb1, Cr, Cpc, the start-up pull-up, the
       preset's Mt1, Mi1, Mi3 and Mw1, and the filter resistors Rf3 and
       Rf4
   * - under PMOS bias
     - down
     - the integrator's pair Ma1 and Ma2 in a p+ ring and its load Ma3
       and Ma4 in an n+ ring
   * - NMOS filter
     - up
     - Cf1 with Cf3, Cf4 and Ct over it, and Rf1
   * - PMOS filter
     - up
     - Cf2 with Ci and Cj over it, Rf2 and Rbs

Each mirror puts half of every group's units left of its centre and the
other half at the mirrored places on the right. Mn3 and Mn2 alternate from
the ends inwards and the single unit of branch b sits in the middle, in the
order 3 2 3 2 4 2 3 2 3, and the PMOS mirror follows the same order.

Every unit with a source resistor has it in a band under the unit, in the
same order and centred in the unit's column. The script finds these pairs
in the netlist as nets that join only a MOS source and one end of a resistor
whose other end is a rail. A metal 2 bar under the unit joins its source
stripes to that end, and the rail end runs on metal 1 straight to the row's
tap ring, so no source net takes a routing track. In the NMOS rows the band
shares the row's p+ ring. In the PMOS rows it lies below the n-well and its
ring, on the substrate, which holds the resistors' bodies at ``vss``.

Each MOS row shares one tap ring on its rail, and the n-well of a PMOS row is
one well. Mpi and Mrp keep their own n-well and ring, tied to ``in`` and to
``mid``. A row routes up or down to a channel, and two rows that face each
other share one, which leaves six channels. A pin leaves on a metal 2 stub up
or a metal 4 stub down to its net's metal 3 track. A net on more than one
channel has a metal 4 spine at the free place nearest to its pins, running
over the rows in between, where only the stubs of the rows that route down
take metal 4. In those rows the gate pin of a long device sits on its first
gate contact, and that of a short one sits 0.6 um left of the device, 1.2 um
from its neighbour. Every net that is no port carries its name as a label on
a track or on its source bar, so the extracted netlist keeps the names that
``benches/core_op.sp`` probes. The ports are labelled pins at the lower end
of their spines, in the order of the subcircuit.

The leakage loop sits in space that the rows left free. Its transconductor
lies in the band under the n-well of the PMOS bias row. Its p+ and n+ rings
route down to the channel below, which the bias row leaves to the PMOS
mirror, so the loop costs that row no height. The feedback pair fills the
right ends of the two NMOS rows that share the lowest channel. Mfp keeps an
n-well and n+ ring of its own there, with Rfp in the band below it as in the
PMOS rows. The native Mfn has a p+ ring of its own, 3 um from the thin-oxide
devices on either side, with Rfn in the band below it. The node ``lcc`` has
a spine from the lowest channel up to Ci.

The gate filter capacitors Cf1 and Cf2 are the largest devices of the core,
with about 1920 um2 of gate each, and each one takes a row of its own. Their
four fingers make each of them 82 um wide, which leaves room beside it for
one filter resistor. The MIM capacitors Cf3, Cf4 and Ct lie over Cf1, and Ci
and Cj over Cf2. Their plates take metal 3 and metal 4, and a row that routes
up has no metal 3 of its own and no metal 4 but the spines, which the script
keeps clear of the capacitors. Their plates keep 1.45 um from the tracks of
the channels above and below, beyond the 1.34 um of rule capm.11. Each
capacitor takes its plates down on metal 4 to the channel under the row. The
bottom plates sit on ``vss`` and shield the gates of Cf1 and Cf2 below them.

Ci is 30 um square and taller than a filter row, so it raises the row that
carries it by about 4.6 um. Over Cf1 beside Cf3 and Cf4 it would have left
the six spines that cross that row too few gaps between the plates. The PMOS
filter row therefore routes up to a channel of its own at the top, and Ci
lies over Cf2, where only the four nets of that channel cross and their
spines find room beside it. In the extraction of the run below, the wiring
of ``lcc`` adds 174 fF to ``vss``, about 5 % of Ci and Cj together, and
couples at most 11 fF to any other net (``vgp``).

Magic's extraction gives a bent resistor another length than the sum of its
segments. ``make resistor-lengths`` draws both resistor types with 2 and 4
segments, extracts them and compares the lengths with the script's
correction. A ``res_xhigh_po_0p35`` extracts 1.07 um plus 0.13 um a segment
longer than drawn. A ``res_high_po_0p35`` extracts 4.29 um less 0.13 um a
segment shorter, because its generator lays the end contacts 2.16 um into
the first and last segment. The script corrects the segments by these
amounts, so that each resistor matches its netlist length within 0.4 %. The
high_po figure holds for segments of 3 um or more, and the script refuses
shorter ones. Every resistor has an even count of segments, which puts both
of its ends at its foot.

.. table:: Layout figures from the signoff run of .ci/run on commit 15ef80a, 2026-12-23

   =======================  =============================
   Figure                   Value
   =======================  =============================
   DRC, LVS and extraction  pass, 153 devices and 6 ports
   area of the core         31561 um2
   wiring capacitance       3184 fF
   =======================  =============================

.. image:: fcicon_layout.png
   :width: 50%

The NMOS mirror row, with the integrator's long tail devices, sets the
width. The core's GDS of the same run is 124.5 um wide and 253.6 um high.
The power-on preset's devices fill free ends of the Mn1 and PMOS bias rows
and Ct lies over Cf1, so nearly all the area that the preset added is the
height of the channel tracks for ``timer``, ``preset`` and ``preset_n``. The
channels give every net a track of its own, and the core alone exceeds the
specification's channel area of 0.02 mm2 before R_L.

Open points
-----------

- The core alone is over the channel's area. A channel that put nets with
  separate spans on one track is the next step in area (the plan, section
  Area), with the filters' choice by area.
- The supply current is over the stretch row, and every current scales with
  the reference (*The amplifier channel*, section Operating point).
