The amplifier channel
=====================

The channel is the FCICON core with its load. The plan
(*arlfrontsizer architecture*, section The amplifier channel) describes how
the detector current passes through the core and is shaped at its output.
This note describes the channel as the sizer writes it, the benches that
measure it and their results on the schematic.

Results at a glance
-------------------

``signoff run signoff/channel.toml`` on 2026-12-23, on the design as the
sizer now writes it (vref at 0.86 V, R_L of 15 kOhm, PMOS mirror resistors
of 8 um, the fixed-source leakage loop with Rbs of 32 um and Rfn of 15 um,
and the power-on preset), gave these figures on the schematic over the five
corners. The sections from Benches on describe each bench. Their per-corner
tables were taken on 2026-12-22, with the first version of the leakage loop
(a steered source and a level-shifted native sink), vref at 0.85 V and R_L
of 16.5 kOhm, and we keep them because they show why the design changed.
Where the two differ, this table holds.

.. list-table:: The channel's rows on the schematic, five corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range over the corners
     - Status
   * - gain at 4 fC
     - at least 1.5 mV
     - 1.66 mV (ss_hot)
     - 1.66 to 1.78 mV
     - met
   * - peaking time
     - at most 25 ns
     - 19.8 ns (ss_hot)
     - 13.8 to 19.8 ns
     - met
   * - ENC
     - at most 5000 e
     - 4710 e (ff_hot)
     - 3869 to 4710 e
     - met
   * - INL
     - at most 1 %
     - 0.91 % (ss_hot)
     - 0.005 to 0.91 %
     - met
   * - gain change with 10 uA of leakage
     - at most 5 %
     - 0.05 % (ss_hot)
     - 0.01 to 0.05 %
     - met
   * - reference 20 us after power-up
     - at most 2 %
     - 8e-5 %
     - 
     - met
   * - supply current (stretch)
     - at most 150 uA
     - 410 uA (ff_cold)
     - 264 to 410 uA
     - missed
   * - prediction of Ri, Ro, gain and ENC
     - at most 25 %
     - 22.8 % (Ro at ss_hot)
     - 4.9 to 22.8 %
     - met
   * - output at -400 fC
     - at most 1.16 V
     - 1.043 V (ff_hot)
     - 1.027 to 1.043 V
     - met
   * - output at +400 fC
     - at least 0.68 V
     - 0.686 V (ff_cold)
     - 0.686 to 0.696 V
     - met
   * - out minus vref, 30 mismatch samples at tt
     - within 60 mV
     - 29.5 mV
     - -29.5 to 28.5 mV
     - met
   * - leakage range left (R17)
     - at least 0
     - 6.6 uA (ss_cold)
     - 6.6 to 18.7 uA
     - met
   * - loop crossover
     - at most 10 kHz
     - 8.24 kHz (ff_cold)
     - 2.18 to 8.24 kHz
     - met
   * - out 100 us after power-up (R20)
     - at most 15 mV
     - 9.4 mV (ff_hot)
     - 1.7 to 9.4 mV
     - met

Every miss stands on the project's pending list with its reason. ENC does
not count the bias filters' thermal noise, which ngspice cannot show and the
sizer puts at 1200 to 1500 e. The mismatch samples moved from the run of
2026-12-22 (-18.9 to 27.2 mV). The preset's devices stand among the others
in the netlist, so each seed now draws differently, and we have not
separated that from any effect of the devices themselves. The channel has no layout
yet, so each row is held on the schematic until step 5.

Leakage loop of the current design
----------------------------------

The ``loop`` bench breaks the leakage loop and reads its gain at each corner
with the leakage at -10, 0 and +10 uA. The figures come from the
``signoff run`` of ``.ci/run`` on a clean clone of commit 8d42da2 on
2026-12-22. The loop crosses over below 10 kHz at every corner and leakage,
with a single pole and a phase margin near 92 degrees.

.. list-table:: Crossover of the leakage loop (kHz) and its phase margin
   :header-rows: 1

   * - Corner
     - -10 uA
     - 0 uA
     - +10 uA
     - Phase margin, least (deg)
   * - tt
     - 3.80
     - 4.12
     - 4.20
     - 91.7
   * - ss_cold
     - 2.60
     - 3.23
     - 3.38
     - 91.9
   * - ss_hot
     - 1.91
     - 2.16
     - 2.18
     - 91.9
   * - ff_hot
     - 4.92
     - 5.22
     - 5.32
     - 91.6
   * - ff_cold
     - 7.65
     - 8.06
     - 8.24
     - 91.6

Noise by device
---------------

The noise bench prints each device's share of ENC, the device and its source
resistor taken together here. The sizer's share of each comes from its
equation 7 terms through the bench's chain, from ``make`` on the same
commit. The two agree within 3 % device by device. The sizer leaves out the
leakage loop's integrator, which accounts for most of the difference in the
total. Its total in this table is the ENC as ngspice can see it, without the
filter resistors' thermal noise.

.. list-table:: ENC by device (e), the noise bench against the sizer
   :header-rows: 1

   * - Device
     - Bench, tt
     - Sizer, tt
     - Bench, ff_hot
     - Sizer, ff_hot
   * - Mp1 with Rp1
     - 1517
     - 1524
     - 1646
     - 1663
   * - Mn1 with Rn1
     - 1738
     - 1738
     - 1931
     - 1941
   * - Mn2 with Rn2
     - 1343
     - 1359
     - 1478
     - 1509
   * - Mp2 with Rp2
     - 1635
     - 1582
     - 1706
     - 1662
   * - Mn3 with Rn3
     - 1350
     - 1366
     - 1491
     - 1516
   * - Mp3 with Rp3
     - 1631
     - 1615
     - 1706
     - 1706
   * - Mfp with Rfp
     - 810
     - 822
     - 884
     - 897
   * - Mfn with Rfn
     - 774
     - 790
     - 854
     - 884
   * - integrator Ma1 to Ma6
     - 1268
     - not counted
     - 1518
     - not counted
   * - total
     - 4311
     - 4033
     - 4710
     - 4394

Design
------

The sizer writes ``design/channel.spice``. It holds the core ``fcicon``,
whose own reference and leakage loop sit inside it, the load resistor R_L
and a MIM output capacitor. R_L is a ``res_xhigh_po_0p35`` of 15 kOhm from
``out`` to ``vref``. With the bench's ``cload`` the output capacitor makes
the output pole near 18 ns that shapes the pulse. Branch b of the core stays
inside the channel and feeds the leakage loop.

The channel inverts. Positive charge into ``in`` makes ``out`` fall below
``vref``, and every bench reads the output with that sign.

.. list-table:: Ports of the channel
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - input
     - detector node
   * - ``out``
     - output
     - branch a across R_L, to the column's write bus
   * - ``vref``
     - input
     - reference of the output and of the leakage loop, 0.86 V from the bench
   * - ``vdd``, ``vss``
     - supply
     - 1.5 V and ground

Benches
-------

Each bench is an ngspice deck under ``benches/`` that instantiates the
channel (or the core alone) and takes every test condition from the
corner's parameters that signoff supplies. Each deck gives the DC solver
starting values of the core's main nodes, because the ``res_xhigh_po``
model can lead it to false points far from the real one. It then checks the
input node and the output against windows around their targets and stops
the run with an error when either lies outside.

.. list-table:: Benches of the channel
   :header-rows: 1

   * - Bench
     - Deck and post script
     - What it measures
   * - pulse
     - ``benches/pulse.sp``, ``benches/predicted.tcl pulse``
     - output for the plan's detector pulse of +4 fC and -4 fC, and for a
       2 ns test pulse of 4 fC
   * - linearity
     - ``benches/linearity.sp``, ``benches/linearity.tcl``
     - signed peak amplitude at 17 charges from -400 fC to +400 fC, the INL
       fit, the input's excursion and the mirror currents
   * - noise
     - ``benches/noise.sp``, ``benches/predicted.tcl noise``
     - ENC behind the triangular weighting, and the share of the main devices
   * - ac
     - ``benches/ac.sp``, ``benches/predicted.tcl ac``
     - Ri and Ro of the core alone

The pulse bench injects the detector current into ``in`` with ``cdet`` to
ground and ``cload`` on ``out``. The gain is the baseline minus the output's
lowest point for +4 fC and the highest point minus the baseline for -4 fC,
with the baseline taken over the 20 ns before each pulse. The peaking time
runs from the start of the injection to that extremum. The pulses follow
each other 500 ns apart, which is many output time constants.

The linearity bench runs one transient for each of the 17 charges, altering
the gain of the source that turns the pulse's shape into current. The post
script fits a least-squares line through the signed amplitudes and divides
the largest residual by the fitted output at 400 fC. It also reports the
input node's largest excursion from rest, the highest output at -400 fC and
the lowest at +400 fC. The currents of the mirror inputs come from one unit
of Mp2 and one of Mn2, read through the schematic's device names.

The noise bench places the triangle behind ``out`` minus ``vref``. Two
moving averages of ``tshape`` in series make it, each an integrator fed
with the difference between its input and a copy delayed by a lossless line.
The filter holds only controlled sources, lines, capacitors and resistors
marked noiseless, so it adds no noise, and the same filter serves the
transient and the noise analysis. ENC is the filtered rms noise divided by
the filtered peak of the 4 fC detector pulse, counted in electrons. We
integrate the noise density from 100 Hz to 10 GHz with the trapezoid rule.
ngspice's own integral takes logarithms of the density and returned NaN
when a grid point fell near a zero of the triangle. The triangle passes DC,
so the leakage loop's own noise below its crossing counts in full. The bench
therefore also prints the ENC above 100 kHz.

The ac bench holds ``outa`` at ``vref`` with a voltage source and lets the
core's leakage loop set the input's DC level. Ri is the input impedance at
1 MHz, far above the loop's crossing. Ro is the output impedance at 10 kHz.
The loop senses branch b and not ``outa``, so Ro is flat from 100 Hz to
1 MHz, and the bench prints both ends beside it.

The post script ``benches/predicted.tcl`` reads the sizer's predictions for
the corner from ``build/sizing/predictions.tsv`` and the bench's figures
from its log. It prints each error as the distance from the simulated value
in percent of it. For ENC it uses the column ``enc_simulated_e``, the ENC as
ngspice can see it, and ``enc_e`` only where that column is missing. A
missing file, corner, column or figure, or a number it cannot read, ends the
script with an error.

Checks of the methods
---------------------

``tests/benches.test`` runs the pulse and noise decks themselves on ideal
channels under ``tests/cases``, with ngspice on one thread. The decks'
starting values and the noise bench's list of core devices are left out,
because the ideal channels have neither.

.. list-table:: Checks of the bench methods
   :header-rows: 1

   * - Check
     - Case
     - Held within
   * - pulse
     - conveyor into 16.5 kOhm with two 10 ns poles, against the pulse
       through the two poles worked out in Tcl
     - 0.3 % in gain, 0.1 ns in peaking time
   * - ENC, series noise
     - resistor of 1.04 nV/sqrt(Hz) before the conveyor with 1 pF of
       detector, against equation 8 corrected for the pulse's length
     - 1 %
   * - ENC, parallel noise
     - 5 kOhm across the conveyor's input, against equation 9 corrected for
       the pulse's length
     - 1 %
   * - INL fit
     - 17 synthetic points with one raised point, in both orders
     - exact
   * - post script
     - missing file, corner, column, figure or log, garbled numbers
     - must fail

A pulse drawn with its edges swapped peaks more than 5 ns later, and a
channel of the wrong sign reads a gain near zero, so the pulse check would
catch either. The series case reads 0.2 % under equation 8, which is what
the 65 ps pole of its resistor and the detector costs.

Results on the schematic
------------------------

We ran each bench at the five corners on the schematic on 2026-12-22 with
``signoff sim signoff/channel.toml BENCH --schematic``, with the benches of
``signoff/fragments/benches1.toml`` and the sizing of commit e95f804.

.. list-table:: Pulse bench
   :header-rows: 1

   * - Corner
     - Gain +4 fC (mV)
     - Gain -4 fC (mV)
     - Peaking +4 fC (ns)
     - Peaking -4 fC (ns)
     - 2 ns test pulse (mV)
     - Predicted gain (mV)
     - Gain error (%)
   * - tt
     - 1.884
     - 1.884
     - 17.0
     - 16.9
     - 2.151
     - 1.710
     - 9.2
   * - ss_cold
     - 1.859
     - 1.859
     - 18.7
     - 18.7
     - 2.057
     - 1.766
     - 5.0
   * - ss_hot
     - 1.812
     - 1.812
     - 19.8
     - 19.8
     - 1.989
     - 1.713
     - 5.5
   * - ff_hot
     - 1.882
     - 1.882
     - 15.4
     - 15.4
     - 2.223
     - 1.645
     - 12.6
   * - ff_cold
     - 1.936
     - 1.936
     - 13.8
     - 13.8
     - 2.342
     - 1.681
     - 13.2

.. list-table:: Linearity bench
   :header-rows: 1

   * - Corner
     - INL (%)
     - Worst charge (fC)
     - Input excursion (mV)
     - Output at -400 fC (V)
     - Output at +400 fC (V)
     - Least Mp2 unit current (uA, of rest)
     - Least Mn2 unit current (uA, of rest)
   * - tt
     - 0.34
     - -400
     - 31.4
     - 1.050
     - 0.675
     - 10.5, 0.74
     - 9.2, 0.64
   * - ss_cold
     - 1.04
     - -400
     - 34.0
     - 1.041
     - 0.674
     - 9.9, 0.72
     - 8.6, 0.62
   * - ss_hot
     - 1.82
     - -400
     - 34.7
     - 1.040
     - 0.682
     - 8.2, 0.71
     - 7.2, 0.63
   * - ff_hot
     - 0.09
     - -400
     - 29.0
     - 1.059
     - 0.683
     - 10.0, 0.72
     - 8.9, 0.65
   * - ff_cold
     - 0.49
     - +400
     - 27.2
     - 1.055
     - 0.669
     - 14.3, 0.77
     - 12.4, 0.66

.. list-table:: Noise bench
   :header-rows: 1

   * - Corner
     - Filtered peak (mV)
     - rms (uV)
     - ENC (e)
     - ENC above 100 kHz (e)
     - Predicted as ngspice sees it (e)
     - ENC error (%)
   * - tt
     - 1.374
     - 442
     - 8028
     - 7251
     - 3802
     - 52.6
   * - ss_cold
     - 1.428
     - 239
     - 4172
     - 3583
     - 3384
     - 18.9
   * - ss_hot
     - 1.405
     - 439
     - 7792
     - 6969
     - 4006
     - 48.6
   * - ff_hot
     - 1.288
     - 533
     - 10326
     - 9372
     - 4150
     - 59.8
   * - ff_cold
     - 1.297
     - 409
     - 7861
     - 7178
     - 3539
     - 55.0

.. list-table:: Shares of the ENC in electrons, each group's units added in quadrature
   :header-rows: 1

   * - Corner
     - Mp1, Rp1
     - Mn1, Rn1
     - Mn2, Rn2
     - Mp2, Rp2
     - Mn3, Rn3
     - Mp3, Rp3
     - Mfp, Rfp
     - Mfn, Rfn
     - Mfb
     - Mfs
     - Ma1 to Ma5
   * - tt
     - 685, 1366
     - 917, 1477
     - 769, 1109
     - 810, 1318
     - 799, 1099
     - 836, 1295
     - 390, 617
     - 524, 654
     - 5490
     - 1424
     - 3448
   * - ss_cold
     - 549, 1253
     - 740, 1344
     - 608, 1026
     - 673, 1262
     - 642, 1013
     - 698, 1230
     - 319, 485
     - 369, 211
     - 630
     - 185
     - 2027
   * - ss_hot
     - 742, 1441
     - 1022, 1542
     - 864, 1163
     - 872, 1367
     - 893, 1148
     - 890, 1346
     - 415, 642
     - 579, 682
     - 5029
     - 1519
     - 3404
   * - ff_hot
     - 807, 1450
     - 1092, 1597
     - 934, 1158
     - 936, 1331
     - 960, 1152
     - 966, 1311
     - 447, 748
     - 590, 809
     - 7392
     - 2034
     - 4497
   * - ff_cold
     - 615, 1275
     - 784, 1389
     - 664, 1046
     - 727, 1255
     - 696, 1039
     - 764, 1232
     - 359, 577
     - 458, 606
     - 5543
     - 1178
     - 3362

.. list-table:: ac bench, core alone
   :header-rows: 1

   * - Corner
     - Ri at 1 MHz (Ohm)
     - Predicted Ri (Ohm)
     - Ri error (%)
     - Ro at 10 kHz (kOhm)
     - Predicted Ro (kOhm)
     - Ro error (%)
   * - tt
     - 920
     - 814
     - 11.5
     - 212
     - 176
     - 17.1
   * - ss_cold
     - 1075
     - 940
     - 12.5
     - 195
     - 154
     - 20.8
   * - ss_hot
     - 1161
     - 1037
     - 10.7
     - 209
     - 161
     - 22.8
   * - ff_hot
     - 792
     - 661
     - 16.6
     - 229
     - 195
     - 14.8
   * - ff_cold
     - 684
     - 607
     - 11.3
     - 189
     - 162
     - 14.3

What the results show
---------------------

Gain, peaking time and the predictions of Ri, Ro and the gain meet their
rows at every corner. The sizer's Ro falls 14 to 23 % short of the
simulated one, closest to the limit at ss_hot.

INL misses its 1 % at ss_cold and ss_hot. At both the worst point is
-400 fC, where the output rises toward ``vdd`` and Mp3 loses headroom, as
the sizer's large-signal check foresaw. At +400 fC the output falls below
the column's input range, which starts at 0.68 V, at tt, ss_cold and
ff_cold. The mirror inputs keep at least 0.62 of their rest
current, well above the quarter that the plan asks.

ENC misses 5000 e at four corners. Most of it comes from the leakage loop
and not from the six devices that the sizer counts. Mfb is the current sink
of the level shift that drives the gate of the feedback sink Mfn. Its drain
noise flows through Rsh into that gate with no filter, and Mfn injects it
into the input node. It gives 5000 to 7400 e at four corners. The integrator Ma1 to
Ma5 adds 2000 to 4500 e, nearly all below 100 kHz, where the loop's own noise
appears at the output and the triangle passes it. At ss_cold Mfb gives only
630 e, and we have not yet looked into why. Without Mfb, Mfs and the
integrator the channel comes to about 4500 e at tt, against 3802 e
predicted.

Limits of the benches
---------------------

The linearity bench reads the mirror currents, and the noise bench its
shares, through the schematic's device names. Extraction renumbers the
devices, so both benches need the schematic until the channel's layout
brings device names of its own. ngspice gives the body of ``res_xhigh_po``
no thermal noise, so R_L and the gate filters' resistors are missing from
the ENC, as the sizer's ``enc_simulated_e`` assumes.

Benches of the leakage loop and the operating point
---------------------------------------------------

Four decks in ``benches/`` instantiate the channel and take every test
condition from the corner's parameters. They put ``cdet`` on ``in`` and
``cload`` on ``out``, and give the main nodes starting values, because the DC
solver can otherwise settle on a false point of the ``res_xhigh_po`` model.
A positive leakage is a current fed into ``in``, the direction in which a
positive charge arrives.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Deck
     - What it measures
   * - ``op``
     - ``benches/op.sp``
     - supply current, the current of every branch from ``vdd``, the
       feedback currents and ``out`` minus ``vref`` at rest
   * - ``leakage``
     - ``benches/leakage.sp`` with ``benches/leakage_margin.tcl``
     - gain at one mip with ``ileak`` of each sign against none, and the
       loop's range from two DC sweeps of the leakage
   * - ``loop``
     - ``benches/loop.sp``
     - loop gain, crossover and phase margin at ``-ileak``, zero and
       ``+ileak``
   * - ``startup``
     - ``benches/startup.sp``
     - reference, current sources and ``out`` after a 1 us supply ramp

The ``op`` deck reads device currents by their schematic names, so it runs
with ``--schematic`` only. The other decks read nodes.

The figures below come from
``signoff sim signoff/channel.toml BENCH --schematic`` at the five corners on
2026-12-22, and from ``signoff sim signoff/channel.toml op --schematic
--corner tt --samples 30`` for mismatch. The resistors run at their 25 C
values at every corner, because ngspice drops the temperature coefficient of
their bodies (plan, section The resistor's temperature coefficient).

Operating point
~~~~~~~~~~~~~~~

.. list-table:: Operating point at rest (currents in uA)
   :header-rows: 1

   * - Corner
     - Supply
     - Mp1
     - Mn1
     - Mni
     - Mpi
     - Mp3
     - Mp4
     - Mfp
     - Mfn
     - ``out`` - ``vref`` (mV)
   * - tt
     - 310.9
     - 79.7
     - 80.5
     - 28.4
     - 29.1
     - 58.2
     - 14.6
     - 10.2
     - 9.5
     - 12.9
   * - ss_cold
     - 277.0
     - 67.3
     - 71.2
     - 16.5
     - 20.8
     - 56.7
     - 14.2
     - 5.0
     - 0.8
     - 9.1
   * - ss_hot
     - 254.6
     - 65.9
     - 66.7
     - 24.8
     - 25.1
     - 47.0
     - 11.8
     - 8.8
     - 8.5
     - 14.7
   * - ff_hot
     - 343.9
     - 91.8
     - 92.0
     - 43.7
     - 43.3
     - 56.7
     - 14.2
     - 21.2
     - 21.6
     - 21.1
   * - ff_cold
     - 393.9
     - 99.4
     - 100.3
     - 32.0
     - 33.3
     - 75.8
     - 19.0
     - 11.2
     - 9.9
     - 10.7

The supply current is 255 to 394 uA, so the 150 uA stretch row stays unmet
(R10). The bench lists every branch that draws from ``vdd``, and at tt they
account for all of it.

.. list-table:: Supply current at tt by branch
   :header-rows: 1

   * - Branch
     - Devices
     - Current (uA)
   * - current sources
     - Mp1
     - 79.7
   * - PMOS mirror input
     - Mp2
     - 57.3
   * - branch a
     - Mp3
     - 58.2
   * - branch b
     - Mp4
     - 14.6
   * - bias lines
     - Mb1, Mb4, Mb9, Mb10, Mb15, Mb16, Mb17
     - 52.7
   * - replica and follower
     - Mb5, Mb8, Mf
     - 25.1
   * - reference and start-up
     - Mr3, Mr4, Ms1b
     - 12.7
   * - leakage feedback source
     - Mfp
     - 10.2
   * - level shift and transconductor
     - Mfs, Ma3, Ma4
     - 0.5

At rest ``out`` sits 9 to 21 mV above ``vref``. The loop holds ``outb``, not
``out``, and ``outb`` itself sits 2 to 6 mV above ``vref``, from the
transconductor's systematic offset and its finite gain. Rbs has about the
resistance of R_L and branch a is four copies of branch b, so the error at
``outb`` reappears about four times larger at ``out``. At ss_cold the sink Mfn carries
only 0.8 uA at rest, with ``lcc_n`` at 32 mV.

Mismatch
~~~~~~~~

Over 30 fixed-seed mismatch samples at tt, in the ``signoff run`` of
``.ci/run`` on a clean clone of commit b83b4a7 on 2026-12-23, ``out`` minus
``vref`` had a mean of 4.3 mV and a sigma of 12.5 mV, and the samples lay
between -29.5 mV and 28.5 mV. The three-sigma spread is 38 mV, which is 22 %
of the 172 mV that +/-400 fC uses on each side of the baseline. Mean and
spread together reach 42 mV above ``vref``, on the side where ``out`` rises
for negative charges and Mp3 runs out of headroom. With the signal of
-400 fC on top, ``out`` then reaches about 1.07 V, within the 1.16 V of the
output-range row. The project's row holds every sample
within +/-60 mV of ``vref``.

Gain with leakage
~~~~~~~~~~~~~~~~~

The ``leakage`` deck injects the plan's detector pulse of ``qmip`` from 20 ns
and reads the gain as the baseline minus the lowest point of ``out``. Each
transient starts from the operating point, where the loop has taken up the
leakage. The gain change is the difference from the gain without leakage,
in percent of it.

.. list-table:: Gain at one mip and its change with 10 uA of leakage
   :header-rows: 1

   * - Corner
     - Gain (mV)
     - Change, +10 uA (%)
     - Change, -10 uA (%)
     - ``out`` - ``vref``, +10 uA and -10 uA (mV)
   * - tt
     - 1.884
     - 0.074
     - 0.127
     - 7.9 and 18.3
   * - ss_cold
     - 1.859
     - 0.253
     - 0.027
     - -4.6 and 22.2
   * - ss_hot
     - 1.813
     - 0.033
     - 0.011
     - 8.3 and 22.5
   * - ff_hot
     - 1.882
     - 0.027
     - 0.037
     - 17.6 and 24.7
   * - ff_cold
     - 1.936
     - 0.077
     - 0.134
     - 6.6 and 15.1

The gain hardly moves, as expected, because the output network sets it. The
leakage does move the level of ``out`` at rest, by up to 14 mV at ss_cold,
because the loop's gain at DC is only 16 to 31 dB.

Range of the leakage loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The same deck sweeps the leakage from zero to 80 uA of each sign in DC steps
of 0.25 uA. The edge of the loop's range is the leakage where ``outb`` first
lies 20 mV from ``vref``, found by linear interpolation. The margin is the
edge less ``ileak``. A positive leakage uses the range of the sink Mfn, a
negative one the range of the source Mfp (R17).

.. list-table:: Edges and margins of the leakage loop (uA)
   :header-rows: 1

   * - Corner
     - Edge, fed in
     - Edge, drawn out
     - Margin, fed in
     - Margin, drawn out
   * - tt
     - 48.1
     - 31.4
     - 38.1
     - 21.4
   * - ss_cold
     - 36.3
     - 16.6
     - 26.3
     - 6.6
   * - ss_hot
     - 40.1
     - 20.0
     - 30.1
     - 10.0
   * - ff_hot
     - 64.4
     - 42.4
     - 54.4
     - 32.4
   * - ff_cold
     - 58.2
     - 46.8
     - 48.2
     - 36.8

The loop holds 10 uA of either sign at every corner. The narrowest margin
is 6.6 uA for leakage drawn out at ss_cold, where the source Mfp runs out of
range, as R17 foresaw. In silicon the resistors keep the temperature
coefficient that ngspice drops, so the crossings study of step 10 must repeat
this sweep at ss_cold.

Every DC point of these sweeps needs ngspice's gmin stepping, and once in a
while it lands on a false solution for a single point. At ff_cold one point
at +15.25 uA put ``outb`` 46 mV below ``vref`` between two points within
2 mV. The extraction therefore takes a point outside the window as the edge
only when the next point lies outside it too, and it prints the number of
lone points it passed over as ``lcc_lone_points``.

Loop gain
~~~~~~~~~

The ``loop`` deck forces ``lcc`` with an AC source through a 1 F capacitor,
which leaves the DC point to the loop. The source's current is then the
admittance at ``lcc`` times one plus the loop gain. A second run with 1 F from
``outb`` to ground cuts the return path and gives the admittance alone, so
the loop gain is the ratio of the two currents less one. A run of the same
circuit at tt with an AC current into ``in``, not kept as a bench, confirmed
it. The closed loop's transimpedance to ``out``, times the magnitude of one
plus this loop gain, stayed within 0.1 % of 15.4 kOhm from 0.1 Hz to
100 kHz, which is its value with the loop cut.

.. list-table:: Crossover of the leakage loop (kHz)
   :header-rows: 1

   * - Corner
     - -10 uA
     - 0 uA
     - +10 uA
     - Gain at 0.1 Hz, 0 uA (dB)
     - Phase margin, least (deg)
   * - tt
     - 13.2
     - 15.3
     - 14.8
     - 29.4
     - 91.4
   * - ss_cold
     - 7.7
     - 6.4
     - 5.4
     - 22.9
     - 93.9
   * - ss_hot
     - 6.7
     - 7.8
     - 7.7
     - 28.2
     - 91.8
   * - ff_hot
     - 22.7
     - 23.0
     - 22.6
     - 31.2
     - 90.9
   * - ff_cold
     - 26.4
     - 29.4
     - 28.4
     - 29.8
     - 91.3

The loop gain has a single pole where the transconductor's output
conductance meets Ci, near 500 Hz at tt, so the phase margin is near
90 degrees everywhere. It crosses over below 10 kHz at ss_cold
and ss_hot only. At tt, ff_hot and ff_cold it crosses at 13 to 29 kHz, above
the plan's limit, so the row of the project's own fails there. We leave the
loop as it is for the designer, since a lower crossover needs a smaller
transconductance or a larger Ci.

Power-up
~~~~~~~~

The ``startup`` deck ramps ``vdd`` and ``vref`` from 0 V in 1 us and compares
node voltages with the DC point at full supply. Mr1's Vgs lies across Rr and
each unit of Mp1 and Mn1 drops its current across its source resistor, so the
ratios of those voltages are the ratios of the currents. ``bias_error_pct``
is the reference's error 20 us after the ramp, as the locked row defines it.
``out_settle_mv`` is ``out`` against ``vref`` 100 us after the ramp, and the
bench also prints ``out`` against its own settled value and the end of the
preset, where ``preset`` falls through half the supply.

Without help the channel needs far longer than 100 us. The gate filters of
Mp1 and Mn1 (Rf1 with Cf1, Rf2 with Cf2) have a time constant near 20 us,
and the integrator slews ``lcc`` up from 0 V at about 4 mV/us on its halved
tail. In the run of 2026-12-22 without a preset, ``out`` stood 16 to 160 mV
from ``vref`` 100 us after the ramp.

The core therefore has a power-on timer (*FCICON core*, section Power-on
preset). While it runs, two switches short Rf1 and Rf2, and a second tail
device speeds up the integrator about twentyfold, so that ``lcc`` settles at
the level that holds ``out`` at ``vref``. When the timer ends, the switches
open on gates that have already settled and the loop goes on at its own
speed from where it stands.

.. list-table:: Power-up from ``signoff run signoff/channel.toml``, 2026-12-23
   :header-rows: 1

   * - Corner
     - Reference error (%)
     - Mp1 and Mn1 error at 20 us (%)
     - Preset ends (us)
     - ``out`` - ``vref`` at 20 us (mV)
     - ``out`` - ``vref`` at 100 us (mV)
     - ``out`` from its settled value at 100 us (mV)
   * - tt
     - 0.00004
     - 0.001 and 0.0001
     - 20.9
     - 1.4
     - 2.7
     - 0.3
   * - ss_cold
     - 0.00002
     - 0.003 and 0.0000
     - 27.7
     - 6.7
     - 2.5
     - 0.3
   * - ss_hot
     - 0.00006
     - 0.005 and 0.0009
     - 32.0
     - 4.8
     - 1.7
     - 1.2
   * - ff_hot
     - 0.00004
     - 0.008 and 0.011
     - 14.5
     - 5.8
     - 9.4
     - 0.2
   * - ff_cold
     - 0.00008
     - 0.012 and 0.009
     - 14.4
     - 1.2
     - 2.6
     - 0.01

The row's 15 mV holds at every corner. At 100 us ``out`` is within 1.2 mV
of its settled value everywhere, so what is left is the offset at rest,
which is largest at ff_hot (9.4 mV). The end of the preset follows the
timer's current, Mt1's share of the reference, and the first inverter's
threshold. As a hand check at tt, Mt1 (0.42/6) mirrors Mr3 (20/1) at about
1/286, which gives about 26 nA from the 7.3 uA that 0.50 V across Rr sets.
On Ct's 0.8 pF that is 32 mV/us. We estimate that an inverter of equal
0.42/2 devices switches near 0.62 V at 1.5 V, so the preset should end about
19 us after the ramp, against the bench's 20.9 us.

The deck then repeats the ramp with 10 uA of leakage fed into the input node
and drawn out of it from the start, as a detector that leaks at power-up
would. These lines are for the datasheet, and no row reads them.
``signoff sim signoff/channel.toml startup --schematic`` at each corner on
2026-12-23 gave the figures below.

.. list-table:: Power-up with leakage, 100 us after the ramp
   :header-rows: 1

   * - Corner
     - ``out`` - ``vref``, +10 uA (mV)
     - ``out`` - ``vref``, -10 uA (mV)
     - ``out`` from its settled value, worse sign (mV)
   * - tt
     - 1.9
     - 7.3
     - 0.5
   * - ss_cold
     - 7.9
     - 3.1
     - 0.9
   * - ss_hot
     - 5.3
     - 6.8
     - 2.0
   * - ff_hot
     - 5.6
     - 13.3
     - 0.4
   * - ff_cold
     - 1.1
     - 6.5
     - 0.03

With leakage too ``out`` is within 2 mV of its settled value 100 us after
the ramp, so the preset serves a leaking detector as well. What remains is
the offset at rest with that leakage, up to 13.3 mV at ff_hot with 10 uA
drawn out. That is close to the row's 15 mV, which the specification sets
without leakage.

The ``loop`` deck also runs once with the timer held low, which keeps the
preset on. In the same run the boosted loop crossed over at 50 to 142 kHz
over the corners at zero leakage, with a phase margin of 90.5 to 91.2
degrees, so it settles without ringing.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

``tests/leakage.test`` runs the ``leakage`` deck itself on a synthetic channel
of ideal elements (``tests/cases/leakage_channel.spice``). Its gain rises by
6 % with leakage fed in and by 2 % with leakage drawn out, and its ``outb``
leaves ``vref`` by 20 mV at +25 uA and -18 uA. The bench must read 6 % and
2 %, and margins of 15 uA and 8 uA. A copy of the deck with the leakage source
turned round reads 2 % and 6 %, which the first check would refuse. The edge
extraction also runs on written sweeps with known crossings at 29.5 uA and
-11.5 uA, with a lone false point, with a sweep that never leaves the window,
and with a point that is no number.

Open points
~~~~~~~~~~~

- The ``op`` deck's device probes need the schematic. A run on the extracted
  core needs copies of the probed devices, as ``core_op`` has, or labels.
  The other decks need the core's nets ``lcc``, ``ref_gate``,
  ``mp1_source_1`` and ``mn1_source_1`` labelled in its layout.
- The leakage range and the power-up are to be repeated with the resistors'
  temperature coefficient in the crossings study.
