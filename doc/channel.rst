The amplifier channel
=====================

The channel is the FCICON core with its load. The plan
(*arlfrontsizer architecture*, section The amplifier channel) describes how
the detector current passes through the core and is shaped at its output.
This note describes the channel as the sizer writes it, the benches that
measure it and their results on the schematic.

Design
------

The sizer writes ``design/channel.spice``. It holds the core ``fcicon``,
whose own reference and leakage loop sit inside it, the load resistor R_L
and a MIM output capacitor. R_L is a ``res_xhigh_po_0p35`` of 16.5 kOhm from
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
     - reference of the output and of the leakage loop, 0.85 V from the bench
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
