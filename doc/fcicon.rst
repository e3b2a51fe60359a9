The FCICON core
===============

The core is the symmetric current conveyor of the reference paper
(*A low power, large dynamic range, CMOS amplifier and analog memory for
capacitive sensors*, section III) as the plan
(*arlfrontsizer architecture*, section The amplifier channel) adapts it to
1.5 V. The schematic in the core's netlist is the hand-sized first cut. The
sizing tool replaces its values from step 3 of the plan on.

Design
------

The detector node ``in`` meets two common-gate input devices. Mni is the
native ``nfet_03v3_nvt`` and Mpi is a ``pfet_01v8_lvt`` in its own n-well,
tied to ``in``, because two LVT devices on their bulk terminals need more than
1.4 V of gate span at ss_cold. Current sources Mp1 and Mn1 feed the drains of
the pair, nodes A and B. What the pair does not take flows through the folded
cascodes Mpc and Mnc into the diode-connected mirror inputs Mn2 and Mp2.
Branch a (Mp3 and Mn3, four units each) copies the signal 1:1 to ``outa``.
Branch b (Mp4 and Mn4, one unit each) copies it 1:4 to ``outb`` for the
leakage loop.

The pair behaves like a class-AB stack whose current follows the difference
of its two gate voltages, so a replica of the pair at one fifth of its width
sets both gates. The PMOS half of the replica, Mrp, is a diode. Its native
half, Mrn, cannot be one, because a Vgs near 0 V would leave it in triode.
Its drain is fed by a current source and a divider from that drain drives its
gate, which holds its Vds between 120 and 350 mV over the corners (R14). A
native follower, Mf, holds the replica's middle node at the target of ``in``
and takes up the difference of the two replica sources.

Every mirror ratio is made of repeated unit devices, because the kit's models
are binned in width (R15). The output mirrors use units of L = 2 um, 4/2 for
NMOS and 16/2 for PMOS (R21).

.. list-table:: Devices of the signal path
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Units
   * - Mni
     - ``nfet_03v3_nvt``
     - 60/0.5, 10 fingers
     - 1
   * - Mpi
     - ``pfet_01v8_lvt``
     - 120/0.35, 20 fingers
     - 1
   * - Mp1
     - ``pfet_01v8_lvt``
     - 8/2
     - 14
   * - Mn1
     - ``nfet_01v8_lvt``
     - 6/2
     - 14
   * - Mpc
     - ``pfet_01v8_lvt``
     - 48/0.35, 8 fingers
     - 1
   * - Mnc
     - ``nfet_01v8_lvt``
     - 48/0.5, 8 fingers
     - 1
   * - Mn2, Mn3
     - ``nfet_01v8_lvt``
     - 4/2
     - 4 each
   * - Mp2, Mp3
     - ``pfet_01v8_lvt``
     - 16/2
     - 4 each
   * - Mn4, Mp4
     - as Mn3 and Mp3
     - 4/2 and 16/2
     - 1 each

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
drain node (XCr, 24/5 with four fingers) is needed for stability. Without it
the Mr1 and Mr2 loop rang near 50 MHz at ff_cold in a power-up transient probe
on 2026-12-22, and with it all five corners settled.

From the reference, two diode legs make the gate lines ``nbias`` for Mn1 and
``pbias`` for Mp1, so both current sources take their current from one
reference through unit mirrors (the plan, section Leakage compensation). The
cascode gates come from diode and resistor legs that track the thresholds
over the corners. Every bias gate in the signal path is filtered. Mp1 and Mn1
see a ``res_xhigh_po_0p35`` of L = 200 um and a MOS gate capacitor, and the
two replica outputs see the same resistor and a 25 by 25 um MIM capacitor
(R4, R8, R10).

Operating point
---------------

The bench ``core_op`` holds ``outa`` at ``vref`` = 0.92 V through an ideal
16 kOhm load and closes an ideal, range-limited leakage loop from ``outb`` to
``in``. It prints the node voltages, the branch currents and each stack
device's Vds beyond Vdsat. The ``xhigh_po`` model has a second DC solution at
a few hundred volts, so the bench sets nodesets on the gate lines. The table
comes from ``signoff sim signoff/channel.toml core_op --schematic``, run on
2026-12-22.

.. list-table:: Nodes on the schematic (V, and mV for outa)
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - in
     - 0.754
     - 0.691
     - 0.737
     - 0.821
     - 0.767
   * - A
     - 1.034
     - 1.054
     - 0.982
     - 1.007
     - 1.096
   * - B
     - 0.424
     - 0.173
     - 0.381
     - 0.663
     - 0.449
   * - replica middle
     - 0.754
     - 0.695
     - 0.737
     - 0.818
     - 0.767
   * - outa minus vref
     - -0.16
     - -0.20
     - -0.11
     - -0.18
     - -0.30
   * - Mrn Vds (mV)
     - 226
     - 351
     - 177
     - 122
     - 293

All nodes sit in the plan's windows at ss_cold (section Headroom at 1.4 V),
and signoff's rows ``core_in``, ``core_a``, ``core_b`` and ``core_out`` hold
them as rows of the project's own. Node B at ss_cold is 23 mV above its
floor of 0.15 V.

.. list-table:: Currents on the schematic (uA)
   :header-rows: 1

   * - Branch
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Mni
     - 34.1
     - 27.4
     - 29.7
     - 41.8
     - 39.6
   * - Mpi
     - 30.8
     - 23.8
     - 27.4
     - 38.1
     - 34.8
   * - Mp1
     - 86.7
     - 73.2
     - 70.7
     - 101.9
     - 109.6
   * - Mn1
     - 84.7
     - 71.6
     - 69.6
     - 98.7
     - 106.2
   * - Mpc
     - 52.6
     - 45.7
     - 41.0
     - 60.1
     - 70.0
   * - Mnc
     - 53.9
     - 47.8
     - 42.2
     - 60.7
     - 71.5
   * - outa
     - 53.4
     - 46.6
     - 41.6
     - 61.0
     - 71.1
   * - outb
     - 13.4
     - 11.6
     - 10.4
     - 15.3
     - 17.8
   * - reference
     - 5.68
     - 5.45
     - 4.74
     - 6.14
     - 7.08
   * - leakage loop
     - -3.2
     - -3.6
     - -2.3
     - -3.7
     - -4.8
   * - supply
     - 276
     - 239
     - 221
     - 319
     - 357

The reference is lowest at ss_hot, at 0.83 of its tt value. There the input
devices carry 29.7 and 27.4 uA and the cascode branches 41.0 and 42.2 uA,
which meets the first cut's 25 uA and 40 uA. At ss_cold Mpi carries 23.8 uA,
because the slow PMOS threshold moves more than the replica follows. The
sizer sizes the currents at the reference's lowest corner from the tables and
will have to cover this case as well. The leakage loop takes up the
imbalance of Mp1 and Mn1, which is 2.3 to 4.8 uA.

.. list-table:: Vds beyond Vdsat on the schematic (mV)
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Mp1
     - 231
     - 171
     - 185
     - 299
     - 272
   * - Mn1
     - 310
     - 87
     - 256
     - 523
     - 351
   * - Mni
     - 228
     - 324
     - 180
     - 121
     - 290
   * - Mpi
     - 259
     - 473
     - 278
     - 54
     - 259
   * - Mpc
     - 238
     - 269
     - 200
     - 190
     - 287
   * - Mnc
     - 271
     - 284
     - 245
     - 254
     - 305
   * - Mn2
     - 491
     - 559
     - 458
     - 434
     - 534
   * - Mp2
     - 485
     - 702
     - 452
     - 288
     - 537
   * - Mn3
     - 732
     - 778
     - 720
     - 690
     - 753
   * - Mp3
     - 339
     - 298
     - 245
     - 380
     - 437
   * - Mn4
     - 731
     - 776
     - 719
     - 689
     - 751
   * - Mp4
     - 340
     - 300
     - 246
     - 382
     - 439

Every device keeps at least 50 mV, the bound of the project's row
``core_headroom``. The tightest are Mn1 at ss_cold (87 mV) and Mpi at ff_hot
(54 mV), where the input node rises to 0.82 V and node B to 0.66 V. The bench
reads Vdsat from the device models, which the extracted netlist does not
offer, so these margins are taken on the schematic only.

Mismatch
--------

Thirty fixed-seed mismatch samples at tt came from
``signoff sim signoff/channel.toml core_op --schematic --samples 30 --corner tt``,
run on 2026-12-22. The statistics below are over the 30 samples.

.. list-table:: Mismatch at tt, 30 samples
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range
   * - outa minus vref (mV)
     - -2.1
     - 21.4
     - -48.7 to 40.0
   * - leakage loop (uA)
     - -3.9
     - 2.5
     - -9.5 to 0.4
   * - in (V)
     - 0.758
     - 0.012
     - 0.737 to 0.784
   * - smallest Vds beyond Vdsat (mV)
     - 201
     - 24
     - 131 to 236
   * - supply (uA)
     - 279
     - 11.5
     - 251 to 306

The spread of ``outa`` comes mostly from branch b, whose single unit mirrors
set ``outb``, which the leakage loop holds at ``vref``. Branch a then carries
the mismatch between the two branches into R_L. Its three sigma, about
64 mV, comes off the output range that +/-400 fC may use (S3), and the
linearity bench of step 4 has to show the swing with that margin taken off.
The loop's largest standing current, 9.5 uA, also comes out of its range,
which the leakage bench's ``lcc_margin_ua`` row judges (R17).

Open points
-----------

The supply current is 221 to 357 uA, above the plan's estimate of 180 uA and
the specification's stretch bound of 150 uA. The bias legs, the reference and
the replica take about 70 uA of it at tt, and every current scales with the
reference. The sizer's step revisits the bias legs.

The first cut has no source degeneration. The noise row needs it (R22), and
the sizer adds it with the low-voltage mirror inputs.

The core has no layout yet. Its items on signoff's rows stand on the pending
list until the second part of step 1 draws it and the operating point runs
on the extracted netlist.
