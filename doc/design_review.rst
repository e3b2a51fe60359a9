Design review
=============

The design review (*Design review of the plan*) read the plan against the
statement of work before any design work began, and a second review, a review
of the changed plan and probe decks of the whole core brought its findings up
to R22. A review of the step 5 plan added R23 to R28 and R33, without severities. The failing case and the fix of every finding are now part of the plan
(*arlfrontsizer architecture*), and the design review gives them in full. The
table below names the bench, test or run that must show each fix, and where it
stands. The schematic figures of R1, R16, R20, R21 and R22 come from the
``signoff run`` of ``.ci/run`` on a clean clone of commit b83b4a7 on
2026-12-23.

Findings
--------

Steps refer to the plan, section Order of work. The severities are the
design review's own. S1 to S3 are the three smaller points of the review of
the changed plan, which the design review lists without a number.

.. list-table::
   :header-rows: 1
   :widths: 5 16 27 8 22 22

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - INL at full scale with a weak-inversion input pair
     - Behavioural models of the first cut gave 3 to 7 % INL at 27 C against
       the specification's 1 % limit.
     - high
     - A wide pair near 4 ns passes the detector current, and an output pole
       near 18 ns shapes the pulse.
     - The sizer's large-signal check (largesignal tests, step 3) gives the
       chosen point 0.92 % at ss_hot, over its 0.8 % bound. The linearity
       bench at the five corners prints INL, the input node's excursion and
       the smallest current in Mp2 and Mn2. On the schematic INL is 0.005 to
       0.91 % and the excursion 27 to 35 mV (step 4, built).
   * - R2
     - The 16-level ramp repeats with the ring
     - A pointer that writes over the only protected cell writes the same
       level again, so the read-back error stays at 0 mV.
     - high
     - The ramp has 17 levels of 30 mV from 0.68 V to 1.16 V, one more than
       the ring.
     - The pointer-fault patch with one isolated trigger, which must fail the
       pattern test by at least 30 mV. Not built yet, step 9.
   * - R3
     - Equations 8 and 9 cannot predict the bench's ENC
     - The bench would read about 4100 e at tt against 2970 e predicted, 28 %
       apart against the specification's 25 % limit.
     - high
     - The tool passes the noise densities of equations 6 and 7 and the 4 fC
       signal through the bench's own chain of poles and triangle.
     - The chain tests compare the tool's shape factors with a numerical
       convolution (step 3, built). The noise bench's post script prints
       ``spec:model_enc`` at five corners, met on the schematic within
       13.9 % (step 4).
   * - R4
     - Bias-gate noise at the hot corners
     - A 5 uA bias diode mirrored at a ratio of 7.2, with its NMOS leg, raises
       ENC to 6180 e at 85 C against the specification's 5000 e limit.
     - high
     - Every bias gate in the signal path is filtered near 100 kHz, and
       equation 7 counts the bias network.
     - The noise bench at the five corners prints each device's contribution,
       and ``spec:model_enc`` holds it against the sizer's equation 7 within
       7.1 % on the schematic (step 4). The filter resistors' thermal noise is
       not in the bench, because ngspice does not simulate it.
   * - R5
     - Two fault patches pass their named checks
     - Mn3 at half width keeps 1.72 mV of gain, which passes
       ``spec:gain_pos``.
     - high
     - The patches act on the writers and the layout generator after the
       predictions, with ``spec:model_gain`` and ``spec:model_ri`` entries
       added.
     - Both patches at the five corners, printing gain, ENC and
       ``gain_error_pct`` beside the clean run. Not built yet, step 6.
   * - R6
     - The gain rows leave the channel's sign open
     - Read as the largest rise, ``gain_pos`` of the inverting channel is near
       0 mV at every corner.
     - medium
     - ``gain_pos`` is the baseline minus the output minimum for +4 fC, and
       ``gain_neg`` the output maximum minus the baseline for -4 fC.
     - The pulse bench prints ``gain_pos`` and ``gain_neg`` with the channel's
       inverting sign, and its method test (tests/benches.test) runs the deck
       on an ideal two-pole channel and catches a swapped edge (step 4).
   * - R7
     - The follower's Vgs lands in every read value
     - A follower after the flip-around loop shifts every read by up to
       +200 mV at ff_hot.
     - medium
     - The loop closes at the follower's output, and the follower runs in
       weak inversion.
     - The offset bench (step 8) and the pattern test (step 9) at ss_cold and
       ff_hot, printing the error at every ramp level. Not built yet.
   * - R8
     - Gain falls below 1.5 mV at ff_hot
     - R_L at 10.4 kOhm and a slower input gave a peak of 1.40 to 1.51 mV
       against the specification's 1.5 mV limit.
     - medium
     - The output network sets the gain, whose nominal keeps every corner at
       1.6 mV or more over the passives' spread, and the reference has a
       start-up circuit.
     - The pulse bench at the five corners, 1.66 to 1.78 mV on the schematic,
       and the power-up bench, whose reference settles within 1e-4 % by 20 us
       (step 4). The pulse bench on the extracted channel comes in step 5.
   * - R9
     - A read bus parked at ``vcm`` drains the stored cells
     - A native switch facing a bus at 0.5 V leaks 1.75 mV/us, up to 10 mV
       for a cell that waits 6 us.
     - medium
     - The read bus is parked at ``vref``, the column's range moves to 0.68 V
       to 1.16 V, and the switches shrink to about W = 1 um, L = 0.5 um.
     - The pattern test at ff_hot with 16 triggers back to back, printing the
       error against waiting time. Not built yet, step 9.
   * - R10
     - Quiescent current above the stretch row
     - The channel would draw about 160 uA against the specification's
       150 uA stretch limit.
     - medium
     - Branch b becomes a 1:4 copy, and the stretch row may stay unmet.
     - The operating-point bench prints every branch current with the
       leakage loop in place (step 4). The supply is 264 to 410 uA, and the
       stretch row stays unmet.
   * - R11
     - Old cell contents kick the write bus. From the second review, raised
       as an issue on the project's tracker.
     - A cell holding an old full-scale value stored 14.7 mV of false signal
       in the probe, and 29.5 mV after a 480 mV change.
     - high
     - The column gets a ``vref`` port, and each cell is reset to ``vref`` in
       the slot before its write.
     - The write bench through the channel's output network, printing
       ``history_error_mv`` and the write gain. Not built yet, step 8.
   * - R12
     - A burst of triggers protects a sample that is gone. From the second
       review, raised as an issue on the project's tracker.
     - With latency 10, the eighth trigger of a burst on eight successive
       cycles asks for a sample that the pointer overwrote at t+6.
     - high
     - A trigger is accepted only if more than ``latency`` cells stay free.
       R18's stricter rule supersedes this fix.
     - The Icarus testbench with bursts up to the limit and one past it. Not
       built yet, step 9.
   * - R13
     - The offset bench starves the read pair. From the second review, raised
       as an issue on the project's tracker.
     - With its gate at 0.92 V at ss_cold, a 20/1 um PMOS carried 0.4 nA
       against 7.4 uA at 0.5 V.
     - high
     - Both OTA inputs sit at ``vcm``, and the feedback passes through a
       bench source of 0.92 V minus ``vcm``.
     - The offset bench at ss_cold and ff_hot, printing the pair's current
       beside the offset. Not built yet, step 8.
   * - R14
     - The replica's middle node is undefined and its native half sits in
       triode
     - With a diode-connected native replica, the pair took 61 to 66 uA of
       the 65 uA and left 0.5 to 3.5 uA to the branches.
     - high
     - A follower holds the middle node at the input node's target, and a
       small loop drives the native half's gate with its drain near node A.
     - ``core_op`` at the five corners, printing the input node, the
       replica's middle node, the replica's native Vds and each branch
       current. Covered in step 1.
   * - R15
     - Mirror ratios of unequal widths move the output off ``vref``
     - Branch b drawn as 2 um devices against 8 um ones put ``outa`` 90 to
       130 mV below ``vref``.
     - medium
     - Every mirror ratio is made of repeated unit devices of one width and
       length.
     - ``core_op`` at the five corners, printing ``outa`` minus ``vref`` with
       the unit mirrors, covered in step 1. The operating-point bench's 30
       mismatch samples at tt keep ``out`` within -19 to +27 mV of ``vref``
       (step 4).
   * - R16
     - The branches run short of current at ss_cold
     - With a constant-gm reference I_bm falls to about 27 uA, and the rising
       branch keeps 3 uA or less at 400 fC.
     - high
     - A threshold-referenced reference, 0.84 to 1.23 of its tt current, with
       I_bm sized at the lowest corner.
     - ``core_op`` prints the branch currents with the real reference at every
       corner, which covers part of it in step 1. The sizer's reference module
       solves the reference at every corner from the tables, and its tests
       hold the tt current within 15 % of simulation (step 3). The sizer's
       operating-point module solves the R22 core's currents at every corner
       (operating tests), within 2 % of ``core_op`` for the sources and 10 %
       for the pair. At ss_cold with the real reference the linearity bench
       keeps at least 9.7 uA in an Mp2 unit and 8.8 uA in an Mn2 unit at
       full scale, 70 and 63 % of their currents at rest (step 4, built).
   * - R17
     - The leakage loop runs out of range at ss_cold
     - A fixed 12 uA source falls near 8 uA, against 10 uA of leakage plus up
       to 7.6 uA of imbalance.
     - high
     - Push-pull feedback covers both in each direction, and the project's
       configuration holds ``lcc_margin_ua`` above zero.
     - The leakage bench at the five corners prints ``lcc_margin_ua`` for
       both signs, and the project's row holds it above zero. It is met on
       the schematic, 9.2 uA at least (step 4). The sizer solves the
       feedback's current at every corner (step 3).
   * - R18
     - The reset before a write shortens a sample's life by one slot
     - A trigger that finds twelve cells free passes R12's rule while its
       sample is being reset, and the read returns ``vref``, 30 to 240 mV
       off.
     - medium
     - A trigger is accepted only if more than ``latency`` + 1 cells stay
       unprotected after it.
     - The Icarus testbench, whose scoreboard treats a reset as destroying the
       sample, with a trigger just after a read has released a cell. Not
       built yet, step 9.
   * - R19
     - ngspice drops the temperature coefficient of ``res_xhigh_po``
     - The probe gave 25.56 kOhm at -40 C, 27 C and 85 C alike, where the
       model card means about +17 % and -14 %.
     - medium
     - Predictions stay on the simulated values with a silicon estimate
       beside them, and the crossings study applies the coefficients.
     - The reference tests hold the tool's silicon factor against the model
       card at -40 C and 85 C, with a case just past each (step 3, built).
       With each body run as a plain resistor carrying the card's
       coefficients, the channel with its core extracted fails INL at
       ss_cold, where R_L rises and the mirror inputs' wiring capacitance
       adds its error. The rest of the crossings study comes in step 10.
   * - R20
     - The power-up row watches the reference and not the channel
     - With its integrator discharged, ``out`` starts up to 240 mV from
       ``vref`` and is still 67 mV off at 20 us.
     - medium
     - The integrator is preset to its zero-leakage level, and the bench
       prints ``out_settle_mv`` 100 us after the ramp.
     - The power-up bench at the five corners prints ``out_settle_mv``, and
       the project's row holds it under 15 mV. A power-on timer in the core
       bypasses the gate filters and speeds up the integrator for its first
       14 to 32 us after the bench's 1 us ramp, and the row is met on the
       schematic at 1.7 to 9.4 mV (step 4, built). The method is tested on
       a synthetic channel.
   * - R21
     - INL of the whole core fails at the slow corners
     - With 20 kOhm and 0.9 pF, Mp3 ran out of headroom and INL reached
       3.63 % at ss_hot.
     - high
     - Output mirrors of L = 2 um units with a wide PMOS side, and R_L of
       16 kOhm with 1.125 pF.
     - The trade's margin with the full-scale swing on Mp3 and Mn3 and its
       column-range check (size tests just past each bound, step 3). The
       chosen point misses that margin by 12 mV at ss_hot by the sizer's
       estimate. The linearity bench at the five corners prints the
       output's highest point at -400 fC beside INL, 1.027 to 1.043 V on the
       schematic (step 4, built). Its run after extraction comes in step 5.
   * - R22
     - ENC of the whole core is far above the plan's estimate
     - The probe gave 12800 e at tt with unfiltered bias gates, and 8170 to
       8400 e with filtered ones.
     - high
     - Every current source and mirror in the signal path is degenerated,
       with low-voltage mirror inputs, and equation 7 counts each device.
     - The operating tests hold a degenerated unit's noise between 4kT/R and
       its undegenerated noise and its current against its resistor (step 3,
       built). ``core_op`` passes at the five corners with the source
       resistors. The noise bench at the five corners gives 3869 to 4710 e
       on the schematic and prints each device's contribution, and
       ``spec:model_enc`` holds the sizer's ENC within 6.2 to 7.1 % of it
       (step 4, built). The sizer finds the bias filters' thermal noise,
       which ngspice does not simulate, at 1200 to 1500 e.
   * - R23
     - The area estimate and the capacitors that sit over the filters
     - Summed as listed, the plan's savings counted a corner of the core twice
       and freed the filters' 3840 um2 although MIM capacitors sit over them.
     - not given
     - The plan gives the savings in sequence on the shrinking core, about
       19500 um2 by layout alone, and counts the MIM's new place.
     - ``make`` prints the drawn channel area and signoff's area row judges
       it. Not built yet, step 5c.
   * - R24
     - The trade's verification rejects every candidate the model accepts
     - The sizer left out the integrator's 1268 to 1518 e, so a candidate
       at its 4500 e target measured about 4750 e.
     - not given
     - Equation 7 counts the integrator and the ``res_xhigh_po`` bodies, and
       the trade verifies up to six candidates.
     - The model's part is built (step 5a). The equations tests hold the
       integrator's closed form against a hand value and against the loop
       built up step by step, and the noise bench's method tests hold its
       injectors against 4kT R. The trade's printout is built (step 5b). In
       the ``make`` of ``.ci/run`` on a clean clone of 5f1901c the model
       accepted no candidate, and the six that the short benches ran all
       missed. For the kept candidate the model's ENC lies 3 to 5 % under
       the bench's at ff_hot, ``ff_hot_1v4`` and ``ss_hot_low`` (*The sizer*, section The trade). ``spec:model_enc``
       gives 2.6 to 4.5 % on the schematic in the same run. The row after
       extraction comes in step 5d.
   * - R25
     - A pseudo-resistor filter cannot hold its line at the slow corners
     - Two diode-connected PMOS moved the filtered node by 4.2 mV at ss_hot
       and let it run to vdd at ss_cold.
     - not given
     - Such an element is accepted only where a DC check at five corners
       and two gmin values holds Mp1 and Mn1 within 1 %.
     - Built (step 5b). The ``op`` bench's rows ``filter_line_n`` and
       ``filter_line_p`` give -0.043 to 0.066 % with the poly resistor at
       the five corners in the ``signoff run`` of 5f1901c. ``make
       study-filter`` puts the pseudo-resistor of R25 in its place, with
       the junctions' areas in the netlist, at two gmin values. It misses
       1 % at every corner and its gmin runs disagree, so it was refused
       (*The amplifier channel*, section Gate filters).
   * - R26
     - An area model refitted to the layout it is judged on
     - A model refitted to each layout passes a 10 % test by construction.
     - not given
     - The model is fitted once to the step 4 core and its constants are
       committed.
     - Built (step 5a). ``make area`` holds the drawn core within 10 % of the
       frozen model and fails on a missing or garbled figure, and the area
       tests hold both limits. Only ``make area-fit`` refits, and no build
       or test runs it. The step 4 core gives 31562 um2 drawn and predicted.
       The core of step 5b, outside the fit, is drawn at 31561 um2 against
       34558 um2 by the model, 8.7 % under it, in ``make area`` of the
       ``.ci/run`` of 5f1901c. The dense core is judged in step 5c.
   * - R27
     - ``vref`` carries R_L's return current
     - About 0.37 pC a pulse returns to ``vref``, enough to move it by 37 mV
       through the write bench's planned decoupling.
     - not given
     - ``vref`` comes from the tile's reference buffer, and the write bench
       models it behind 200 Ohm.
     - The channel's ports table names the return. The write bench comes in
       step 8.
   * - R28
     - The CI budget on two cores
     - Tables, channel benches and the trade's verification would take 36 to
       43 minutes before the column and the faults.
     - not given
     - Each part of CI has a budget on two cores, and ``make`` builds the
       tables of tt, ss and ff only.
     - Built (step 5a). ``make tables-all`` adds sf and fs. ``taskset -c 0,1
       .ci/run`` on a clean clone of 0879e9a took 16 min 51 s.
   * - R33
     - The channel fails at the crossings of the specification's ranges
     - The step 4 channel missed INL at all four crossings tried (1.20 to
       2.30 %) and ENC at the slow process, 85 C and 1.4 V with low
       passives (5178 e).
     - not given
     - The tool judges its candidates at the four crossings and verifies
       at the worst two from step 5b, and the crossings become rows after
       extraction in step 5d.
     - The trade's judgement and short benches at the crossings are built
       (step 5b). In the ``.ci/run`` of 5f1901c the kept candidate gave
       1.77 % INL and 4968 e at ``ff_hot_1v4`` and 1.11 % and 5200 e at
       ``ss_hot_low``, so the crossings still miss INL and ENC. The trade's
       tests hold the crossings' definitions. The rows come in step 5d.
   * - S1
     - The column loads the write bus like a 125 kOhm resistor
     - A 0.2 pF cell reset 40 million times a second lowers a slowly varying
       output by about 14 %.
     - small
     - The tool sizes the channel's gain and the cell capacitor for this
       load.
     - The write gain printed by the write bench. Not built yet, step 8.
   * - S2
     - The reset charge returns to ``vref``
     - Each reset returns up to 48 fC to ``vref``, which is also R_L's return.
     - small
     - The column carries its own decoupling on ``vref``, and the write bench
       feeds ``vref`` through 10 kOhm.
     - The write bench. Not built yet, step 8.
   * - S3
     - Branch mismatch lands on ``out`` through R_L
     - The three-sigma spread of the mismatch comes off the roughly 170 mV
       that -400 fC needs above ``vref``.
     - small
     - The spread is taken off the output range that +/-400 fC may use.
     - 30 fixed-seed mismatch samples of ``core_op`` at tt, printing ``outa``
       minus ``vref``. Covered in step 1.

Open cases
----------

The column's cases R11, R12, R13 and R18 each stand on the project's pending
list until their benches exist. R11 is ``todo:row:history_error``, R12 and
R18 share ``todo:row:trigger_refusal``, and R13 is ``todo:row:offset_at_vcm``.
