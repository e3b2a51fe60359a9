The amplifier channel
=====================

The channel is the FCICON core (``doc/fcicon.rst``) with its load. Branch a
of the core drives ``out``, where R_L (``res_xhigh_po``, 16.5 kOhm) returns
to ``vref`` and a MIM capacitor forms the output pole with the write bus.
Branch b drives ``outb``, the sense node of the leakage compensation, which
the core holds inside itself. The sizer writes the channel's netlist,
``design/channel.spice``, from the sizing.

Design
------

We keep ``outb`` at ``vref`` with a slow loop. Rbs returns branch b to
``vref``, and the transconductor Ma1 to Ma5 integrates ``outb`` against
``vref`` on the MIM capacitor Ci at node ``lcc``. The loop closes at the input
node through a push-pull pair. Mfp, a PMOS source with its gate on ``lcc``,
feeds current into ``in``. Mfn, a native sink whose gate ``lcc_n`` is a
shifted copy of ``lcc``, draws current out of it. When the detector leaks
current into ``in``, ``lcc`` rises, Mfp gives less and Mfn takes more, so
the core sees no DC current and ``out`` stays near ``vref``. The loop also
absorbs the DC imbalance of Mp1 and Mn1.

.. list-table:: Ports of ``channel``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - detector node
   * - out
     - output
     - branch a across R_L, to the write bus
   * - vref
     - input
     - output reference, 0.85 V from a bench source
   * - vdd, vss
     - supply
     - 1.5 V and ground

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

Over 30 fixed-seed mismatch samples at tt, ``out`` minus ``vref`` had a mean
of 15.2 mV and a sigma of 17.7 mV, and the samples lay between -17.0 mV and
43.2 mV. The three-sigma spread is 53 mV, which is 31 % of the 170 mV that
+/-400 fC uses on each side of the baseline. Mean and spread together reach
68 mV above ``vref``, on the side where ``out`` rises for negative charges
and Mp3 runs out of headroom at 1.4 V, so the upward swing keeps only about
100 mV for the signal in the worst case. The project's row holds every sample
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
bench also prints ``out`` against its own settled value.

.. list-table:: Power-up, 20 us and 100 us after the ramp
   :header-rows: 1

   * - Corner
     - Reference error (%)
     - Mp1 and Mn1 error at 20 us (%)
     - ``out`` - ``vref`` at 20 us (mV)
     - ``out`` - ``vref`` at 100 us (mV)
     - ``out`` from its settled value at 100 us (mV)
   * - tt
     - 0.00004
     - 48.9 and 60.8
     - 402
     - 16.6
     - 3.8
   * - ss_cold
     - 0.00002
     - 62.1 and 71.9
     - 318
     - 31.2
     - 22.1
   * - ss_hot
     - 0.00006
     - 57.8 and 67.5
     - 357
     - 24.6
     - 9.9
   * - ff_hot
     - 0.00004
     - 37.8 and 49.7
     - 255
     - 22.0
     - 0.9
   * - ff_cold
     - 0.00008
     - 41.8 and 53.4
     - 300
     - 11.3
     - 0.6

The reference leaves its zero-current state and has settled well before
20 us at every corner, so ``spec:startup`` is met. The channel is far from settled at that
time. The current sources of the signal path still lack 38 to 72 % of their
current 20 us after the ramp, because their gates charge through the filters
Rf1 with Cf1 and Rf2 with Cf2, whose time constant is some tens of
microseconds. ``out`` is then 255 to 402 mV from ``vref``.

``out`` has not settled 100 us after the ramp at ss_cold and ss_hot, where it
is still 22 and 10 mV from its settled value. Only ff_cold meets the row's
15 mV. At tt and ff_hot most of the figure is the offset at rest (13 and
21 mV), and at ss_cold and ss_hot the settling adds to it. The integrator has
no preset in this netlist. At tt ``lcc`` stands at 0.24 V at the end of the
ramp against 0.81 V settled, so it starts nearly discharged. Two variants of
the deck at ss_cold, run once on 2026-12-22 and not kept as benches, show
that the gate filters are the larger cause. With 1 kOhm beside Rf1 and Rf2
the current sources settled within 5 us, and ``out`` came within 3 mV of its
settled value by 100 us after the ramp while ``lcc`` climbed from 0.35 V. With
``lcc`` started at its settled level and the filters as drawn, ``out`` was
still 31 mV from its settled value. A preset integrator alone would
therefore not meet the row.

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

- The loop crosses over above 10 kHz at tt, ff_hot and ff_cold.
- ``out`` is more than 15 mV from ``vref`` 100 us after power-up at every
  corner but ff_cold. The gate filters of Mp1 and Mn1 and the offset at rest
  both count, and the integrator has no preset.
- The ``op`` deck's device probes need the schematic. A run on the extracted
  core needs copies of the probed devices, as ``core_op`` has, or labels.
  The other decks need the core's nets ``lcc``, ``ref_gate``,
  ``mp1_source_1`` and ``mn1_source_1`` labelled in its layout.
- The leakage range and the power-up are to be repeated with the resistors'
  temperature coefficient in the crossings study.
