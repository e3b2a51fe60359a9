Device tables
=============

The sizer reads the small-signal behaviour of the three transistor types
from lookup tables that ngspice builds at every process corner. This is
step 2 of the plan (*arlfrontsizer architecture*, section Order of work).
The tables hold what a gm/ID design needs, which is the current, the
conductances, the gate capacitances, the threshold and the drain thermal
noise, over the whole bias plane that the 1.5 V supply allows.

The sweep
---------

We run one ngspice session per process corner, and each session loads the
kit's combined model library once. The corners are tt, ss and ff, and sf and
fs for the crossing study of step 10. Inside a session the deck holds one
bank for each device type. A bank is a row of 65 devices of width 5 um, one
for each drain voltage from 0 to 1.6 V in 25 mV steps, with all gates on one
source. A dc sweep of that gate source then gives the whole VGS by VDS plane
in one analysis, and a noise analysis at each gate voltage reports the drain
thermal noise of all 65 devices at once. The session walks the lengths with
``alterparam`` and ``reset``, the source-bulk voltage with ``alter`` and the
temperature with ``set temp``.

.. list-table:: Grid of the tables
   :header-rows: 1

   * - Device
     - Lengths (um)
   * - ``nfet_01v8_lvt``
     - 0.15, 0.25, 0.35, 0.5, 1, 2
   * - ``pfet_01v8_lvt``
     - 0.35, 0.5, 1, 2
   * - ``nfet_03v3_nvt``
     - 0.5, 0.7, 0.9

Every device is swept at VSB of 0, 0.3, 0.6 and 0.9 V, at -40, 27 and 85 C,
over VGS from -0.4 V to 1.6 V and over VDS from 0 to 1.6 V, both in 25 mV
steps. The native device conducts below VGS = 0 V, and in the core its gate
sits a little below its source, so the VGS axis starts at -0.4 V for every
device. The three banks walk
their lengths side by side, because each analysis solves every bank. Noise
runs first after each ``reset`` with only the drain noise terms saved, since
a save list of operating-point values would hide the noise terms and looking
each of them up among all noise terms costs more than the analysis.

``make`` runs ``tables/sweep.tcl`` on the corners tt, ss and ff, one ngspice
thread each and up to three at a time, and writes one file per corner and
device under ``build/tables``. ``make tables-all`` adds sf and fs for the
crossings, which CI does not build, so that the tables keep within their
share of the CI budget on two cores (the plan's section Budgets). In
``make tables`` on 2026-12-22 the five corners took 24.6 minutes of
processor time and 6.8 minutes with five at a time.

Columns
-------

Each file is tab-separated. Its first line names the generator, the kit, the
corner, the device, the width and the grid, and its second line names the
columns. For the PMOS device every voltage, the current and the threshold
are magnitudes referred to the source, so that both polarities read alike.
Values belong to the device of the table's width.

.. list-table:: Columns and the ngspice quantities behind them
   :header-rows: 1

   * - Column
     - Unit
     - Source in ngspice
   * - ``temp_c``, ``l_um``, ``vsb_v``, ``vgs_v``, ``vds_v``
     - C, um, V
     - the grid point
   * - ``id_a``
     - A
     - ``@m[id]``, as a magnitude
   * - ``gm_s``, ``gmbs_s``, ``gds_s``
     - S
     - ``@m[gm]``, ``@m[gmbs]``, ``@m[gds]``
   * - ``cgg_f``
     - F
     - ``@m[cgg]`` plus the overlap terms ``@m[cgso]``, ``@m[cgdo]`` and
       ``@m[cgbo]``
   * - ``cgs_f``
     - F
     - ``@m[cgso]`` minus ``@m[csg]``
   * - ``cgd_f``
     - F
     - ``@m[cgdo]`` minus ``@m[cdg]``
   * - ``vth_v``
     - V
     - ``@m[vth]``, as a magnitude
   * - ``sid_a2_hz``
     - A2/Hz
     - the square of the ``.id`` term of the noise analysis at 1 MHz

BSIM4 reports the intrinsic capacitances without the overlap terms. With
them left out, Cgg of the NMOS devices came out 19 % and 40 % below the gate
current of an AC run, so the overlap terms are added back. Cgs and Cgd use
the transcapacitances ``csg`` and ``cdg`` with their sign turned, which is
what the source and drain currents show when the gate is driven.

The noise analysis gives no drain noise density where the holistic thermal
noise term of the model turns negative, close to VDS = 0 on the native
device. Those points read ``nan`` in the noise column, and the reader refuses
any request that touches them.

Reading a table
---------------

``tables/lookup.tcl`` loads a table after checking its header against the
requested kit, corner and device. It interpolates linearly in all five grid
coordinates and returns ID/W, gm/ID, gds/ID, Cgs/W, Cgg/W, the noise density
and the raw columns. It can also find the VGS at which gm/ID reaches a given
value. It refuses a missing file, a header of another kit, corner or device,
a garbled or short table and any point outside the grid, and it never
returns a number in those cases.

Checks against a second simulation
----------------------------------

``make test`` sweeps the coarse slice grid at tt and compares one bias point
per device with a separate ngspice run of a single device. The slice grid
has 200 mV steps, two source-bulk voltages and two temperatures, so the test
takes seconds. Each figure must agree within 3 %.

.. list-table:: Second simulations
   :header-rows: 1

   * - Table column
     - Second simulation
   * - ``gm_s``
     - finite difference of ID over 10 mV of VGS
   * - ``cgg_f``
     - imaginary part of the gate current in an AC run at 1 MHz
   * - ``cgs_f``
     - imaginary part of the source current in the same run
   * - ``sid_a2_hz``
     - noise run of the device alone, drain current through a 1 Ohm
       transresistance

In a run of these checks on 2026-12-22 the finite difference of ID came out
1.4 % below the model's gm for all three devices, Cgg agreed within 0.8 % and
Cgs within 2.3 %. The noise density agreed to the printed precision.

Mismatch
--------

``tables/pelgrom.tcl`` fits the Pelgrom coefficients at tt and 27 C from a
fixed-seed run of 100 device pairs at each of three sizes, with mismatch
switched on by the kit's ``tt_mm`` section. The threshold of each device is
the gate voltage at 100 nA W/L, and the beta mismatch is the current
difference of a pair with each device 0.3 V above its own threshold. The fit
is a least-squares line through the origin of sigma against 1/sqrt(WL).

.. list-table:: Pelgrom coefficients, tt, 27 C
   :header-rows: 1

   * - Device
     - Fit sizes W x L (um)
     - A_VT (mV um)
     - A_beta (% um)
   * - ``nfet_01v8_lvt``
     - 1 x 0.5, 2 x 1, 4 x 2
     - 7.94
     - 0.026
   * - ``pfet_01v8_lvt``
     - 1 x 0.5, 2 x 1, 4 x 2
     - 14.40
     - 1.24
   * - ``nfet_03v3_nvt``
     - 2 x 0.5, 4 x 0.7, 8 x 0.9
     - 13.56
     - 0.42

The kit models threshold mismatch only. Its mobility and oxide mismatch
lines are commented out, so A_beta is the part of the threshold difference
that still shows in the current at equal overdrive and not a mobility
mismatch. The test compares the fit with a separate 30-pair run at a fourth
size (6 x 0.5 um for the NMOS devices and 6 x 0.35 um for the PMOS), and the
measured sigma agreed within 5 % on 2026-12-22.

Benchmark
---------

``make bench-tables`` builds the reduced grid of tt twice. It sweeps it once
in our single session, and once with one ngspice launch per device, length
and source-bulk voltage, each of which loads the models again as the usual
gm/ID scripts do. The benchmark times nothing that a test judges.

.. list-table:: ``make bench-tables`` on 2026-12-22, reduced grid of tt
   :header-rows: 1

   * - Method
     - Launches
     - Time
   * - one session for the corner
     - 1
     - 6.6 s
   * - one launch per device, length and VSB
     - 26
     - 94.5 s

The single session was 14.4 times faster. The reduced grid has 100 mV steps,
VGS from -0.4 V, VSB of 0 and 0.6 V and 27 C only, so most of each separate launch is spent
loading the models.

gm/ID curves
------------

The plots below come from ``make plots``, which draws each device at tt,
27 C, VSB = 0 and an absolute VDS of 0.8 V through gnuplot.

.. image:: tables_nfet_01v8_lvt.png
   :width: 70%

.. image:: tables_pfet_01v8_lvt.png
   :width: 70%

.. image:: tables_nfet_03v3_nvt.png
   :width: 70%
