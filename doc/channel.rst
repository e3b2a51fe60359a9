The amplifier channel
=====================

The channel is the FCICON core with its load. The plan
(*arlfrontsizer architecture*, section The amplifier channel) describes how
the detector current passes through the core and is shaped at its output,
and the core's notes (*The FCICON core*) describe the core itself. This note
describes the channel as the sizer writes it, the benches that measure it
and their results on the schematic.

Design
------

The sizer writes ``design/channel.spice``. It holds the core ``fcicon``,
whose own reference, leakage loop and power-on preset sit inside it, the
load resistor R_L and a MIM output capacitor. R_L is a
``res_xhigh_po_0p35`` of 15 kOhm from ``out`` to ``vref``. With the bench's
``cload`` the output capacitor of 18.7 by 18.7 um makes the output pole near
18 ns that shapes the pulse. Branch b of the core stays inside the channel
and feeds the leakage loop.

The channel inverts. Positive charge into ``in`` makes ``out`` fall below
``vref``, and every bench reads the output with that sign.

.. table:: Ports of the channel

   ================  =========  ========================================================================
   Port              Direction  Description
   ================  =========  ========================================================================
   ``in``            input      detector node
   ``out``           output     branch a across R_L, to the column's write bus
   ``vref``          input      reference of the output and of the leakage loop, 0.86 V (the sizer's choice)
   ``vdd``, ``vss``  supply     1.5 V and ground
   ================  =========  ========================================================================

Results on the schematic
------------------------

The ``signoff run`` of ``.ci/run`` on a clean clone of commit 5f1901c on
2026-12-23 gave the rows below on the schematic. That commit holds the
sizing of step 5b (*The sizer*, section The trade). The tables by corner in
the sections from Benches on come from the same kind of run on commit
15ef80a, which held the step 4 sizes, unless a table names 5f1901c. The
channel has no layout yet, so signoff holds each of its rows on the pending
list with the schematic's figure. The core's own rows are in the
core's notes (*The FCICON core*, section Operating point), except the
headroom row, which the same run missed at ff_hot (41.5 mV on Mlp against
50 mV).

.. table:: The channel's rows on the schematic over the five corners

   ==================================  =====================  ===================  =================
   Row                                 Limit                  Worst                Range
   ==================================  =====================  ===================  =================
   gain at +4 fC and -4 fC             at least 1.5 mV        1.669 mV (ss_hot)    1.669 to 1.779 mV
   peaking time                        at most 25 ns          19.5 ns (ss_hot)     13.6 to 19.5 ns
   ENC                                 at most 5000 e         4924 e (ff_hot)      4088 to 4924 e
   ENC, stretch row                    at most 2500 e         missed               4088 to 4924 e
   INL                                 at most 1 %            0.61 % (ss_hot)      0.017 to 0.61 %
   gain change with 10 uA of leakage   at most 5 %            0.054 % (ss_hot)     0.024 to 0.054 %
   reference 20 us after power-up      at most 2 %            8e-5 % (ff_cold)     2e-5 to 8e-5 %
   supply current, stretch row         at most 150 uA         missed               262 to 409 uA
   prediction of Ri, Ro, gain and ENC  within 25 %            20.7 % (Ro, ss_hot)  2.6 to 20.7 %
   output at -400 fC                   at most 1.16 V         1.044 V (ff_hot)     1.027 to 1.044 V
   output at +400 fC                   at least 0.68 V        0.686 V (ff_cold)    0.686 to 0.695 V
   least current of Mp2 and Mn2        at least 0.25 of rest  0.62 (Mn2, ss_cold)  0.62 to 0.76
   out - vref, 30 samples at tt        within 60 mV           -29.1 mV             -29.1 to 26.4 mV
   leakage range left (R17)            at least 0             6.7 uA (ss_cold)     6.7 to 18.6 uA
   loop crossover                      at most 10 kHz         8.18 kHz (ff_cold)   2.17 to 8.18 kHz
   out 100 us after power-up (R20)     at most 15 mV          9.4 mV (ff_hot)      1.7 to 9.4 mV
   Mn1 and Mp1 against diode legs      within 1 %             0.066 % (Mp1)        -0.043 to 0.066 %
   ==================================  =====================  ===================  =================

Against the step 4 channel, ENC fell by 61 e at ff_hot and INL from 0.91 %
to 0.61 % at ss_hot, because the gate filters are longer and the PMOS mirror
resistors shorter. Both stretch rows are missed, and every miss stands on
the project's pending list with its reason. The crossings of the
specification's ranges are not rows yet. The sizer's short benches put the
chosen point at 1.77 % INL and 4968 e at the fast process, 85 C and 1.4 V,
and at 1.11 % and 5200 e at the slow process, 85 C and 1.4 V with low
passives (*The sizer*, section The trade). Both INL figures and the slow
crossing's ENC are over the specification's limits of 1 % and 5000 e.

Benches
-------

Each bench is an ngspice deck under ``benches/`` that instantiates the
channel (or the core alone) and takes every test condition from the corner's
parameters that signoff supplies. The design's own values, ``vref`` and
R_L, come from ``design/channel_params.spice``, which the sizer writes beside
the channel's netlist. The post scripts sit beside the decks. The decks put
``cdet`` on ``in`` and ``cload`` on ``out``. Each includes the starting
values of the core's main nodes for the DC solver, because the
``res_xhigh_po`` model can lead it to false points far from the real one.
The pulse, linearity, noise and ac decks then include one check of the
input node and the output against windows around their targets, which stops
the run with an error when either lies outside. A positive leakage is a current fed into ``in``, the
direction in which a positive charge arrives. The resistors run at their 25
C values at every corner, because ngspice drops the temperature coefficient
of their bodies (plan, section The resistor's temperature coefficient).
With the coefficient applied, the channel with its core extracted fails the
specification's INL at ss_cold, so the schematic figures of the table of the
channel's rows do not hold for silicon at that corner.

.. table:: Benches of the channel

   =========  ================  =======================  ===============================================================
   Bench      Deck              Post script              What it measures
   =========  ================  =======================  ===============================================================
   pulse      ``pulse.sp``      ``predicted.tcl pulse``  gain and peaking time at +4 fC and -4 fC, and a 2 ns test pulse
   linearity  ``linearity.sp``  ``linearity.tcl``        INL over 17 charges, the input's excursion, the mirror currents
   noise      ``noise.sp``      command                  ENC behind the triangular weighting, and each device's share
   ac         ``ac.sp``         ``predicted.tcl ac``     Ri and Ro of the core alone
   op         ``op.sp``                                  branch and supply currents and ``out`` minus ``vref`` at rest
   leakage    ``leakage.sp``    ``leakage_margin.tcl``   gain with ``ileak`` of each sign, and the loop's range
   loop       ``loop.sp``                                loop gain, crossover and phase margin
   startup    ``startup.sp``                             reference, current sources and ``out`` after a 1 us ramp
   =========  ================  =======================  ===============================================================

The post script ``benches/predicted.tcl`` reads the sizer's predictions for
the corner from ``build/sizing/predictions.tsv`` and the bench's figures from
its log, and prints each error as the distance from the simulated value in
percent of it. For ENC it uses the column ``enc_e``, which counts the
integrator and the ``res_xhigh_po`` bodies as the noise bench does. A
missing file, corner, column or figure, or a number it cannot read, ends the
script with an error. The sizer's notes give the predictions themselves
(*The sizer*, section Predictions and the trade).

Pulse
-----

The pulse bench injects the detector current into ``in``. The sizer and every
bench take this current as the sum of the electron and hole currents of a
uniform track across the pad, in which each carrier's current falls linearly
to zero over its collection time. The current rises in 0.2 ns to
Q (1/te + 1/th), falls linearly to Q (1 - te/th)/th at te and reaches zero at
th. The gain is the baseline minus the output's lowest point for +4 fC and
the highest point minus the baseline for -4 fC, with the baseline taken over
the 20 ns before each pulse. The peaking time runs from the start of the
injection to that extremum. The pulses follow each other 500 ns apart,
which is many output time constants.

.. table:: Pulse bench

   =======  ===============  ===============  ============  ===============  ================  ==============
   Corner   Gain +4 fC (mV)  Gain -4 fC (mV)  Peaking (ns)  2 ns pulse (mV)  Its peaking (ns)  Gain error (%)
   =======  ===============  ===============  ============  ===============  ================  ==============
   tt       1.729            1.729            16.9          1.975            11.9              9.6
   ss_cold  1.698            1.698            18.7          1.877            13.3              4.9
   ss_hot   1.663            1.663            19.8          1.824            14.5              5.7
   ff_hot   1.734            1.734            15.3          2.051            10.8              13.3
   ff_cold  1.779            1.779            13.8          2.154            9.4               13.7
   =======  ===============  ===============  ============  ===============  ================  ==============

Both signs give the same gain within 0.3 uV and the same peaking time. The
gain error is the sizer's gain against the bench's, 5 to 14 % low.

Linearity
---------

The linearity bench runs one transient for each of the 17 charges, altering
the gain of the source that turns the pulse's shape into current. The post
script fits a least-squares line through the signed amplitudes and divides
the largest residual by the fitted output at 400 fC. It also reports the
input node's largest excursion from rest, the highest output at -400 fC and
the lowest at +400 fC. The currents of the mirror inputs come from one unit
of Mp2 and one of Mn2, read through the schematic's device names, and the
table gives the least over the charges against the current at rest. The
input column is the input node's excursion and the next two are the
output's extremes.

.. table:: Linearity bench

   =======  =======  =======  ==========  ===========  ===========  ====  ====
   Corner   INL (%)  At (fC)  Input (mV)  -400 fC (V)  +400 fC (V)  Mp2   Mn2
   =======  =======  =======  ==========  ===========  ===========  ====  ====
   tt       0.08     -400     31.5        1.036        0.690        0.73  0.65
   ss_cold  0.26     -400     34.0        1.027        0.689        0.70  0.63
   ss_hot   0.91     -400     34.8        1.026        0.696        0.70  0.63
   ff_hot   0.005    +200     29.2        1.043        0.696        0.71  0.65
   ff_cold  0.38     +400     27.4        1.041        0.686        0.76  0.67
   =======  =======  =======  ==========  ===========  ===========  ====  ====

INL is worst at -400 fC at tt and the slow corners, where the output rises toward
``vdd`` and Mp3 loses headroom under 1.4 V, as the sizer's large-signal
check foresaw. At ss_hot it comes within 0.09 % of the specification's
limit. At +400 fC the output stays 6 to 16 mV above the column's input range,
which starts at 0.68 V. The mirror inputs keep at least 0.63 of their rest
current, well above the quarter that the plan asks.

Noise
-----

The noise bench places the triangle behind ``out`` minus ``vref``. Two moving
averages of ``tshape`` in series make it, each an integrator fed with the
difference between its input and a copy delayed by a lossless line. The
filter holds only controlled sources, lines, capacitors and resistors marked
noiseless, so it adds no noise, and the same filter serves the transient and
the noise analysis. ENC is the filtered rms noise divided by the filtered
peak of the 4 fC detector pulse, counted in electrons. We integrate the noise
density from 100 Hz to 10 GHz with the trapezoid rule, because ngspice's own
integral takes logarithms of the density and returned NaN when a grid point
fell near a zero of the triangle. The triangle passes DC, so the leakage
loop's own noise below its crossing counts in full, and the bench also
prints the ENC above 100 kHz.

.. table:: Noise bench, run of 5f1901c

   =======  ==================  ========  =======  ==============  =====================  ==============  =============
   Corner   Filtered peak (mV)  rms (uV)  ENC (e)  Without bodies  ENC above 100 kHz (e)  Integrator (e)  ENC error (%)
   =======  ==================  ========  =======  ==============  =====================  ==============  =============
   tt       1.255               228       4533     4370            4203                   1265            3.2
   ss_cold  1.297               212       4088     3936            3801                   1017            4.5
   ss_hot   1.289               249       4821     4619            4462                   1283            4.5
   ff_hot   1.181               233       4924     4741            4543                   1515            2.9
   ff_cold  1.182               199       4209     4079            3905                   1225            2.6
   =======  ==================  ========  =======  ==============  =====================  ==============  =============

The bench runs as a command, ``benches/resistor_noise.tcl``, because
ngspice gives the body of ``res_xhigh_po`` no thermal noise. The command
writes its own copy of the netlist under test, in which each such instance
keeps its kit device and gains an injector. The injector is a plain
resistor of the body's value R_body from a private node to ground and a
current source of 1/R_total times that node's voltage across the instance,
so its density is 4kT R_body / R_total^2, the body's noise as the heads pass
it to the terminals. It carries no DC current, so only the noise analysis
sees it. A short deck measures R_body and R_total of each distinct resistor
at the corner beforehand. The command then runs the deck above and prints
each resistor's share and the ENC without them, the root of the total's
square less the shares' squares. The method tests hold one injected
resistor against 4kT R_total within 1 %, catch an injector of twice the
gain at four times the power, leave a netlist without such resistors
unchanged and fail on a line they cannot read. The shares take the
schematic's names, which the command finds by cell and nets on an extracted
netlist as well.

.. table:: Shares of the resistors' bodies (e), run of 5f1901c

   =======  ===  ===  ===  ===  ===  ==
   Corner   R_L  Rf1  Rf2  Rf3  Rf4  Rr
   =======  ===  ===  ===  ===  ===  ==
   tt       823  559  649  147  139  25
   ss_cold  701  563  621  119  114  21
   ss_hot   881  677  802  126  129  25
   ff_hot   945  594  666  191  204  34
   ff_cold  752  445  510  170  143  25
   =======  ===  ===  ===  ===  ===  ==

The ENC error is the sizer's ENC, which counts the same bodies and the
integrator, against the bench's (*The sizer*, section ENC against the noise
bench). With Rf1 and Rf2 four times longer than in step 4 their shares fell
from 810 and 930 e to 559 and 649 e at tt, and ENC from 4564 e to 4533 e,
while the larger pair added series noise. The device shares below come from
the run of 15ef80a, on the step 4 sizes.

.. table:: ENC by device (e), the noise bench against the sizer

   =====================  ===========  ===========  =============  =============
   Device                 Bench, tt    Sizer, tt    Bench, ff_hot  Sizer, ff_hot
   =====================  ===========  ===========  =============  =============
   Mp1 with Rp1           1518         1524         1646           1663
   Mn1 with Rn1           1739         1738         1932           1941
   Mn2 with Rn2           1343         1359         1477           1509
   Mp2 with Rp2           1635         1582         1705           1662
   Mn3 with Rn3           1351         1366         1488           1516
   Mp3 with Rp3           1626         1615         1704           1706
   Mfp with Rfp           810          822          885            897
   Mfn with Rfn           769          790          856            884
   Mni and Mpi            586          540          619            558
   Mb17 and Mb18          not printed  624          not printed    688
   integrator Ma1 to Ma6  1268         not counted  1518           not counted
   total                  4311         4033         4710           4394
   =====================  ===========  ===========  =============  =============

Ri and Ro
---------

The ac bench holds ``outa`` at ``vref`` with a voltage source and lets the
core's leakage loop set the input's DC level. Ri is the input impedance at
1 MHz, far above the loop's crossing. Ro is the output impedance at 10 kHz.
The loop senses branch b and not ``outa``, so Ro is flat from 100 Hz to
1 MHz, and the bench prints both ends beside it. They lie within 0.7 % of
it at every corner.

.. table:: ac bench, core alone

   =======  =================  ============  ===================  ============
   Corner   Ri at 1 MHz (Ohm)  Ri error (%)  Ro at 10 kHz (kOhm)  Ro error (%)
   =======  =================  ============  ===================  ============
   tt       925                12.0          199                  17.0
   ss_cold  1098               14.3          183                  19.8
   ss_hot   1175               11.7          200                  22.8
   ff_hot   789                16.3          214                  15.0
   ff_cold  684                11.3          175                  14.2
   =======  =================  ============  ===================  ============

The sizer's Ri and Ro fall short of the simulated ones at every corner, Ro
by the most, 22.8 % at ss_hot against the 25 % of the prediction row.

Operating point
---------------

The ``op`` deck reads device currents by their schematic names, so it runs
on the schematic only. Its branch and supply currents equal those of the
core's bench within 0.1 uA, and the core's notes give them with the figures
after extraction (*The FCICON core*, section Operating point). This deck adds
the feedback currents, the output at rest and the supply by branch.

.. table:: Leakage feedback and output at rest

   =======  ========  ========  ===============  ================
   Corner   Mfp (uA)  Mfn (uA)  out - vref (mV)  outb - vref (mV)
   =======  ========  ========  ===============  ================
   tt       22.9      21.3      3.0              1.7
   ss_cold  19.4      14.2      -2.1             -1.1
   ss_hot   19.0      17.8      2.9              1.6
   ff_hot   26.4      25.6      9.6              5.8
   ff_cold  28.6      26.2      2.6              1.5
   =======  ========  ========  ===============  ================

The supply current is 264 to 410 uA, so the 150 uA stretch row stays unmet
(R10). The bench lists every branch that draws from ``vdd``, and at tt they
account for all but 3e-5 uA of it.

.. table:: Supply current at tt by branch

   =======================  =====================================  ============
   Branch                   Devices                                Current (uA)
   =======================  =====================================  ============
   current sources          Mp1                                    79.7
   PMOS mirror input        Mp2                                    56.9
   branch a                 Mp3                                    58.2
   branch b                 Mp4                                    14.6
   bias lines               Mb1, Mb4, Mb9, Mb10, Mb15, Mb16, Mb17  52.7
   replica and follower     Mb5, Mb8, Mf                           25.1
   reference and start-up   Mr3, Mr4, Ms1b                         12.7
   leakage feedback source  Mfp                                    22.9
   transconductor           Ma3, Ma4                               0.02
   =======================  =====================================  ============

At rest ``out`` sits -2.1 to 9.6 mV from ``vref``. The loop holds ``outb``,
not ``out``, and ``outb`` itself sits -1.1 to 5.8 mV from ``vref``, from the
transconductor's systematic offset and its finite gain. Branch a carries four
times the current of branch b into R_L, which is about half of Rbs, so an
error at ``outb`` reappears 1.7 to 1.9 times larger at ``out``.

Over the 30 fixed-seed mismatch samples at tt, ``out`` minus ``vref`` had a
mean of 4.3 mV and a sigma of 12.5 mV, and the samples lay between -29.5 mV
and 28.5 mV. Most of the spread comes from branch b, whose single units set
``outb``, which the loop holds at ``vref``, so that branch a carries the
mismatch between the two branches into R_L. The three-sigma spread is 38 mV,
which is 22 % of the 172 mV that +/-400 fC uses on each side of the baseline.
Mean and spread together reach 42 mV above ``vref``, on the side where
``out`` rises for negative charges and Mp3 runs out of headroom. With the
signal of -400 fC on top, ``out`` then reaches about 1.07 V, within the
1.16 V of the output-range row.

Gate filters
------------

The gate lines of Mn1 and Mp1 are filtered by ``res_xhigh_po_0p35`` of
800 um and MOS gate capacitors of 16 pF, which the sizer chose by area. The
plan's Area section suggests a MOS pseudo-resistor instead, whose far higher
resistance would put the filter's corner well below the leakage loop's
crossover with much less capacitance. Such an element passes almost no
current, so the leakage of every junction on the filtered node moves the
gate line (R25), and we hold each choice to a DC check.

The ``op`` deck adds one probe unit of Mn1 and one of Mp1, each with its
source resistor. Ideal buffers give the probe's gate the diode node
(``nbias`` or ``pbias``) and its drain the units' own drain, so the probe
carries what a unit would carry with no DC error on its filtered line. The
rows ``filter_line_n`` and ``filter_line_p`` hold the units' mean current
within 1 % of the probe's at every corner. With the poly resistor the lines
drop by under 1 uV, and the rows read -0.043 to 0.066 %. Most of that is not
the filter. L = 2 um lies on the edge between two of the kit's model bins,
and ngspice places the probe's line, which holds expressions, in the lower
bin and the core's plain numbers in the upper one. Run at a gmin of 1e-15
instead of 1e-12 the figures moved by under 0.0003 %.

``make study-filter`` (``benches/filter_element.tcl``) writes a copy of the
core with Rf1 and Rf2 each replaced by two diode-connected
``pfet_01v8_lvt`` of 1/2 um in series, wells at ``vdd``, and runs the same
deck at the five corners and at gmin of 1e-12 and 1e-15. The kit's device
subcircuits leave the diffusion areas at zero, so the copy gives the element
and the preset switches Mw1 and Mw2 the areas that the kit's symbols compute.
The study is not part of CI. Its run on commit 5f1901c gave the
table below.

.. table:: Pseudo-resistor filter against the diode legs

   =======  ======  ==========  ==========  ==================  ==================
   Corner   gmin    Mn1 (%)     Mp1 (%)     n1_gate drop (mV)   p1_gate drop (mV)
   =======  ======  ==========  ==========  ==================  ==================
   tt       1e-12   6.11        -72.2       406                 331
   tt       1e-15   2.28        -4.05       8.5                 16.7
   ss_cold  1e-12   2.92        -90.0       487                 394
   ss_cold  1e-15   2.42        -93.7       389                 427
   ss_hot   1e-12   11.1        -54.3       261                 231
   ss_hot   1e-15   19.4        72.1        69                  -407
   ff_hot   1e-12   5.07        -1.12       20.3                4.9
   ff_hot   1e-15   0.45        0.94        2.0                 -4.3
   ff_cold  1e-12   10.9        -54.6       531                 244
   ff_cold  1e-15   2.51        -87.0       296                 432
   =======  ======  ==========  ==========  ==================  ==================

The element holds both lines within 1 % only at ff_hot with the lower gmin,
and the two gmin values disagree at every corner, because gmin across each
junction (about 0.6 pA at 1e-12) is larger than most of the junctions' own
leakage. At the slow corners the element passes so little that the lines run
toward the rails, as R25 found. We therefore refused it, and the filters
keep the poly resistor, whose length the sizer trades against the
capacitor. The preset's switches short the resistor at power-on, and the
power-up rows still hold.

Leakage loop
------------

The ``leakage`` deck injects the detector pulse of ``qmip`` from 20 ns and
reads the gain as the baseline minus the lowest point of ``out``. Each
transient starts from the operating point, where the loop has taken up the
leakage. The gain change is the difference from the gain without leakage, in
percent of it, and the gain without leakage equals the pulse bench's.

.. table:: Gain change and output at rest with 10 uA of leakage

   =======  ==================  ==================  =======================  =======================
   Corner   Change, +10 uA (%)  Change, -10 uA (%)  out - vref, +10 uA (mV)  out - vref, -10 uA (mV)
   =======  ==================  ==================  =======================  =======================
   tt       0.052               0.000               -1.6                     7.8
   ss_cold  0.012               0.006               -7.7                     4.0
   ss_hot   0.048               0.054               -3.6                     8.8
   ff_hot   0.046               0.012               5.8                      13.7
   ff_cold  0.039               0.022               -1.1                     6.5
   =======  ==================  ==================  =======================  =======================

The gain hardly moves, because the output network sets it. The leakage moves
the level of ``out`` at rest by up to 6.4 mV, because the loop's gain at DC
is only about 29 dB.

The same deck sweeps the leakage from zero to 80 uA of each sign in DC steps
of 0.25 uA. The edge of the loop's range is the leakage where ``outb`` first
lies 20 mV from ``vref``, found by linear interpolation, and the margin is
the edge less ``ileak``. A positive leakage uses the range of the sink Mfn,
a negative one the range of the source Mfp (R17).

.. table:: Edges and margins of the leakage loop (uA)

   =======  ============  ===============  ==============  =================
   Corner   Edge, fed in  Edge, drawn out  Margin, fed in  Margin, drawn out
   =======  ============  ===============  ==============  =================
   tt       23.0          22.4             13.0            12.4
   ss_cold  22.0          16.6             12.0            6.6
   ss_hot   17.7          17.6             7.7             7.6
   ff_hot   28.0          22.9             18.0            12.9
   ff_cold  29.6          28.7             19.6            18.7
   =======  ============  ===============  ==============  =================

The loop holds 10 uA of either sign at every corner. The narrowest margin is
6.6 uA for leakage drawn out at ss_cold, where the fixed source Mfp runs out,
as R17 foresaw. In silicon the resistors keep the temperature coefficient
that ngspice drops, so the crossings study of step 10 must repeat this sweep
at ss_cold.

Every DC point of these sweeps needs ngspice's gmin stepping, and once in a
while it lands on a false solution for a single point. The extraction
therefore takes a point outside the window as the edge only when the next
point lies outside it too, and it prints the number of lone points it passed
over as ``lcc_lone_points``. There were none in this run.

The ``loop`` deck forces ``lcc`` with an AC source through a 1 F capacitor,
which leaves the DC point to the loop. The source's current is then the
admittance at ``lcc`` times one plus the loop gain. A second run with 1 F
from ``outb`` to ground cuts the return path and gives the admittance alone,
so the loop gain is the ratio of the two currents less one. The deck also
runs once with the timer held low, which keeps the preset on. The table gives
the gain at 0.1 Hz without leakage and the least phase margin of the three
leakages.

.. table:: Crossover of the leakage loop (kHz)

   =======  ======  ====  ======  ===================  ==================  =========
   Corner   -10 uA  0 uA  +10 uA  Gain at 0.1 Hz (dB)  Phase margin (deg)  Preset on
   =======  ======  ====  ======  ===================  ==================  =========
   tt       3.80    4.12  4.20    29.5                 91.7                82
   ss_cold  2.60    3.23  3.38    28.8                 91.8                53
   ss_hot   1.91    2.16  2.18    28.7                 91.9                50
   ff_hot   4.92    5.23  5.33    29.6                 91.6                115
   ff_cold  7.65    8.06  8.24    29.8                 91.6                142
   =======  ======  ====  ======  ===================  ==================  =========

The loop gain has a single pole where the transconductor's output
conductance meets Ci and Cj, so the phase margin is near 92 degrees
everywhere. It crosses over at 1.9 to 8.2 kHz over the corners and
leakage, under the 10 kHz of the project's row. The boosted loop of the
preset crosses at 50 to 142 kHz with a phase margin of at least 90.5
degrees, so it settles without ringing.

Power-up
--------

The ``startup`` deck ramps ``vdd`` and ``vref`` from 0 V in 1 us and compares
node voltages with the DC point at full supply. Mr1's Vgs lies across Rr and
each unit of Mp1 and Mn1 drops its current across its source resistor, so
the ratios of those voltages are the ratios of the currents.
``bias_error_pct`` is the reference's error 20 us after the ramp, as the
specification defines it. ``out_settle_mv`` is ``out`` against ``vref``
100 us after the ramp, and the bench also prints ``out`` against its own
settled value and the end of the preset, where ``preset`` falls through half
the supply. The table gives the errors of the reference and of the current
sources at 20 us, then ``out`` minus ``vref`` at 20 us and 100 us, and
``out`` against its settled value at 100 us.

Without help the channel needs far longer than 100 us. The gate filters of
Mp1 and Mn1 have a time constant near 20 us, and the integrator slews
``lcc`` up from 0 V at about 4 mV/us on its halved tail. In its run of
2026-12-22, before the preset, the same bench left ``out`` 16 to 160 mV from
``vref`` 100 us after the ramp. The preset (*The FCICON core*, section
Power-on preset) shorts the filters and speeds up the integrator until its
timer ends.

.. table:: Power-up

   =======  =============  =======  =======  ================  =============  ==============  =================
   Corner   Reference (%)  Mp1 (%)  Mn1 (%)  Preset ends (us)  At 20 us (mV)  At 100 us (mV)  From settled (mV)
   =======  =============  =======  =======  ================  =============  ==============  =================
   tt       4e-05          0.001    0.000    20.9              1.4            2.7             0.28
   ss_cold  2e-05          0.003    0.000    27.7              6.7            2.5             0.34
   ss_hot   6e-05          0.005    0.001    32.0              4.8            1.7             1.18
   ff_hot   4e-05          0.008    0.011    14.5              5.8            9.4             0.25
   ff_cold  8e-05          0.012    0.009    14.4              1.2            2.6             0.01
   =======  =============  =======  =======  ================  =============  ==============  =================

At 100 us ``out`` is within 1.2 mV of its settled value everywhere, so what
is left is the offset at rest, which is largest at ff_hot. The end of the
preset follows the timer's current, Mt1's share of the reference, and the
first inverter's threshold. As a hand check at tt, Mt1 (0.42/6) mirrors Mr3
(20/1) at about 1/286. Mr3 carries the reference, the 0.50 V of Mr1's Vgs
across the 88.3 kOhm that Rr simulates at tt, or 5.7 uA, so Mt1 carries
about 20 nA, and on Ct's 0.8 pF that is 25 mV/us. We estimate that an
inverter of equal 0.42/2 devices switches near 0.62 V at 1.5 V, so the
preset should end about 25 us after the ramp, against the bench's 20.9 us.
The inverter's threshold is the least certain part of the estimate, and a
wrong mirror ratio or capacitor would show as a factor of 2 or more.

The deck then repeats the ramp with 10 uA of leakage fed into the input
node and drawn out of it from the start, as a detector that leaks at
power-up would. These lines are for the datasheet, and no row reads them.
The table gives ``out`` minus ``vref`` and ``out`` against its settled
value, both 100 us after the ramp.

.. table:: Power-up with 10 uA of leakage, 100 us after the ramp

   =======  ===========  ===========  =========================  =========================
   Corner   +10 uA (mV)  -10 uA (mV)  From settled, +10 uA (mV)  From settled, -10 uA (mV)
   =======  ===========  ===========  =========================  =========================
   tt       1.9          7.3          0.23                       0.53
   ss_cold  7.9          3.1          0.21                       0.94
   ss_hot   5.3          6.8          1.70                       2.03
   ff_hot   5.6          13.3         0.20                       0.38
   ff_cold  1.1          6.5          0.00                       0.03
   =======  ===========  ===========  =========================  =========================

With leakage too ``out`` is within 2.1 mV of its settled value 100 us after
the ramp. What remains is the offset at rest with that leakage, up to
13.3 mV at ff_hot with 10 uA drawn out, close to the row's 15 mV, which the
specification sets without leakage.

Checks of the methods
---------------------

``tests/benches.test`` runs the pulse and noise decks themselves on ideal
channels under ``tests/cases``, with ngspice on one thread. The decks'
starting values and the noise bench's list of core devices are left out,
because the ideal channels have neither. Both noise cases correct the
equation for the length of the detector pulse.

.. table:: Checks of the bench methods

   ===================  =================================================================================  =============
   Check                Case and answer                                                                    Held within
   ===================  =================================================================================  =============
   pulse                conveyor into 16.5 kOhm with two 10 ns poles, against the pulse worked out in Tcl  0.3 %, 0.1 ns
   ENC, series noise    1.04 nV/sqrt(Hz) before the conveyor with 1 pF, against equation 8                 1 %
   ENC, parallel noise  5 kOhm across the conveyor's input, against equation 9                             1 %
   INL fit              17 synthetic points with one raised point, in both orders                          exact
   post script          missing file, corner, column, figure or log, garbled numbers                       must fail
   ===================  =================================================================================  =============

A pulse drawn with its edges swapped peaks more than 5 ns later, and a
channel of the wrong sign reads a gain near zero, so the pulse check would
catch either. The series case reads 0.2 % under equation 8, which is what
the 65 ps pole of its resistor and the detector costs.

``tests/leakage.test`` runs the ``leakage`` deck itself on a synthetic
channel of ideal elements (``tests/cases/leakage_channel.spice``). Its gain
rises by 6 % with leakage fed in and by 2 % with leakage drawn out, and its
``outb`` leaves ``vref`` by 20 mV at +25 uA and -18 uA. The bench must read
6 % and 2 %, and margins of 15 uA and 8 uA. A copy of the deck with the
leakage source turned round reads 2 % and 6 %, which the first check would
refuse. The edge extraction also runs on written sweeps with known crossings
at 29.5 uA and -11.5 uA, with a lone false point, with a sweep that never
leaves the window, and with a point that is no number.

The loop bench's method was compared once, when the bench was written, with
a run of an earlier leakage loop at tt with an AC current into ``in``, not
kept as a bench. The closed loop's transimpedance to ``out``, times the
magnitude of one plus the loop gain, stayed within 0.1 % of its value with
the loop cut from 0.1 Hz to 100 kHz. It has not been repeated on the present
loop.

Limits of the benches and open points
-------------------------------------

- The linearity, noise and ``op`` benches read device currents or noise
  shares through the schematic's device names, which extraction renumbers.
  A run on the extracted channel needs figures from nodes that survive
  extraction, or copies of the probed devices as ``core_op`` has.
- The leakage range and the power-up are to be repeated with the resistors'
  temperature coefficient in the crossings study.
- The channel has no layout, so no row is judged after extraction yet.
