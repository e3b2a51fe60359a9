Memory column
=============

The design
----------

The column keeps the channel's recent output in 16 cells and reads the
triggered ones back at 2.5 MHz, as in the paper, section VI. Each cell is a
MIM capacitor of about 200 fF with a write switch to the write bus and a read
switch to the read bus. Both switches are native ``nfet_03v3_nvt`` devices
near W = 1 um and L = 0.5 um, because an LVT transmission gate has a dead zone
around mid-rail at 1.4 V and its PMOS would drain a cell within a microsecond
at ff_hot. We write by bottom-plate sampling against ``vcm``, which sits near
0.5 V, and read by flipping the cell around onto a folded-cascode OTA with a
``pfet_01v8_lvt`` input pair. A native source follower after the OTA drives
the 2 pF output load, and the read loop closes at the follower's output so
that its Vgs stays out of the read value. The input range is 0.68 V to 1.16 V,
where the off switches leak little, and the channel's ``vref`` (*The amplifier
channel*, section Design) lies inside it. Outside a read the read bus is
parked at ``vref`` and never at ``vcm``. The plan (*arlfrontsizer
architecture*) gives the reasoning in its section The memory column.

Reset before each write
-----------------------

The channel drives the write bus straight from its load resistor, with no
buffer. When a write switch closes, the cell shares its old charge with the
bus, and the bus has only part of a 25 ns slot to recover. A probe on
2026-12-22, with an ideal 20 kOhm source, 0.9 pF of bus, a 0.2 pF cell and a
3 kOhm switch, left 14.7 mV of a 240 mV difference between the old contents
and the bus in the new sample, and 29.5 mV of a 480 mV difference (the design
review, R11).

We therefore reset each cell to ``vref`` in the slot before its write, while
its bottom plate sits at ``vcm``. The pointer selects that cell on ``wrst``.
What is left is a fixed fraction of the present signal, about 6 % in the
probe. It is a gain error of the write that is the same for every cell and
remembers nothing of earlier samples, and the tool counts it when it chooses
the cell capacitor.

The resets load the channel all the time. A 0.2 pF cell reset 40 million
times a second acts as a 125 kOhm resistor from the bus to ``vref``, and
beside the plan's 20 kOhm estimate for R_L it takes about 14 % from a slowly
varying output. Each reset also returns up to 48 fC to ``vref``, which is
R_L's return too, so the column carries its own decoupling capacitor on
``vref``.

The write bench shows both effects at each corner. It drives the column
through the channel's output network, which is the channel's extracted
netlist once the channel is signed off and bench elements of R_L and the
output capacitance until then. It applies a full-scale pulse of each sign and
then holds the baseline for a full ring. It feeds ``vref`` through 10 kOhm so
that the charge of the resets shows.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Result
     - Meaning
     - Limit
   * - ``history_error_mv``
     - The largest error of a cell written at baseline after the pulse.
     - At most 15 mV, a row of the project's own configuration.
   * - Write gain
     - The gain of the write, which shows the load of the resets.
     - Printed. The tool sizes the channel's gain and the cell for it.

Trigger refusal
---------------

In normal operation the pointer advances at 40 MHz over the 16 cells and
skips every protected cell. A trigger protects the cell written ``latency``
write cycles earlier, which the pointer finds in its history of the last 16
written addresses. The sequencer reads the protected cells at 2.5 MHz in
trigger order and releases each one after its read.

A burst of triggers can use up the ring. A protected sample lasts only as
long as the pointer has other free cells to write before it comes back, and
the reset destroys the sample one slot before the pointer writes over it.
Reads free only one cell in 16 write cycles, so they cannot keep up with a
burst. The controller therefore accepts a trigger only if more than
``latency`` + 1 cells stay unprotected after it. Otherwise it refuses the
trigger, protects nothing and raises ``refused``, which holds until the next
read. With ``latency`` 10, a burst on eight successive cycles has its first
four triggers accepted and the last four refused.

The design review, R12, first set the limit at ``latency`` cells. The design
review, R18, showed that the reset takes one more slot, and its rule replaces
the earlier one. Under the earlier rule a trigger that came just after a read
had released a cell could find twelve cells free, leave eleven, and be
accepted while its sample was being reset.

The Icarus testbench drives bursts up to this limit and one past it, and a
trigger that comes just after a read has released a cell. Its scoreboard
treats a reset as destroying the sample. It checks every accepted read
against the time of its sample and every refusal against the count of free
cells.

Offset at vcm
-------------

The offset bench works the read amplifier at the common mode of a real read.
Both OTA inputs sit at ``vcm``, as in the flip-around read. The feedback from
the follower's output to the inverting input passes through a bench source of
0.92 V minus ``vcm``, and the offset is the follower's output minus 0.92 V.
The read pair, its load and the follower are all inside the loop.

A unity-gain bench at 0.92 V would be simpler, but it puts both gates of the
PMOS pair at 0.92 V. At ss_cold the 1.4 V supply then leaves 0.48 V for Vsg
and the tail, and the pair carries almost no current. A probe on 2026-12-22
gave 0.4 nA in a 20/1 um device with its gate at 0.92 V, against 7.4 uA at
0.5 V (the design review, R13). That bench would fail a sound amplifier, and
an amplifier redesigned to pass it would be measured at a common mode that the
column never uses.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Result
     - Limit
   * - Offset sigma over 30 fixed-seed mismatch runs
     - The specification's 5 mV limit. The tool sizes the read pair for
       3.5 mV.
   * - Mean offset plus and minus three sigma
     - Inside the specification's window of +/-15 mV.
   * - Current of the read pair
     - Printed beside the offset at ss_cold and ff_hot.

Status
------

None of these rules is built yet. Each stands on the project's pending list,
as ``todo:row:history_error``, ``todo:row:trigger_refusal`` and
``todo:row:offset_at_vcm``, until steps 8 and 9 of the plan add its bench.
