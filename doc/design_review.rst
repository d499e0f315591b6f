..
   --------------------------------------------------------------------------
   design_review.rst  findings of the plan review and their cover
   --------------------------------------------------------------------------

=======================
wurgate design review
=======================

1. Findings of the first review
===============================

The plan was reviewed before any circuit was drawn. Each finding below keeps
its number from that review. The table gives the failing case in short, its
severity, what the design does about it and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - Pump stalls near -(VCC - 0.7 V) at 2.0 V when its negative-side
       switches need the shifters
     - critical
     - Bottom-plate switches are driven capacitively from the clock phases
       and held at GND and VNEG by cross-coupled pairs, VNEG is parked by
       poly resistors, and
       the shifter's Z load is a resistor so it still switches at
       VNEG = -1.0 V
     - ``pulse`` and ``stress`` start from VNEG = 0, rows ``wake`` and
       ``function`` at ss_cold, 2.0 V
   * - R2
     - Clamp loop dead at 2.0 V through a GND-gated cascode into VNEG
     - critical
     - Stack current is copied into a GND-referenced NMOS diode, mirrored
       into a VCC PMOS and from there into the VNEG mirror that sinks from PD
     - rows ``vgs`` and ``startup`` at ss_cold, 2.0 V
   * - R3
     - Pull-down current and gate slew grow 5 to 10 times from 2.0 V to 4.2 V
     - critical
     - PD is fed through 200 kohm and limited by two NMOS diodes above VNEG,
       so the pull-down stays within about 0.2 to 0.7 mA peak over supply
     - rows ``vgs`` at 4.2 V, ``vgs_mismatch`` and ``stability``
   * - R4
     - GIDL of a 10 mm switch leaks 5 to 10 uA
     - critical
     - MA and MB are W 4.4 mm, L 0.6 each, the length with the least
       product of on-resistance and GIDL, and ``ron`` reads 8.66 ohm at
       ss_hot. The budget reads GIDL from the device's operating point
       (2.48 uA at ff, 85 C and 8.6 V), and a pair inside ``ron`` leaks at
       least 2.16 uA, so ``leak`` (2.66 uA) is out of reach with this device
     - rows ``ron`` and ``leak``, ``make budget``
   * - R5
     - Driver cascode above 10.5 V, drain junction near breakdown
     - critical
     - Cascode W 100 in its own p-well tied to its source, VGS under 1.2 V,
       with a GND-gated PMOS keeper so its source and p-well stay within
       about 1.3 V of GND while the switch is open
     - rows ``vds`` and ``junction`` on ``stress``
   * - R6
     - Clamp window too narrow
     - major
     - Three 400/0.6 PMOS diodes with bodies at S: 3.3 V at tt, about 3.8 V at
       ss_cold and 2.8 V at ff_hot
     - ``clamp.vclamp`` at every corner, mismatch rows
   * - R7
     - Tie cannot open at low VIN
     - major
     - Pull-up gate coupled from a one-shot through 1.15 pF, held at S by
       1 Mohm and clamped by two PMOS diodes
     - row ``turn_off`` on ``pulse`` at 0.1, 1.0 and 9 V
   * - R8
     - Turn-off order forward-biases p-well junctions or fights the pull-down
     - major
     - Shifter releases within 46 ns, the one-shot fires 80 to 190 ns after
       ON falls, and VNEG decays over about 110 us through its park resistors.
       ``pwell_forward`` is still open: a fast falling generator edge at
       2.0 V and the pump's first transfers at 4.2 V forward bias two
       junctions
     - project rows ``pwell_forward`` and ``junction``
   * - R9
     - S n-well dips below GND at a close at low VIN
     - major
     - Junction areas on every device, and 10 pF from S to GND in the tie. A
       turn-off at 0.1 V also drew S down, through the pull-up's tail; the
       pull-up's kick is now held near 2.7 V at 4.2 V and S stays above
       -0.1 V
     - project rows ``nwell`` on ``stress`` and ``nwell_close`` on
       ``close`` (section 5, R16)
   * - R10
     - Pump droop, ripple and reservoir size
     - minor
     - 120 pF reservoir, 200 pF flying capacitor
     - row ``wake`` at ss_cold, 2.0 V
   * - R11
     - CI time and where planted faults may aim
     - note
     - Per-run limits kept, faults aimed at short benches
     - CI time printed by ``.ci/run``

2. Findings of the second review
================================

Two further cases were found by reading the plan after the first review.
Both held for the plan and are part of the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - S1
     - Near VIN = 1 V the copy path has no headroom, so only the stack stands
       against the pull-down and VSG could pass 5.0 V unseen
     - major
     - The stack is sized to carry the whole pull-down current under 4.5 V at
       ss_cold without the copy path (4.3 V at 0.4 mA)
     - ``clamp`` steps closed VIN through 2.0, 1.5, 1.0 and 0.5 V, with
       mismatch; ``stress`` sweeps the same; project row ``clamp_vgs``
   * - S2
     - A fast rising generator edge with CTRL high lags the pull-up gate and
       opens the switch
     - major
     - An ON-gated lock ties the pull-up gate to S while ON is high; the
       pull-up gate is clamped both ways
     - ``pulse`` segment D and ``stress`` step IN 0.1 to 9 V in 100 ns while
       closed; project row ``edge_conduction``

3. Findings of the first release review
=======================================

The schematic release was reviewed block by block and its benches were rerun
at every corner. The findings keep their numbers from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R12
     - The open-switch leakage was read as drain junction leakage. The
       budget zeroed ``agidl`` with ``altermod``, which left the kit's
       length term in place, so its remainder was GIDL too, and the switch
       length had been chosen without it
     - major
     - The budget reads ``igidl``, ``isub``, ``id`` and ``ibd`` of the
       blocking device from its operating point. The switch is L 0.6 um, the
       length with the least product of channel resistance and GIDL, and
       W 4.4 mm per device for margin on ``ron``. The ``leak`` row stays out
       of reach with its best figure (design failures, section 10)
     - rows ``leak`` and ``ron``, ``make budget``
   * - R13
     - Up to 0.3 mA of the stimulus left the IN to OUT path while closed at
       VCC 4.2 V and VIN 0.1 to 1 V, because nothing starved the pull-down
       where S is too low for the copy path, and 63 to 102 uA more left S
       at VIN 9 V through the stack and the tie's lock sink
     - major
     - The pull-down has a slew mode, on for a window of 0.9 to 1.4 us
       after ON rises, and a hold mode, a mirror of 7.5 to 19 uA that the
       stack absorbs. The tie's lock sink is a Widlar source, 8 to 20 uA
       over supply. Reviewed as an architecture change (section 4)
     - project row ``divert`` on ``pulse`` at 2.0 V and 4.2 V, every
       corner; ``loop`` at VIN 1, 5 and 9 V; rows ``wake``, ``startup``,
       ``stability``
   * - R14
     - The planted compensation fault applied only with fuzz and an offset
     - minor
     - Every patch is made again from the files as they stand. The
       compensation fault now patches the schematic and the layout's unit
       size alike, because the clamp is simulated from its layout
     - the patch log of the fault run; ``patch --dry-run --fuzz=0``
   * - R15
     - A close after a high pulse pushes charge from S into OUT, because
       S and its 10 pF stay near the last high level. The review read about
       12 pC on ``pulse`` segment D at tt; ``make injection`` measures
       39.6 pC at 2.0 V
     - note
     - None in the circuit. The model's charge at a close adds half of what
       S holds above VIN once VSG reaches the threshold, with S discharged
       by its own leakage while open
     - `make injection` at tt: two closes at 0.1 V, from rest and 1.5 us
       after a 9 V pulse, differ by 39.6, 27.4 and 24.3 pC in transistors at
       2.0, 3.0 and 4.2 V, and by 38.7, 38.3 and 38.2 pC in the model

4. Review of the two-mode pull-down
===================================

The slew and hold modes of the pull-down (R13) change the architecture, so
they were reviewed before the driver was drawn, from the specification and
the plan alone, by working cases at the worst corner in simulation. The
review ran on the hold mode as first built: a plain 1:1 mirror fed from DRV
through 150 kohm, beside a 1 Mohm keeper from NC to GND.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F1
     - VIN 0.1 V, VCC 2.0 V, ss_hot. The hold mirror was loaded to 0.8 to
       0.95 of its current by the keeper and the tie's hold resistor, so G
       sat 50 mV above VNEG and, after the 30 mA step of ``ron``, 180 mV
       above. ``ron`` read 9.85 ohm against 8.96 ohm before the change
     - major
     - The keeper is a GND-gated PMOS that conducts only when NC rises
       above GND while open, so it takes nothing while closed. The hold
       feed is split by a two-diode clamp and raised to 7.5 to 10 uA at
       2.0 V, and the mirror is W 16 for a low saturation voltage
     - row ``ron`` at ss_hot; corner crossing ss at 85 C, 2.0 V
   * - F2
     - ss at 85 C with low resistors and capacitors, VCC 2.0 V. The window
       ended at 0.94 us while VNEG was still 80 mV short of its level, and
       the hold could not pull G after it. ``ron`` read 10.04 ohm
     - major
     - Same fix as F1, so the hold follows VNEG as it settles
     - corner crossings (``make crossings``)
   * - F3
     - VCC 2.0 V, ss_hot. After an upward step of S while closed, G follows
       S and VSG stays near its low-VIN value until the hold has pulled G
       down again, so the on-resistance from 1 to 8.7 V rose 30 to 45 %
     - minor
     - The larger net hold current of the F1 fix shortens that recovery.
       VSG never falls below its value before the step, and the
       on-resistance stays below its VIN 0.1 V figure
     - ``ron`` steps 1 to 9

5. Findings of the second and third release review
==================================================

The drawn core, the model and the datasheet were reviewed, with the cases
simulated on the macro with the clamp, the driver and the shifters
extracted. The findings keep their numbers from that review. Those marked
"a later release" are not built yet and stand in ``signoff/pending`` where
they hold a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R16
     - S, the switch's n-well, went 0.31 to 0.52 V below GND at every close
       at VIN 0.1 V, because the gate and the 29 pF compensation capacitor
       draw their charge from S before the channel forms, and only the
       drain junctions could resupply it
     - major
     - An S floor in the tie, an NMOS from VCC into S biased one replica
       threshold above GND during the slew window and the turn-off
       interval, carries that charge through its channel (design failures,
       section 21). Reviewed as an architecture change (section 6)
     - project row ``nwell_close`` on ``close``: closes at VIN 0.1 V from
       rest and after 0.3 and 0.8 us pulses, 10 ohm and 1 Mohm generators,
       every corner, 2.0 and 4.2 V
   * - R17
     - The charge at a close is 3.5 to 7 times the model's, and the
       datasheet's charge balance is wrong
     - major
     - A later release. The S floor of R16 moves the charge that the
       junctions carried onto a channel from VCC
     - a later release
   * - R18
     - The model's agreement is checked only where its temperature and
       supply terms drop out
     - major
     - A later release
     - a later release
   * - R19
     - The model's readers and the pacing sums pass a factor of 2 or a
       flipped sign
     - major
     - A later release
     - a later release
   * - R20
     - Tap and deep n-well rings have no metal and one contact, and no GND
       ring guards the 9 V n-well
     - major
     - A later release, with the switch and the pump drawn
     - a later release
   * - R21
     - A deep n-well tied to the wrong supply passes every check
     - major
     - A later release
     - a later release
   * - R22
     - The switch's wiring estimate leaves out its contacts and metal 1
       strips
     - major
     - A later release, which draws the switch and measures its wiring
     - a later release
   * - R23
     - With CLK stopped while closed, the on-resistance passes 10 ohm within
       about 10 us (ss_hot, 2.0 V)
     - minor
     - None in the circuit. The datasheet gives the hold-up time at every
       corner and supply, and turn-off without the clock
     - ``make holdup`` (``benches/holdup.sp``), datasheet section 4.2
   * - R24
     - Matching is checked by no tool, and the planted layout fault is
       misdescribed
     - minor
     - A later release
     - a later release
   * - R25
     - Metal 4 over a MIM top plate is extracted as metal 4 to metal 3
       capacitance
     - minor
     - A later release
     - a later release
   * - R26
     - The noise cross-check compared 4kTR with ``.noise``, which reads
       13 % low in power with this device, and documents disagreed with
       their runs
     - minor
     - The model bench compares 4kTR with 4kT Re(Z) of the same run and
       prints ``.noise`` beside it. README, datasheet and this table were
       checked against their runs, and stacked bars use a linear axis
     - ``model`` bench at tt; ``make plots``
   * - R27
     - The shifter is a current-injected mirror with a resistor load, not
       the cross-coupled latch that the specification names
     - note
     - A later release
     - a later release
   * - R28
     - CI failed on a loaded machine, every ``stress`` run past its
       10-minute time-out
     - major
     - The long benches step only as finely as their figures need, by
       Gear's method at 5 ns for ``stress`` and ``clamp``, over compacted
       sequences, with every row, corner, supply and mismatch sample kept,
       and the stress measurement reads only the nodes its figures need.
       The benches solve with KLU, ``close`` leaves its truncation error
       loose, and the model's clamp rows and planted fault run on a bench
       of their own, so a clean-clone run takes 1303 s alone on the machine
       of README section 4 (1710 s before), and the drawn core's sign-off
       runs beside the macro's. The review of the fourth release timed the
       previous commit at 844 s on an idle 8-core machine. On the slower
       machine of README section 4 CI is still above 15 minutes and the
       longest ``stress`` run (220 s) above a third of its time-out. The
       pump's gate chain sets the time of every bench, and ``pulse`` keeps
       its 1 ns step while its turn-off at ff_hot depends on the step
     - CI's printed time; README section 4

6. Review of the S floor
========================

The S floor of R16 changes the architecture, so it was reviewed from the
specification and the plan alone, by working cases at the worst corner in
simulation and by hand from the kit's model cards. The review ran on the
floor as first kept, with its enable taken from WIN without delay.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F4
     - ff_hot, 4.2 V. The floor carries 0.3 mA at S = 0 V, 7.9 times its
       replica's current against a width ratio of 2.5, because its drain
       sits at VCC. During the slew window it also carries the slew
       pull-down's current from VCC where S is low, which adds 0.05 to
       0.27 nC of VCC charge a close and open
     - minor
     - The floor's own currents are given beside it in the tie. The model's
       battery split does not yet hold the floor, with the rest of its
       charge terms (R17 to R19)
     - ``close`` at every corner; a later release for the model
   * - F5
     - ff_hot, 4.2 V, idle current generator. S went to -0.20 V for about
       40 ns at the end of every slew window, because the floor stopped with
       WIN while the slew pull-down ran on for the shifter's release delay
       and its current came from the electrode through the stack
     - minor
     - WIN's complement in the enable rises through 850 kohm and 0.2 pF, so
       the floor outlasts the window by about 120 ns. ``close`` at ff_hot,
       4.2 V now reads -0.019 V
     - project row ``nwell_close``
   * - F6
     - Idle current generator. At an open the floor's current runs through
       the opening switch into the high-impedance terminal, so the charge
       into OUT at an open rises from -1.2 to +7.9 pC at ff_hot, 4.2 V, and
       S is left at up to 0.24 V between pulses. The charge at a close falls
       from -240 to -33 pC there
     - note
     - None needed in the circuit. The charge figures of the datasheet must
       come from whole-macro runs with both terminations
     - a later release (R17)
   * - F7
     - ff_hot, 4.2 V. With its gate at GND the floor leaks 0.62 nA into S at
       S = 0.1 V while idle, and the idle VCC current is 12.2 nA against
       10.8 nA before
     - note
     - None needed. The datasheet gives the idle current from the run
     - row ``idle``


7. Findings of the fourth release review
========================================

The fourth release's first landing was reviewed with the clamp, the driver
and the shifters extracted, with a turn-off case run over mismatch samples,
and by cases at mode changes and limits. The findings keep their numbers
from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R29
     - ff_hot, 4.2 V, closed at VIN 9 V, CTRL falling. Three of six
       mismatch samples still carried 35 to 261 uA 1 us after CTRL fell,
       and the nominal die passed only at a 1 ns step
     - major
     - The tie's one-shot fired at 80 ns, while the lock that ties the
       pull-up's gate to S was still on (its gate recovers through 250 kohm
       from 2.6 V below S), so the lock ate the kick. Both one-shot delays
       now have their resistor in the drain, so they are RC delays at any
       supply, the fire comes at twice the lock's release (200 ns at ff_hot,
       335 ns at ss_cold) and the pull-up pulse lasts 0.8 to 1.3 us. K
       rises through 100 kohm at the pulse end, so the end no longer
       couples a spike into OUT (design failures, section 23)
     - project row ``turn_off_mismatch`` on the ``turnoff`` bench, 20
       samples at ff_hot, 4.2 V, VIN 9 V; ``make turnoff`` over every
       corner, both supplies and VIN 0.1, 4.5 and 9 V with six samples
   * - R30
     - 4.2 V. The ``pwell_forward`` figure came from the pump's XBOTN and
       XNEGC, up to 0.84 V at short CTRL pulses, which the row's records
       do not cover
     - minor
     - The pump runs on RUN, ON with its fall delayed 0.2 to 0.35 us, so
       VNEG is pumped back while the driver releases the gate's charge,
       and the transfer's late copy is slower, so XTOPL no longer turns on
       with XBOTN. What is left is out of reach without reworking the
       pump's phase sequencing, with three attempts and the analysis
       recorded (design failures, sections 26 to 28). ``pwell_forward``
       now leaves the pump out
     - project row ``pump_forward`` on the ``pump`` bench (a close from
       rest, closes after 1 and 0.3 us, 100 and 200 ns CTRL pulses), both
       supplies, every corner
   * - R31
     - CI took 844 s on an idle 8-core machine, and the README's times
       came from a shared one
     - note
     - CI is timed alone on a clean clone, and the README gives that time
       with the CPU table of the same run. ``pulse`` runs at trtol 15 and
       ``clamp`` reads its clamp voltage 0.6 us sooner
     - CI's printed time
   * - R32
     - ss_cold, 4.2 V, switch open with S low. IN rising 9 V in 10 ns took
       the pull-up's gate-source to 5.32 V, and 4.47 V in 100 ns
     - major
     - With ON low, K is now held up through 100 kohm outside the pull-up
       pulse (the fix of F8), so K and P follow an S edge together, and a
       10 ns edge takes the pull-up to 2.6 to 4.0 V. The datasheet still
       limits the edge on an open switch to 9 V in 100 ns (90 V/us), where
       the three-diode clamp holds the pull-up at 4.47 V, because a 30 ns
       edge inside the pull-up pulse reads 4.85 V at ss_cold and 4.2 V
     - ``stress`` (IN 0.1 to 9 V in 100 ns, 1.4 us after an open at 0.1 V)
       on ``vgs``; ``make edge`` at 10, 30 and 100 ns, during and after the
       pull-up pulse
   * - R33
     - ss_cold, 2.0 V, VCC ramping in 10 us with CTRL high. The window ran
       out before VNEG was ready, S went to -0.37 V and the switch closed
       4.2 us after VCC was good
     - major
     - The window is armed by ON and the hold shifter's output together,
       so it starts when VNEG can pull G down, at a close from rest as at a
       power-up (design failures, section 24)
     - power-up transient of ``close`` on ``nwell_close``; its
       ``powerup_us`` in the datasheet
   * - R34
     - ss_cold, 2.0 V. A pulse shorter than the window kicked the floor
       enable's stack node FS 0.5 V below GND
     - minor
     - 30 fF from FS to GND, and the same on the one-shot's delay nodes,
       which the new row showed kicked by ON rising (design failures,
       section 25)
     - project row ``tie_forward`` on ``close``, both supplies, every
       corner

8. Review of the turn-off and the window trigger
================================================

The one-shot's new timing (R29) and the window's new trigger (R33) change
the architecture, so each was reviewed from the specification and the plan
alone, by working cases at the worst corner in simulation, with mismatch
samples where they could matter. The turn-off review ran on the one-shot as
first changed, before K's rise was slowed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F8
     - ss_cold, 4.2 V, VIN 9 V. When K rose at the end of the longer
       pull-up pulse, 1.30 us after CTRL fell, P was lifted 1.07 V above S
       and OUT carried a 30 uA spike for about 3 ns (0.4 pC), after the
       1 us turn-off limit. The bench, which read the first crossing of
       10 uA and stopped 1.2 us after CTRL, did not see it
     - minor
     - K rises through 100 kohm at the pulse end, in about 150 ns, and a
       PMOS gated by ON keeps K stiff while ON is high. The spike is
       4.2 uA (design failures, section 23)
     - ``turnoff`` reads the last crossing of 10 uA over 1.7 us after CTRL
   * - F9
     - ss_cold, 2.0 V, VIN 9 V, six samples. The turn-off is 0.46 to
       0.47 us, against the plan's budget of about 0.5 us, because the
       one-shot now fires at 335 ns
     - note
     - None needed. The 1 us row holds with 0.53 us to spare, and the
       datasheet gives the turn-off at every corner
     - row ``turn_off`` on ``pulse``; ``make turnoff``
   * - F10
     - ss_cold, 4.2 V. FS, the S floor enable's stack node, forward biased
       XMG9 by 0.42 V when CTRL fell, as on the earlier tie
     - note
     - 30 fF from FS to GND (R34)
     - row ``tie_forward``
   * - F11
     - ff_hot, VCC ramping in 30 to 100 us with CTRL high, 1 Mohm
       generator. The window arms once DRV stands 0.74 V above VNEG, with
       VCC near 1.05 V, where the slew pull-down and the floor are weak, so
       G has only reached -0.24 V when the window ends and the hold mirror
       pulls the rest of the gate's charge through the drain junctions. S
       reaches -0.011 V (30 us, 4.2 V), -0.063 V (60 us), -0.107 V
       (100 us, 4.2 V) and -0.148 V (100 us, 2.0 V). ss_cold arms at VNEG
       -1.06 V and stays above -0.03 V
     - minor
     - Not changed in this release. The row holds with 0.15 V to spare at
       the slowest ramp run. An arm that also needs a least VCC, or a floor
       enable that ends when G is a replica threshold below S, would close
       it
     - power-up transient of ``close`` (10 us ramp, 10 ohm generator) on
       ``nwell_close``; slower ramps not in CI
   * - F12
     - ss_hot, 2.0 V. The arm's 2 Mohm load draws 2.0 uA (4.1 uA at 4.2 V)
       from VCC into VNEG while closed, so the clock hold-up falls from
       4.57 to 4.25 us. The datasheet's hold-up table predated it
     - note
     - The hold-up table is rerun
     - ``make holdup``
   * - F13
     - ss_cold, 2.0 V. The later window start moves the wake-up from rest
       from 0.693 to 0.701 us and after a 600 ns gap from 0.393 to 0.428 us.
       The arm load adds about 3 uA to the active current at 3.0 V
     - note
     - None needed
     - rows ``wake`` and ``active`` on ``pulse``

Both reviews also ran cases that passed. On the turn-off: six mismatch samples
at ss_cold and 2.0 V turn off in 0.40 to 0.47 us at VIN 0.1, 4.5 and 9 V;
re-closes 50, 200 and 500 ns after CTRL at ss_cold (2.0 and 4.2 V) and ff_hot
(4.2 V) wake in 0.22 to 0.41 us with S above -0.074 V and the largest
gate-source voltage 4.50 V; a 100 ns IN step from 0.1 to 9 V inside the
pull-up pulse holds the pull-up at 4.48 V and the lock at 0.85 V with G
within 11 mV of S; and the lock's gate stays within 0.08 V of GND with its
50 fF. On the window: six mismatch samples of the 10 us power-up at ss_cold
and 2.0 V keep S above -0.046 V and every sample arms; the 10 us power-up
with an idle current generator keeps S above -0.052 V at ss_cold and ff_hot;
re-closes after 50 to 600 ns with VNEG charged run a full window with S above
-0.072 V; and the arm's new devices stay under 8.3 V across any junction.
Not run by either review: short CTRL pulses of 50 to 300 ns on the new
one-shot timing, EN rising after VCC with CTRL high, VCC dipping while
closed, ramps slower than 100 us, and the turn-off cases at a 1 ns step.

9. Findings after the reviews
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F14
     - Generator returning from 9 to 0.1 V within 0.8 us before to 0.3 us
       after CTRL falls: the switch stayed closed up to 91 us
     - critical
     - Kick taken into VNEG, and repeated after a gap
     - rows ``turn_off_return``, ``_half``, ``_slow``
   * - F15
     - Generator returning from 9 V over 0.7 to 2 us around CTRL's fall,
       2.0 V: the switch stayed closed
     - critical
     - Second pull-up, its gate held below S by a sink for the pulse
     - rows ``turn_off_return_ramp``, ``_ramp_edge``, ``_ramp_5v``
