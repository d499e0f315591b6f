# wurgate design failures

Each note gives what failed, why, and what was changed. Figures come from
`signoff sim signoff/wurgate.toml BENCH --corner CORNER` unless another command
is named.

## 1. Clamp copy ratio off by five (DIBL)

The unshielded copy device of the top stack diode had 8 V across it while the
diode had 0.8 V, and at L 0.6 um drain-induced barrier lowering made the
nominal 1:10 copy about 1:2. The loop then starved the pull-down at a fifth of
the intended stack current and VSG settled at 2.43 V at ff_hot, 4.2 V, under
the 2.5 V floor. A PMOS cascode from the second stack node now holds the copy
at the diode's own VSD. VSG settles at 2.80 V at ff_hot, 4.2 V (scratch loop
testbench with the pump replaced by a -VCC source).

## 2. Pull-down too strong at 4.2 V

With the pull-down at W 14 and its gate limited by two W 2 diodes, the gate
slew current reached 1.2 mA at ff_hot, 4.2 V and VSG overshot its final value
by 0.8 V. The pull-down is now W 5 and the limiting diodes W 8, which gives
0.2 to 0.7 mA peak over corners and an overshoot under 0.3 V at tt.

## 3. Clamp loop unstable at 4.2 V

`loop` gave a phase margin of -8 degrees at tt, 4.2 V: the unity-gain
frequency of about 20 MHz sat on the pole of the driver's PD node (200 kohm
against about 30 fF). The VNEG mirror gain was halved to 1:2, 29 pF was added
from G to S, and 400 ohm in series with it adds a zero near 14 MHz. The
margin is now 57 to 92 degrees over all four corners and both supplies.

## 4. Driver cascode source floating to 6.7 V

With the switch open, leakage from the cascode's drain at S charged its
source and p-well (NC) to 6.7 V, because the pull-down below it is off. The
cascode then had VGS of -6.8 V (`clamp`, tt, 4.2 V). A 1 Mohm keeper from NC
to GND holds it near GND and costs 1 uA while closed.

## 5. Copy node kicked below GND

At a close after the tissue swing, S falls from 4.6 V to 0.1 V and the
copy cascode's drain junction kicked the copy node 0.55 V below GND, forward
biasing the grounded diode (`stress`, tt, 4.2 V). Moving that diode into a
p-well at VNEG was tried first and failed: the pump's VNEG steps then coupled
into the node and the cascode reached 10.6 V from drain to source. The diode
is back on GND, the cascode is W 8 and 50 fF holds the node.

## 6. S pulled below GND at turn-off

At a turn-off at VIN 0.1 V the S n-well went to -0.33 V at tt, 4.2 V and
-0.36 V at ss_cold, 4.2 V. The W 100 pull-up drew 15 mA from S through the
closing switch and the generator's source resistance, and the gate charge
that the pull-up still moves after the switch has opened, together with the
few microamperes of its gate hold, can only reach an open S through the IN
junction. Three changes closed it: the pull-up is W 60, the one-shot's kick is
held near 2.7 V at 4.2 V by two PMOS diodes from VCC against a long pull-down
(-0.31 V), and 10 pF from S to GND carries the remaining charge (-0.07 V at
ss_cold, 4.2 V). These were tried first and dropped:

| Change | S at ss_cold, 4.2 V | Why dropped |
|---|---|---|
| gate clamp of two diodes | -0.30 V at tt | the clamp ate the kick and drew its charge from S |
| hold 4 Mohm | -0.30 V | after a falling S edge P sat 0.5 V above S for microseconds, and the next turn-off at ss_cold, 2.0 V failed |
| 600 ohm in the pull-up's source | not run | turn-off failed at 1.0 V and 9 V at ss_cold, 2.0 V |
| hold 4 Mohm and a G-gated hold | -0.32 V | at low S the rising-edge immunity needs the 1 Mohm hold: the 100 ns step then gave a 10.9 % switch error |

The S capacitor also lags S by a few millivolts at the first nanosecond of a
100 ns generator step, which read as 2.8 % when the switch error of that
segment was taken against VIN alone. The segment is now read against
VIN + 0.5 V, which still reads over 15 % if the switch opens anywhere in it.

## 7. Pull-up too weak at ss_cold

At W 30 the pull-up left G 0.97 V below S at the end of the one-shot at
VIN 9 V, ss_cold, 2.0 V, so the switch still conducted 1.4 mA and `pulse`
found no turn-off. W 60 turns the switch off in 0.33 us there.

## 8. Shifter stuck at |VNEG| = 1.0 V

With a PMOS load gated from VNEG, the shifter's Z node could not rise at
|VNEG| = 1.0 V at ss_cold, because the load was below its threshold. A 500
kohm poly load replaced it. At |VNEG| = 1.0 V, ss_cold, Y now swings from
-1.0 V to -0.18 V into the driver's bias resistor (scratch shifter testbench).

## 9. Pump logic nodes and first transfers

Stack nodes in the pump's logic floated and were kicked up to 0.55 V below
GND and 1.9 V below VCC (XP7 at VGS 6.3 V, tt, 4.2 V). Part of that was the
1 ns step of the benches, which is longer than the pump's gate delays; the
stress and clamp benches now step at 0.2 ns and 0.4 ns. Each floating stack
node got 60 fF to its rail, the negative-side hold gate now falls before the
transfer gate rises, the assist switch was widened so the falling bottom plate
no longer kicks its gate below VNEG, and the busy-flag inverters were
widened. The bottom plate still goes 0.33 to 0.35 V below VNEG on the first
transfers at 4.2 V. A soft start of the top-low switch brought it to 0.24 V on
the pump's own testbench but raised the ripple at ff_hot, 4.2 V to 115 mV, so
it was not kept.

## 10. Open-switch leakage out of reach

`leak` at ff_hot gives 2.66 uA against the 2 uA limit. Nearly all of it is
gate-induced drain leakage (GIDL) of the blocking device, whose gate and body
sit near S at about 8.6 V while its drain is at the low terminal. The budget
(`make budget`) reads that device's own operating point (`igidl`, `isub`, `id`
and `ibd`) at ff, 85 C and 8.6 V from drain to gate. For one device of W 4400,
L 0.6 it gives 2.48 uA of GIDL, 3.2 nA of impact ionization, 2.2 nA of
subthreshold current and 17 pA of drain junction leakage. The bench reads
0.14 uA more than the device alone, from the macro's own bias and the other
blocks.

An earlier budget called 3.65 uA of the first switch's leakage drain junction
leakage and only 0.28 uA GIDL. It zeroed the model's `agidl` with `altermod`,
but the kit's bin for L 0.5 to 0.6 um carries most of the GIDL in its length
term `lagidl`, which that call left in place, so the remainder was GIDL as
well. The junction leakage of that switch was 33 pA.

GIDL in the kit's model scales with width and depends on length through the
bins. The table below gives it per um of width at ff, 85 C and 8.6 V, for
100 um fingers.

| L (um) | GIDL (nA/um) |
|---|---|
| 0.5 | 1.10 |
| 0.55 | 0.77 |
| 0.6 | 0.56 |
| 0.7 | 0.56 |
| 0.8 | 0.55 |
| 1.0 | 0.90 |

The on-current falls by about 22% from L 0.5 to L 0.6, so the product of the
pair's channel resistance and its leakage is least at L 0.6 over L 0.5 to
2 um. With the 0.7 ohm of wiring, a pair within the 10 ohm row leaks at least
2.16 uA (Review of the first release, finding R12), so no size meets both rows
with this device.

GIDL barely moves with temperature or process in the model. At L 0.6 it is
0.563 nA/um at ff and -20, 27 and 85 C, and the same at tt and 27 C. Only the
subthreshold and impact ionization parts, a few nA at 85 C, change. The `leak`
bench gives 2.25 uA at tt (27 C, 3.0 V) against 2.62 uA at ff_hot.

The attempts recorded so far are listed below. Each has its own record, with
its sizes, the command that ran it and its figures, in
`doc/attempts/leak_*.md`, beside the analysis of the device bound
(`doc/attempts/leak_analysis.md`).

| Attempt | Switch, per device | leak at ff_hot | ron at ss_hot, 2.0 V |
|---|---|---|---|
| 1 | W 4000, L 0.5 | 4.75 uA | 7.29 ohm |
| 2 | W 1700, L 0.5 | 2.02 uA | 15.16 ohm |
| 3 | W 4000, L 1.0 | 3.48 uA | 13.87 ohm |
| 4 | W 4400, L 0.6 | 2.66 uA | 8.66 ohm |

The fourth attempt's figures come from `signoff run signoff/wurgate.toml`
(rows `leak` at ff_hot and `ron` at ss_hot, 2.0 V), with the core extracted.
With the earlier driver, whose pull-down held G at VNEG while closed, W 4000
at L 0.6 gave 2.39 uA and 8.96 ohm. The hold mirror as first built left G up
to 0.18 V above VNEG after the 30 mA step of `ron` (section 14), which gave
9.85 ohm at W 4000, so the switch was widened to W 4400 before the hold was
mended. It stays at W 4400 for margin on the binding row. Its larger gate
(2640 um2 per device against 2000 um2 for the first switch) needed a longer
pulse from the tie's one-shot to turn off at ff_hot and 4.2 V (section 17),
and leaves the wake-up at 0.89 us at ss_hot, 2.0 V, and the clamp loop's
phase margin at 64.6 degrees at ss_cold, 4.2 V.

Holding G below S while open does not close the gap. At 0.3 V below S a 4 mm
pair at L 0.5 leaked 21 uA at ff_hot (scratch operating point). At 0.15 V
below S, GIDL plus channel leakage falls by 12%, which leaves no margin on
either row and depends on an untrimmed offset (Review of the first release,
finding R12).

The switch stays at W 4400, L 0.6, which keeps margin on the binding
on-resistance row, and the leakage row stays open with its best figure,
2.66 uA.

## 11. G below VNEG on a fast falling edge at 2.0 V

With the switch closed at 9 V and VCC 2.0 V, a generator step to 0.1 V in
100 ns carries G down with S through about 50 pF, but G can only go to VNEG
(-2.0 V), 1.7 V above where the clamp held it at ss_cold. About 80 pC has to
come back into G within the edge, and with no channel able to carry it at a
small drop, the pull-down's drain junction to its p-well is forward biased.
For a channel to hold NC within 0.3 V of VNEG it must carry the 3.9 mA that
G's node draws in the last 20 ns of the fall, while drawing little with NC
at or above VNEG, so its gate must sit a little below one threshold above
VNEG and its current must swing three to four decades in 0.3 V. The first
three attempts were each run with the 100 ns edge of `stress` in a scratch
deck at ss_cold and 2.0 V.

| Attempt | Change | n+ forward bias | Side effect |
|---|---|---|---|
| 1 | none (first release) | 0.92 V | |
| 2 | slew and hold pull-down (section 13) | 0.89 V | |
| 3 | NMOS from GND into NC in the cascode's p-well, gate on the hold mirror's diode, W 10 and W 40, L 1 | 0.86 V and 0.71 V | VSG at VIN 0.1 V, ss_hot, 2.0 V fell from 2.01 V to 1.86 V and 1.78 V |
| 4 | NMOS in the VNEG p-well, W 2000, L 1, from NC to VNEG or from GND into NC, gate a little below threshold above VNEG | 0.27 to 0.31 V (0.295 to 0.312 V at ss_hot) | 30 to 59 uA added to the hold, or G 52 to 65 mV above VNEG at VIN 0.1 V |

The fourth attempt was run on the fall alone (`signoff sim
sweeps/pwell_charge.toml pwell_charge --corner ss_cold,ss_hot --at vdd=2.0`,
with the device added to the driver's schematic) at ss_cold and ss_hot. Once
NC falls below VNEG it becomes the device's source, and its gate-source
voltage and forward body bias grow together. Fed from a replica diode, its
gate was pulled down 0.10 to 0.16 V through the fall by its own channel
charge, and it met the row at ss_hot only with 47 uA added to the hold (NC to
VNEG) or with G 65 mV above VNEG at VIN 0.1 V (GND into NC). With its gate
held by a voltage source it met at both corners (0.22 to 0.30 V). In the kit's
model the current rises by a decade per 74 mV at ss_cold and per 105 mV at
ss_hot, so a device that carries the 3.9 mA of the fall within 0.3 V carries 7
to 19 uA at ss_hot with NC above VNEG, more than the divert row leaves or the
hold can absorb. Each attempt has a record of its own in `doc/attempts` ("n+
forward bias, attempt 1" to "attempt 4"), beside the analysis and the bound
("n+ forward bias at NC: the channel bound").

The row stays open, and the junction is contained instead. The slew and hold
groups, which hold the two drains at NC (XMPD and XMH), sit in an isolated
p-well of their own, apart from the hold feed's clamp. Its deep n-well ring is
tapped to VCC on both sides and carries metal 1 with contacts at pitch, so
that it collects what the drains inject. At ss_cold and 2.0 V a fall puts 14.3
pC through the junctions at up to 1.5 mA, while the reversed channels, nearly
all XMH's, carry 69 pC (`make pwell-charge`). With the core extracted,
`signoff run signoff/wurgate.toml` reads 0.85 V at ss_cold and 2.0 V. At 4.2 V
the pump's bottom-plate switch is forward biased by 0.30 V on its first
transfers (section 9), which is also listed.

## 12. Bench faults found while building

Three benches gave wrong figures before they were mended. `ron` read
0.002 ohm because both terminal switches of its staircase were open in the
forward half; each now has its own control source. `loop` read the sink
current with the wrong sign, so the first margins were 180 degrees off; the
bench now prints the phase at 1 kHz next to the margin. `leak` swapped the
direction within one transient, and G, which follows S through 1.5 Mohm and
44 pF, had not settled, so the reverse figure read 5.04 uA instead of 4.75 uA;
each direction now starts from its own operating point.

## 13. Stimulus current diverted while closed

`pulse` at tt and 4.2 V showed the generator delivering 180, 237 and 85 uA
more than reached the electrode at VIN 0.1, 1.0 and 9 V. Below about 1.5 V
at S the clamp's copy path has no headroom, so nothing starved the
pull-down, and its whole 0.2 to 0.5 mA ran from S through the stack into
VNEG. At 9 V the loop held the stack at five times the PD feed current, and
the tie's lock sink took up to 36 uA more at 4.2 V. The bench's 10 ohm
voltage source hid this, because the pulse error is read after it.

The pull-down now has two modes. The slew pull-down is fed from BST, which a
second shifter makes from a new one-shot (`wurgate_window`) for 0.9 to 1.4 us
after ON rises, long enough for the pump start and the gate slew at the
slowest corner. After it, a hold mirror of 7.5 to 19 uA keeps G down, and
the stack absorbs that current wherever the copy path is out of headroom.
The tie's lock sink became a Widlar source of 8 to 20 uA over supply.
`pulse` now prints `divert_ua`, the worst over the three closed plateaus,
and a project row holds it at 50 uA.

## 14. Hold mirror too weak at 2.0 V

The hold mode as first built, a 1:1 mirror fed from DRV through 150 kohm,
sank 3.5 to 5 uA at 2.0 V, and a 1 Mohm keeper from NC to GND and the tie's
1.5 Mohm took up to 95 % of it. At VIN 0.1 V, ss_hot and 2.0 V, G sat
50 mV above VNEG, and after the 30 mA step of `ron` it sat 180 mV above,
so `ron` read 9.85 ohm against 8.96 ohm with the old pull-down (review of
the two-mode pull-down, findings F1 to F3). The keeper became a GND-gated
PMOS in an n-well at VCC, which conducts only when NC rises above GND while
the switch is open (NC then stays under 1.3 V at ff_hot) and takes nothing
while closed. The hold feed is split by a two-diode clamp, so it gives 7.5 to
10 uA at 2.0 V and only 16 to 19 uA at 4.2 V, and the mirror is W 16 for a
lower saturation voltage. G now settles within 15 mV of VNEG at the
operating point.

## 15. Extracted netlists list drain and source in no set order

On the drawn shifter, Magic listed the injection PMOS with drain and source
swapped, so the stress measurement read its 7.95 V from gate to drain as
`vgs_max`. The measurement now takes, with `--orient bias`, the source of
each device at each time point as its lower terminal for an NMOS and its
higher for a PMOS, and every bench on an extracted netlist uses it. The
driver's bench also measures only the devices under the driver's instance
(`--under`), because with no clamp on it the tie and the switch carry the
whole 9 V plus VCC from S to G.

## 16. Planted compensation fault missed after drawing

Once the clamp was simulated from its layout, the planted fault that shrinks
its compensation capacitor in the schematic changed nothing that `loop`
simulated, so it could no longer be caught. The patch now makes the same
slip in the schematic and in the unit size of the layout's MIM array
(3 um a side instead of 30), and `loop` reads 13 degrees at tt and 4.2 V
with it.

## 17. Switch left on after a 9 V pulse at ff_hot

With the 4.4 mm switch at L 0.6, its gate holds about a third more charge than
the first switch's. At ff_hot and 4.2 V the one-shot's 100 ns pulse lifted G
only to 0.92 V below S after the 9 V pulse, and the switch went on carrying
5 mA into the 1 kohm load until the 1.5 Mohm hold resistor caught up, so
`pulse` found no turn-off (`signoff run signoff/wurgate.toml`, row
`turn_off`). A GND-gated PMOS keeper and a resistor keeper on the driver's
cascode source gave the same 0.92 V, so the driver was not the cause. The
one-shot's end delay resistor went from 650 to 1000 um, which gives a pulse
of about 150 ns at ff 85 C, and the turn-off there is now 0.25 us.


## 18. Transistor sweep of the model bench never settled

The first transistor sweep stepped the lower terminal up from 0.1 V to
8.7 V on one close, 0.5 us a step, and read VSG rising from 2.13 V to 3.13 V
at tt and 2.0 V where the clamp holds it at 3.21 V. After the slew window
only the hold mirror, about 9 uA, pulls G, and a rising S lifts G with it
through the 29 pF compensation capacitor, so G recovers at about 0.1 V per
microsecond. Stepping down instead settles wherever the clamp holds VSG,
within 0.4 % of separate closes, but leaves G below VNEG on a junction where
VNEG limits it. The sweep now steps down from 8.7 V to 2 V on one close and
gives each level from 1.5 V down its own close (`benches/model/sweep.sp`).

## 19. Model wake-up from the pump alone

The first wake-up model took the time for the pump to pull VNEG, loaded with
the gate, to the level that G needs, and gave 0.26 us at tt and 2.0 V against
0.69 us from `pulse`. A probe of the whole macro showed G starting to fall
only 0.19 us after CTRL, when VNEG was near -1.3 V, and then slewing at the
pull-down's current. The cascode's gate is at GND, so the pull-down conducts
only once VNEG is about a threshold below it. The model now takes that start
level from the driver deck and adds the gate slew from a slew deck
(0.65 us at tt and 2.0 V).

## 20. Model charge after a high pulse read twice the transistors'

The first model of a close after a 9 V pulse sent half of what S held above
VIN into OUT, because both devices are saturated and carry the same current.
It gave 54.1 pC at tt and 3.0 V against 27.4 pC from the transistors
(`make injection`). Until VSG reaches the threshold, S follows the falling
gate through the 30.8 pF compensation capacitor and that charge goes to the
pull-down, not to OUT. The model now takes off the threshold times the ratio
of that capacitor to the 14.4 pF on S before the split, and agrees at 2.0 V
(38.7 against 39.6 pC). It has no supply term and still reads 40 % high at
3.0 V and 57 % high at 4.2 V.

## 21. S below GND at every close from low VIN

At a close at VIN 0.1 V the pull-down drags G down, and until VSG reaches a
threshold no channel ties S to IN or OUT. The 29 pF compensation capacitor
and the gate overlap from S to G outweigh the 10 pF S reservoir, so S follows
G until the switch's drain junctions clamp it, and the n-well S went 0.44 to
0.49 V below GND at ss_cold at every close, from rest and after short pulses
(`signoff sim signoff/wurgate.toml close --corner ss_cold`, before the fix).
ngspice does not model the n-well to substrate junction that this forward
biases. A slower gate slew does not help, because the charge is the same.

The tie now holds an S floor: an NMOS from VCC into S whose gate sits one
replica threshold above GND while the slew window or the turn-off interval
is on. It carries the charge from VCC through its channel and is off once S
is above about 0.3 V, so it is enabled only around the edges. Two versions
were run before it was kept.

| Version | Lowest S at ss_cold, 4.2 V | Why changed |
|---|---|---|
| bias through 1 Mohm, enabled by WIN alone | -0.37 V at a re-close, -0.41 V with 1 Mohm | SB took about 200 ns to rise, and a re-close with VNEG still charged pulls G down within 30 ns |
| bias through 100 kohm, enabled by WIN alone | -0.31 V at the open after a 0.3 us pulse, 1 Mohm | ON fell inside the window, WIN fell with it and the pull-down still ran for the shifter's release delay |
| bias through 100 kohm, enabled by WIN or the turn-off interval | -0.04 V | kept |

With the kept version S stays above -0.075 V at ss_cold and ss_hot at both
supplies and with both generators (`close` at those corners).

## 22. Turn-off after a 9 V pulse lost at a 5 ns step

With `pulse` at a 5 ns step limit and some backward-Euler damping (xmu 0.4),
the switch did not reach 10 uA within 1.3 us of CTRL falling after the 9 V
pulse at ff_hot and 4.2 V, so `function`, `wake`, `turn_off`,
`edge_conduction` and `divert` had no value there (clean-clone `.ci/run`).
The same deck at a 1 ns step turns off in 0.25 us, and at ss_hot the 5 ns
step read every figure within 0.01 of the 1 ns one. This is the case of
section 17, where the one-shot only just lifts the wider switch's gate, so
the turn-off there has little margin and depends on the step. `pulse` is
back at its 1 ns step. The margin of that turn-off is not yet measured.

## 23. The one-shot fired into the lock

After a 9 V pulse at ff_hot and 4.2 V the switch still carried milliamperes
1 us after CTRL fell, on the nominal die at a 5 ns step and on three of six
mismatch samples at 1 ns. At high S the lock's gate Q sits 2.6 V below S and
rises back through 250 kohm once ON falls, so the lock was off only 130 ns
after ON, while the one-shot fired at 80 ns. The lock, still on, tied P to S
through the kick, the pull-up reached only 1.3 V of VSG and the pulse ended
with G 0.9 V below S. The fire delay was set by the NMOS with its resistor in
the source, so it shrank with supply and temperature while the lock's
release did not.

| Version, ff_hot 4.2 V, VIN 9 V | Lock off | Fire | Turn-off | VSG 0.5 us after CTRL |
|---|---|---|---|---|
| resistor in the source, 150 fF on Q | 130 ns | 78 ns | none within 1.5 us | 0.95 V |
| resistor in the drain, 800 kohm | 131 ns | 203 ns | 242 ns | 0 V |
| the same with 50 fF on Q | 96 ns | 203 ns | 244 ns | 0 V |

The delays' resistors now sit in the drain, so each delay is an RC at any
supply, and the fire comes at twice the lock's release at ff_hot (335 ns at
ss_cold and 2.0 V, where the lock is off at 97 ns). The pulse ends 0.8 to
1.3 us after ON, three times what the pull-up needs at ss_cold, because a
pull-up whose G has reached S carries nothing. The figures come from the
`turnoff` bench, rerun by a scratch copy of its deck with the one-shot's
nodes saved.

The longer pulse moved a second edge past the limit. When K rose at its end,
1.3 us after CTRL at ss_cold and 4.2 V, P had drifted back towards S and was
lifted 1.1 V above it, the drain junctions of the clamp and the lock stepped
S by about 50 mV, and OUT saw a 30 uA spike for 3 ns (0.4 pC). The first
crossing of 10 uA, which the bench then read, did not show it. K now rises
through 100 kohm at the end of the pulse, in about 150 ns, and a PMOS gated
by ON keeps K stiff while ON is high. The spike is 4.2 uA, and the bench
reads the last crossing over 1.7 us after CTRL.

## 24. S below GND at power-up with CTRL high

With CTRL high while VCC ramped from 0 to 2.0 V in 10 us (CTRL, EN and CLK
following VCC through 1 kohm, VIN 0.1 V through 10 ohm into 1 kohm), S went
to -0.370 V at ss_cold, and the switch was still at 48 ohm 5.5 us after VCC
had reached 2.0 V (a copy of the `close` run folder with the ramp alone, run
to 16 us). ON rose with VCC near 1 V, and the slew window, timed from
ON, ran from 5.5 to 7.5 us while VCC was 1.1 to 1.5 V. At ss_cold the pump
starts only near 1.35 V, so VNEG had not reached the shifters' threshold, BST
never rose and the S floor was off again by the time the hold shifter
switched. The hold mirror alone then pulled G down, and the gate's charge
came through the switch's drain junctions as in section 21.

The window is now armed by ON and DRV together. An NMOS with its gate on DRV
and its source on VNEG pulls a 2 Mohm load from VCC down once DRV stands a
threshold above VNEG, which happens only after the pump has run and the hold
shifter has switched. That node swings down to VNEG, so only NMOS gates read
it, through a ratioed stage that ON falling resets at once. The load draws 2
to 4 uA from VCC into VNEG while the switch is closed. The window's length is
unchanged, and at a close from rest it now starts when G starts to fall
rather than at CTRL. The ratioed stage's PMOS was first L 4, and its channel
charge kicked the arm node 0.44 V above VCC when ON fell, which `stress` read
as 4.64 V from gate to source on the next inverter at ff_hot and 4.2 V. At L 1
the worst is the pump's 4.56 V again.

`close` has the power-up as a third transient, so the row `nwell_close`
covers it. The figures below come from `signoff sim signoff/wurgate.toml
close --corner tt,ss_cold,ss_hot,ff_hot --at vdd=2.0,4.2 --samples 0`, before
and after the change. The lowest n-well voltage is taken over all three
transients, and the switch is closed when it is within twice its on-resistance
at the end of the ramp's transient.

| Corner | VCC (V) | Lowest n-well, before (V) | Lowest n-well, after (V) | Closed, before (us) | Closed, after (us) |
|---|---|---|---|---|---|
| tt      | 2.0 | -0.279 | -0.065 | open at 12 us | 8.11 |
| tt      | 4.2 | -0.099 | -0.040 | 8.60 | 4.71 |
| ss_cold | 2.0 | -0.370 | -0.074 | open at 12 us | 8.69 |
| ss_cold | 4.2 | -0.050 | -0.051 | 6.43 | 5.18 |
| ss_hot  | 2.0 | -0.215 | -0.066 | open at 12 us | 8.32 |
| ss_hot  | 4.2 | -0.038 | -0.038 | 6.64 | 4.89 |
| ff_hot  | 2.0 | -0.171 | -0.047 | 25 ohm at 12 us | 8.60 |
| ff_hot  | 4.2 | -0.167 | -0.020 | 8.45 | 4.31 |

VCC is good at 10 us, so after the change the power-up time from VCC good is 0
at every corner.

## 25. Floor enable stack node kicked below GND

When ON fell inside the slew window, XMG9 of the S floor's enable was off, and
NA's fall coupled the stack node FS below GND through XMG10's gate. XMG9's
source was forward biased to its p-well by 0.35 to 0.62 V over the corners
(`close`, the command of section 24), most at ss_cold and 4.2 V. `close` had
no figure for it, so it now also measures the tie's devices alone
(`tie_pwell_forward_max`), and the row `tie_forward` holds them at 0.3 V.
30 fF from FS to GND, as on the one-shot's stack nodes N6A and N6B, brings
XMG9 down to 0.15 V at ss_cold and 4.2 V.

The new row also showed the one-shot as it was before section 23. When ON
rose, ONB fell and kicked the source node Y1 of XMN1 below GND through its
gate, 0.35 to 0.49 V at 4.2 V and under 0.24 V at 2.0 V. The one-shot of
section 23 has
its delay resistors in the drain, so Y1 and Y2 are now the drains of XMN1 and
XMN3, and ON rising still kicks them below GND (0.25 V on XMN1 at ss_cold and
4.2 V). 30 fF from each to GND, as on N6A and N6B, leaves the tie at 0.21 to
0.24 V at 4.2 V, now on the pulse gate's XMN7 (`close` at tt, ss_cold and
ff_hot, 4.2 V).

## 26. Pump's VNEG-side gates left below VNEG after short pulses

The pump's `neg_gate`, `neg_hold` and `neg_assist` are driven through MIM
capacitors and clamped to VNEG only in some phases. The driver releases
switch gate charge into VNEG for about 0.1 us after an open, and the pump
stopped at the open, so VNEG rose 0.2 V while those nodes stayed put. A train
of 100 and 200 ns CTRL pulses walked VNEG up by 0.55 V at ss_cold and 4.2 V,
and `neg_assist` went 0.83 V and `neg_hold` 0.60 V below it (the scratch
sequence of "Pump n+ forward bias, attempt 1"). Holding the transfer phase
while idle cured that but is not a DC state, and the first close after a
long idle then drove `neg_gate` 0.94 V below VNEG. The pump now runs on RUN,
which follows ON up and falls 0.2 to 0.35 us after it, so VNEG is pumped back
before the clamps let go. The three nodes stay within 0.23 V of VNEG.

## 27. Pump stack nodes at the end of RUN

With RUN squared by two inverters its fall took several nanoseconds, which
cut the last phase with both of its windows closing together. The clock gate's
stack node went 0.60 V below GND (XN1 and XN2) and the top window stack 0.32 V
(XN18 and XN19). RUN now has four inverters, the two clock gate stack nodes
have 60 fF each, and the two top window stack nodes 120 fF each.

## 28. Pump bottom plate below VNEG at the first transfer

The transfer phase's late copy was under 1 ns, so XTOPL turned on with XBOTN
and the bottom plate fell 0.31 to 0.33 V below VNEG at the first transfer from
rest at 4.2 V (`signoff sim signoff/wurgate.toml pump --corner ss_cold,tt
--at vdd=4.2`, before the fix). Its three narrow inverters are now at L 1 um,
and the first transfer reads 0.24 to 0.26 V. Two cases are still open and
keep the `pump_forward` row pending. At ss_hot and 2.0 V, `neg_gate` ends the
first transfer 0.35 V below VNEG, because XLIMIT clipped it while VNEG was
still near GND. When RUN falls during a transfer, the flying capacitor is left
floating and both plates are kicked down by up to 0.47 V. Both are described
in "Pump n+ forward bias: where the pump's junctions conduct", sections 2
and 3.

## 29. Turn-off lost when the generator returns as CTRL falls

With the generator falling from 9 V to 0.1 V in 100 ns near CTRL's fall, the
switch stayed closed. At tt and 3.0 V with the edge at CTRL's fall it carried
more than 10 uA until 90.8 us after CTRL in a 100 us run, and at ss_cold and
2.0 V it failed with the edge anywhere from 0.8 us before to 0.3 us after
CTRL. On the `release` bench (`signoff sim signoff/wurgate.toml release
--corner tt --at vdd=3.0 --at edge=0`, before the fix) the switch conducted
through the whole 1.7 us after CTRL, with VSG still 3.0 V at its end, and
the same with the return to 4.5 V and with a 3 us edge. The `turnoff`
bench holds the generator through the turn-off and `pulse` steps it 1.0 us
before CTRL, so neither saw it.

The falling S carries G through the 29 pF compensation capacitor and the
switch's gate to about -3.1 V. The pull-up's gate P follows S down only
through the drain junctions of XMD3 and XML and relaxes through 1 Mohm, so it
is left 0.4 to 0.8 V above S, and the lock cannot tie P to S at low S, where
its gate sits near GND. K was also dragged down through the coupling
capacitor once XMP11, gated by ONB, let go as ON fell. The kick, held near
2.5 V by a GND pull-down against two PMOS diodes, then took P only 0.8 V
(tt, 3.0 V) to 1.4 V (ss_cold, 2.0 V) below S, and after the pulse only the
1.5 Mohm hold lifts G, in tens of microseconds.

| Change tried | Result |
|---|---|
| XMP11 gated by DB, so K stays stiff until the fire | tt, 3.0 V opens; at 2.0 V a kick no larger than VCC still leaves the pull-up short |
| K pulled into VNEG by a mirror, with no cut and no clamp | an S edge during the kick dragged K 0.32 V below VNEG and forward biased the mirror's drain |
| the same mirror fighting the VCC diodes at 4.2 V | drew 50 to 65 pC from VNEG after the pump had stopped, and the pump's XNEGB was forward biased 0.44 to 0.56 V at the next close |
| the mirror regulated from a copy of the diodes' current, no latch | hunted, and still drew about 12 pC |
| a pull from GND during the kick (a differentiator on K) | spikes into OUT at the second kick at 4.2 V, and a slower turn-off at 2.0 V |
| the mirror's gate without its 1 Mohm to VNEG | leakage of the switches above kept the mirror sinking from K while ON was high, and the pump's forward bias rose |
| the second kick at 1.55 times the fire delay | at ff_hot and 2.0 V its gap overlapped an edge 0.3 us after CTRL, which then failed |

The kick now takes K below GND into VNEG, which the pump still holds at the
fire, through a VNEG-domain mirror fed from VCC. Three PMOS diodes from VCC
set its bottom at 4.2 V, and a latch cuts the mirror's feed once they
conduct; a GND-gated NMOS holds K at about -1.1 V, at least 0.6 V above VNEG,
and sets the kick at 2.0 V. XMP11 is gated by DB, so K is stiff from ON
rising until the fire. A second kick, 1.7 times the fire delay after ON falls
(0.58 us at ss_cold, 0.36 us at ff_hot), lifts K through 22 kohm for a gap of
70 to 105 ns and drops it again, so P returns to its junctions wherever S
went during the first kick and is taken below S from there. The rows
`turn_off_return`, `turn_off_return_half` and `turn_off_return_slow` hold the
case at every corner and both supplies.

What else moved, in the whole sign-off run: the new logic and the mirror's
off devices add about 2 nA of leakage to the idle current at ff_hot and 4.2 V
(16.2 nA against 14.0 nA, `signoff sim signoff/wurgate.toml idle --corner
ff_hot`). On the `stress` bench the lowest n-well voltage moves from 0 to
-0.020 V at ss_cold and 2.0 V, 0.45 us after an open at VIN 0.1 V, while the
kick lifts G; the largest n+ forward bias at 4.2 V, on the clamp's X6 0.5 us
into the close at VIN 0.1 V at ff_hot, moves from 0.21 to 0.26 V; and the
tie's mirror device XMKS now carries the largest VGD and VDS of the macro,
9.27 and 9.32 V, when an IN edge on the open switch lifts K above VCC. Each
is inside its limit.

The hold-up bench's turn-off with the clock stopped ran at a 10 ns step, and
at ff_hot and 4.2 V a ring of the integration on the pulse gate's output set
the new latch as the kick began, so the kick stopped at 1.5 V and the switch
stayed closed in the run. At 5, 2 and 1 ns the same case turns off in
0.29 us with K down to 1.0 V, so that run is now at a 1 ns step (`make
holdup`).

## 30. Turn-off lost when the generator returns over 0.7 to 2 us

With the generator falling from 9 V to 0.1 V over about 0.7 to 2 us around
CTRL's fall, the switch stayed closed at every corner at 2.0 V, and at
2.5 V. On the `release` bench (`signoff sim signoff/wurgate.toml release
--corner ss_cold --at vdd=2.0 --at fall=1u`, before the fix) it conducted
through the whole 1.7 us after CTRL with the fall starting at CTRL or 0.2 or
0.3 us after it, and with the fall to 4.5 V; VSG was still 2.6 to 2.8 V at
the end. The `release` rows held only 100 ns falls, which end before the
second kick, and one 3 us fall, which moves S too slowly to undo a kick.

S falls at about 9 V/us and carries G with it through the compensation
capacitor. P follows S down only on the drain junctions, 0.9 V above it.
Each kick takes P about 1.1 V below S, but K then holds P through the
coupling capacitor, so S takes the margin back at its own slew rate within
about 0.2 us, before the pull-up has lifted G. The second kick comes while S
is still falling and is lost the same way, and after the pulse only the
1.5 Mohm hold lifts G.

| Change tried | Result |
|---|---|
| a sink from P into VNEG through a GND-gated cascode in its own p-well, fed from KB through a resistor | KB at GND is still 2 to 4 V above VNEG, so the sink ran while ON was high, took P below GND at low S and opened the switch before CTRL fell |
| the same, its feed switched from VCC by N3, 13 to 22 uA | every `release` row met (0.80 us at most), but P kept only 1.0 V below S through a 0.7 us fall, as 1.4 pF of P took most of the current; and at 4.2 V the gate clamp's current from S went into VNEG, which raised the pump's forward bias from 0.25-0.30 to 0.35-0.42 V |
| a second pull-up, its gate PV pulled three diodes below S by a W 64 Widlar sink to GND | every row met, 0.47 us at most for the 0.7 to 2 us falls; but a 100 ns S fall with ON high coupled the sink's gate VB 0.30 V below GND through the output's overlap |
| the same with VB held to GND by a switch on the pulse's end | VB fell at once at the pulse end and coupled PV 0.49 V below GND at low S |
| the same with that switch gated by ON | ON rising during the pulse (the `close` bench's 0.3 us pulse) still coupled PV 0.50 to 0.59 V below GND |

The tie now has a second pull-up, XMPV, W 60 as XMPU, whose gate PV has no
coupling capacitor. From the fire to the pulse end a Widlar sink to GND,
W 8 with 4.7 kohm of degeneration (14 uA at ss_cold and 2.0 V, 48 uA at
ff_hot and 4.2 V), pulls PV down to three diodes below S, so XMPV stays on
for as long as S falls, down to about 2 V; below that, the kicked pull-up
does the work. PV is tied to S while ON is high by a lock from the same gate
Q as P, and the sink's gate is held at GND by a switch gated by ON. The rows
`turn_off_return_ramp` (falls of 0.7, 1 and 2 us from CTRL),
`turn_off_return_ramp_edge` (1 us, starting 0.3 us before or 0.2 us after)
and `turn_off_return_ramp_5v` (from 5 V) hold the case at every corner and
both supplies.

What else moved, in the benches rerun after the change (`signoff sim
signoff/wurgate.toml BENCH` for stress, close, pulse, turnoff, release, pump
and idle at every corner, and `make edge`, `make turnoff`, `make holdup`,
`make crossings`): the turn-off after a close at VIN 9 V, which the second
pull-up now serves, takes 0.219 to 0.226 us over the 20 mismatch samples at
ff_hot and 4.2 V (0.264 to 0.275 us before). The tie's forward bias at the
`close` bench's closes rises from about 0.09 to 0.15 V at ss_cold and 2.0 V,
on XMVS when ON rises during the pulse; its worst, 0.24 V at ff_hot and
4.2 V, is unchanged. On the `edge` bench XMPV now carries the largest
gate-source voltage at ss_cold and 4.2 V, 4.61 V for a 9 V edge in 100 ns
0.3 us after CTRL, where its sink's current and the edge's both run through
its clamp. The pump's forward bias moves from 0.346 to 0.347 V; the stress
figures and the idle current do not move.
