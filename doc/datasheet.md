# wurgate datasheet

wurgate is a self-protected stimulation switch macro for an implantable
neurostimulator on SKY130. It connects a pulse generator (IN) to an electrode
(OUT) at 0.1 to 9 V and up to 30 mA with at most 8.7 ohm, runs from a 2.0 to
4.2 V battery (VCC) over -20 to 85 C, draws about 16 nA while idle at 85 C
with both terminals near GND and is fully on within 0.9 us of CTRL. Its
gate-source voltage is held under the 5 V oxide rating at any stimulus level
by a self-biased clamp loop, with no trim.

Every figure below names its source: "extracted core" is the transistor-level
macro with the clamp, the driver and both level shifters extracted from their
layout and the switch, tie, pump and window from their schematics; "model" is
the Python model of section 6, whose parameters come from block simulations
at the same corner. Unless a command is named, figures come from
`signoff run signoff/wurgate.toml`.

## 1. Description

The switch is two `pfet_g5v0d10v5` devices, MA and MB, of 4.4 mm and L 0.6 um
in series, with their sources and n-wells joined at S, so no body diode
conducts while it is open. When CTRL and EN are high, a clocked inverting
charge pump makes VNEG = -VCC and a current-limited, cascoded pull-down drags
the gate G toward VNEG. A stack of three diode-connected PMOS from S to G
starts to conduct as VSG nears the clamp voltage. Its current is copied
through the GND and VCC domains into a mirror that starves the pull-down, so
VSG settles a fixed clamp voltage below S at any stimulus level. Where S is
too low for that, G stops at VNEG and VSG is S + VCC.

The strong pull-down is on only for a slew window of about 1.2 us, which
starts once the pump has taken VNEG a threshold below GND and the ON shifter
has switched, so it also serves a power-up with CTRL already high. A hold
mirror of 8 to 20 uA then keeps G down, and the stack absorbs that small
current where the clamp holds, so little of the stimulus leaves the IN to OUT
path. When CTRL falls, the shifters release the pull-down, and once the tie's
lock has let go a one-shot fires two pull-ups that lift G to S, and a
1.5 Mohm resistor then holds VGS at 0 with no static current. The first is
capacitively coupled: its kick takes the coupling capacitor's lower plate
into VNEG, which the pump still holds, and is repeated once after a short
gap, so it turns on at any S down to 0.1 V. The second has its gate pulled
three diodes below S by a sink to GND for the whole pulse, so it stays on
while S falls, for as long as the fall lasts and down to about 2 V. Together
they hold the turn-off when the generator returns to its baseline around
CTRL's fall (section 4.2.3). The pump runs only while CTRL and EN are high,
from the 10 MHz CLK.

Until G is a threshold below S, the gate and the 29 pF compensation capacitor
draw their charge from S, and at low VIN only the switch's drain junctions
could resupply it. An S floor in the tie, an NMOS from VCC whose gate sits one
replica threshold above GND, carries that charge instead while the slew window
or the turn-off runs, so S, the switch's n-well, stays near GND at every close
and open. It is off whenever S is above about 0.3 V.

## 2. Block diagram

The macro is split into the blocks below, one SPICE subcircuit a file in
`spice/`.

```
            IN o----------+------------------------------+----------o OUT
                          |        wurgate_switch        |
                          |   MA ]|---- S ----|[ MB      |
                          |       |     |     |          |
                          +-------+--- G ----+----------+
                                  |     |
        +-------------------------+     +-----------------------+
        |  wurgate_tie                       wurgate_clamp       |
        |  hold resistor, 2 pulsed pull-ups  diode stack S to G, |
        |  one-shot, two kicks into VNEG,    copy via GND, VCC   |
        |  ON-gated lock, S floor from VCC   and VNEG mirrors    |
        +------------^------------+                              |
                     |            |          +---------+---------+
   CTRL o--+        ON            G                    | PD
           |--[AND]--+            |                    |
     EN o--+         |     +------+--------------------+-----+
                     |     |  wurgate_driver                 |
                     |     |  GND-gated cascode, slew        |
                     |     |  pull-down, hold mirror         |
                     |     +------^---------------^----------+
                     |            | DRV           | BST (VNEG..GND)
                     +---> wurgate_shifter        |
                     |            | DRV           |
                     +---> wurgate_window --> wurgate_shifter
                     |     (slew window)  WIN --> wurgate_tie (S floor)
    CLK o------------+---> wurgate_pump ----> VNEG = -VCC while ON
```

The blocks and their ports are listed below.

| Block | Ports | Contents |
|---|---|---|
| `wurgate` | IN OUT CTRL EN CLK VCC GND | top level; the ON gate (CTRL and EN) that four blocks share, and the two shifters |
| `wurgate_switch` | IN OUT G S | MA and MB, 4400/0.6 um each in 40 fingers, metal 4 wiring estimates |
| `wurgate_clamp` | S G PD VCC GND VNEG | stack, cascoded 1:10 copy, GND diode, VCC and VNEG mirrors, 29 pF compensation (drawn) |
| `wurgate_driver` | G PD DRV BST VNEG GND VCC | W 100 cascode in its own p-well, GND-gated PMOS keeper, W 5 slew pull-down with 200 kohm PD bias and two-diode limit, hold mirror with a clamped feed (drawn) |
| `wurgate_shifter` | A Y YB VCC GND VNEG | current injected from VCC into a VNEG-domain mirror, resistor load, buffers; one for ON (DRV), one for the slew window (BST) (drawn) |
| `wurgate_window` | ON DRV WIN VCC GND VNEG | armed by ON once DRV stands a threshold above VNEG (NMOS into VNEG from a 2 Mohm load, ratioed reader), 880 kohm and 2.2 pF delay on arming, reset on ON falling, WIN = armed and not delayed |
| `wurgate_tie` | S G ON WIN VCC GND VNEG | 1.5 Mohm hold, W 60 pull-up, 1.15 pF coupling, three-diode gate clamp, ON-gated lock with a Widlar sink, second W 60 pull-up whose gate a Widlar sink to GND (14 to 48 uA) holds three diodes below S for the whole pulse, locked by the same gate, one-shot that fires after the lock's release (0.2 to 0.34 us), kicks again after a 70 to 105 ns gap at 0.36 to 0.58 us and lasts to 0.8 to 1.3 us, kick pulled into VNEG by a latched mirror and set by three VCC diodes and a GND-gated clamp, 10 pF S reservoir, S floor (W 100 NMOS from VCC) during the slew window and the turn-off |
| `wurgate_pump` | CLK ON VCC GND VNEG | run delay of 0.2 to 0.35 us after ON falls, clock gate, two-phase drive, 200 pF flying capacitor, 120 pF reservoir |

## 3. Pins

The macro has seven pins. The logic inputs are VCC-level CMOS and are driven
through 1 kohm in every testbench.

| Pin | Type | Function |
|---|---|---|
| IN | analog, 0.1 to 9 V | pulse generator side of the switch |
| OUT | analog, 0.1 to 9 V | electrode side of the switch |
| CTRL | input | switch closed while high (and EN high) |
| EN | input | enable; CTRL is ignored while EN is low |
| CLK | input | pump clock, 10 MHz, needed only while CTRL is high |
| VCC | supply | battery, 2.0 to 4.2 V |
| GND | supply | ground and substrate |

IN and OUT may be swapped. Either terminal may carry the current in either
direction while closed, and the open switch blocks 9 V in either direction.
While the switch is open, a terminal may move at most 9 V in 100 ns
(90 V/us). The tie's pull-up follows S through a three-diode clamp, which
holds its gate-source voltage 0.52 V under the 5 V limit on such an edge.
The sign-off holds this edge at every corner and both supplies; faster edges
were run at two corners only (section 4.3.1).

## 4. Electrical characteristics

The tables give the least, typical and greatest value of each figure over the
corners tt (3.0 V, 27 C), ss_cold (2.0 V, -20 C), ss_hot (2.0 V, 85 C) and
ff_hot (4.2 V, 85 C), with rows that depend on supply run at 2.0 V and 4.2 V
at every corner. Typical is tt, at 3.0 V where the bench runs there and otherwise at the supply given beside the value. The command in the
last column makes the figure at the corner where it is worst; each comes
from the whole run `signoff run signoff/wurgate.toml` as well.

### 4.1 Switch

The switch figures below are taken with the electrode at 1 kohm and the
generator at 10 ohm, or with 30 mA forced through the switch.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Command |
|---|---|---|---|---|---|---|---|
| On-resistance | 30 mA either way, VIN 0.1 to 9 V, VCC 2.0 V | 6.71 | 7.08 | 8.66 | ohm | extracted core | `signoff sim signoff/wurgate.toml ron --corner ss_hot` |
| On-resistance, model | 30 mA, VIN 0.1 to 9 V, VCC 2.0 V | 6.47 | 6.88 | 8.31 | ohm | model | `signoff sim signoff/wurgate.toml model --corner ss_hot` |
| On-resistance on a pulse | 1 kohm at VIN 0.1 V, end of the pulse | 3.95 | 4.94 | 8.94 | ohm | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Pulse error | (VIN - VOUT)/VIN into 1 kohm, VIN 0.1 and 9 V | 0.39 | 0.48 | 0.88 | % | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Switch error during a step | 0.1 to 9 V in 100 ns while closed, against VIN + 0.5 V | 0.39 | 0.50 | 0.93 | % | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Open-switch leakage | 9 V across either way, ff, 85 C, VCC 4.2 V | | | 2.66 | uA | extracted core | `signoff sim signoff/wurgate.toml leak --corner ff_hot` |
| Open-switch leakage | 9 V across, -20 to 85 C, tt 3.0 V, ss 2.0 V, ff 4.2 V | 1.97 | 2.25 | 2.66 | uA | extracted core | `make leak-temp` |
| Stimulus current diverted | IN current less OUT current, closed, VIN 0.1, 1.0 and 9 V | 17.0 | 28.9 | 41.3 | uA | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ff_hot` |
| Charge diverted in the slew window | VIN 0.1 V, from CTRL to 2.2 us after it | 0.062 | 0.10 | 0.28 | nC | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Charge into OUT at a close | IN = OUT = 0.1 V, VCC 2.0 V | -13.1 | -12.4 | -11.8 | pC | model | `signoff sim signoff/wurgate.toml model --corner ff_hot` |
| Charge into OUT at an open | IN = OUT = 0.1 V, VCC 2.0 V | 9.8 | 10.8 | 11.9 | pC | model | `signoff sim signoff/wurgate.toml model --corner ff_hot` |
| Charge into OUT at a close after a 9 V pulse | VIN 0.1 V, S still at 9 V, VCC 2.0 V | 34.5 | 35.6 | 40.9 | pC | model | `signoff sim signoff/wurgate.toml model --corner ss_hot` |
| Noise density | closed, VIN 1.0 V, into 1 kohm, VCC 2.0 V | 0.25 | 0.28 | 0.35 | nV/rtHz | model (4kTR) | `signoff sim signoff/wurgate.toml model --corner ss_hot` |

The three charge rows come from the model's charge deck, which drives the
bare switch from an ideal gate source and leaves out the compensation
capacitor and the tie. Whole-macro runs at tt and 2.0 V, made before the S
floor was added, read 3.5 to 7 times more at a close (Review of the second
and third releases, finding R17), so these rows understate the charge and are
kept only until whole-macro figures replace them.

### 4.2 Timing

The timing figures are read on the pulses of the `pulse` bench (electrode
1 kohm, CTRL through 1 kohm, CLK at 10 MHz).

| Parameter | Condition | Min | Typ | Max | Unit | Source | Command |
|---|---|---|---|---|---|---|---|
| Wake-up | CTRL rising to on-resistance within twice its final value, VIN 0.1 V | 0.51 | 0.54 | 0.90 | us | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Wake-up, model | the same, VCC 2.0 V | 0.59 | 0.65 | 0.86 | us | model | `signoff sim signoff/wurgate.toml model --corner ss_hot` |
| Turn-off | CTRL falling to switch current under 10 uA | 0.28 | 0.36 | 0.46 | us | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Turn-off after a close at VIN 9 V, mismatch | 20 samples, ff_hot, 4.2 V, last time above 10 uA | 0.219 | | 0.226 | us | extracted core | `signoff sim signoff/wurgate.toml turnoff --samples 20` |
| Turn-off, generator returning | VIN 9 V to 0.1 V in 100 ns starting 0.8 us before to 0.3 us after CTRL falls, to 4.5 V, or to 0.1 V in 0.7, 1, 2 or 3 us; 1 us starting 0.3 us before or 0.2 us after; 5 V to 0.1 V in 1 us; last time above 10 uA | 0.22 | | 0.85 | us | extracted core | `signoff sim signoff/wurgate.toml release --corner ss_cold` |
| Clamp settling | VCC ramp with VIN at 9 V, then CTRL, to 5 % of the clamp voltage | 0.51 | | 1.34 | us | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_hot` |
| Power-up with CTRL high | VCC good to on-resistance within twice its final value, VIN 0.1 V, VCC 0 to 2.0 or 4.2 V in 10 us | 0 | 0 | 0 | us | extracted core | `signoff sim signoff/wurgate.toml close --corner ss_cold` |
| Slew window | arming (ON high and DRV switched) to the end of the strong pull-down, VCC 2.0 V | | 1.16 | | us | model deck `window` | `signoff sim signoff/wurgate.toml model --corner tt` |

#### 4.2.1 Power-up with CTRL high

CTRL may already be high when the battery is connected. The `close` bench
ramps VCC from 0 to its final value in 10 us with CTRL, EN and CLK following
VCC through 1 kohm, and VIN at 0.1 V through 10 ohm into 1 kohm. The pump
starts near 1.35 V at ss_cold, and the slew window waits until VNEG is a
threshold below GND and the ON shifter has switched, so the gate slews while
VCC is still rising and S stays above the `nwell_close` limit. At every corner
and both supplies the switch is within twice its final on-resistance before
VCC reaches its final value, so the power-up time (`powerup_us`, from VCC good)
is 0.

The table below gives the time on the ramp at which the switch got there, VCC
at that moment and the on-resistance at 12 us (extracted core, `signoff sim
signoff/wurgate.toml close --corner tt,ss_cold,ss_hot,ff_hot --at
vdd=2.0,4.2 --samples 0`).

| Corner | VCC (V) | Within twice final at (us) | VCC then (V) | Power-up time (us) | On-resistance at 12 us (ohm) |
|---|---|---|---|---|---|
| tt      | 2.0 | 8.11 | 1.62 | 0 | 7.60 |
| tt      | 4.2 | 4.71 | 1.98 | 0 | 4.85 |
| ss_cold | 2.0 | 8.69 | 1.74 | 0 | 7.04 |
| ss_cold | 4.2 | 5.18 | 2.18 | 0 | 4.00 |
| ss_hot  | 2.0 | 8.32 | 1.66 | 0 | 9.31 |
| ss_hot  | 4.2 | 4.89 | 2.05 | 0 | 6.32 |
| ff_hot  | 2.0 | 8.60 | 1.72 | 0 | 8.98 |
| ff_hot  | 4.2 | 4.31 | 1.81 | 0 | 6.28 |

On a 30 us ramp to 2.0 V at ss_cold, run on a copy of the `close` run folder
with the ramp alone, the window started with VCC at 1.40 V, S stayed above
-0.038 V and the switch was within twice its final on-resistance at 23.0 us,
with VCC at 1.53 V.

#### 4.2.2 Clock loss while closed

VNEG is held only while CLK runs. If the clock stops while CTRL stays high,
the driver and the clamp's mirrors discharge the pump's reservoir and VNEG
rises toward GND. At low VIN, where VNEG sets VSG, the on-resistance rises
with it. `make holdup` (configuration `sweeps/holdup.toml`, bench
`benches/holdup.sp`) closes the switch at VIN 0.1 V into 1 kohm with CLK at
10 MHz, holds CLK low from 5.95 us on and measures the time from the last
clock edge until the on-resistance passes 10 ohm. CTRL then falls 1 us later
and the turn-off to 10 uA is read as on the `pulse` bench, in a run at a
1 ns step.

The results at every corner and both supplies are given below (extracted
core). The on-resistance and VNEG before the stop are averages over the last
0.5 us of clocking.

| Corner | VCC (V) | On-resistance before the stop (ohm) | VNEG before the stop (V) | Hold-up (us) | VNEG at 10 ohm (V) | Turn-off, clock stopped (us) |
|---|---|---|---|---|---|---|
| tt      | 2.0 | 7.32 | -1.973 |  6.87 | -1.563 | 0.39 |
| tt      | 4.2 | 4.85 | -4.128 | 20.30 | -1.555 | 0.34 |
| ss_cold | 2.0 | 6.94 | -1.977 |  8.10 | -1.582 | 0.47 |
| ss_cold | 4.2 | 3.96 | -4.132 | 26.06 | -1.575 | 0.40 |
| ss_hot  | 2.0 | 8.91 | -1.973 |  4.25 | -1.756 | 0.47 |
| ss_hot  | 4.2 | 6.31 | -4.138 | 20.96 | -1.748 | 0.42 |
| ff_hot  | 2.0 | 7.80 | -1.967 |  5.39 | -1.556 | 0.32 |
| ff_hot  | 4.2 | 6.28 | -4.104 | 14.66 | -1.545 | 0.29 |

The on-resistance passes 10 ohm once VNEG has risen to about -1.6 V at either
supply, so the hold-up is set by the distance from -VCC to that level. It is
shortest at ss_hot and 2.0 V, where the on-resistance starts closest to 10
ohm. The arm of the slew window draws 2 to 4 uA from VCC into VNEG while
closed, which shortens the hold-up by about 7 % (4.57 us before it at ss_hot
and 2.0 V). Turn-off still works without the clock, with VNEG risen to about
-1.5 V: the current falls under 10 uA within 0.29 to 0.47 us of CTRL, inside
the 1 us limit and within 0.01 us of the turn-off at VIN 0.1 V with the clock
running (section 4.2.3). VNEG goes on rising after the hold-up, to between
-0.62 and +0.02 V by the end of the 60 us run, which leaves VSG at VIN 0.1 V
under a threshold, so there the switch ends open. Higher stimulus levels were
not run without the clock. The macro does not detect a lost clock, so CLK must
run for as long as CTRL is high.

#### 4.2.3 Turn-off over mismatch and with the generator returning

When CTRL falls, the tie's lock lets go of the pull-up's gate P within about
100 ns, and the one-shot fires at twice that at ff_hot (200 ns) and at
335 ns at ss_cold and 2.0 V, both delays being RC delays with their resistor
in the drain. The kick takes the coupling capacitor's lower plate K from VCC
into VNEG, which the pump still holds, through a mirror whose feed a latch
cuts once three PMOS diodes from VCC conduct (at 4.2 V); a GND-gated NMOS
holds K at about -1.1 V, 0.6 V above VNEG (at 2.0 V). At 1.7 times the fire
delay (0.36 us at ff_hot, 0.58 us at ss_cold and 2.0 V) K is lifted through
22 kohm for 70 to 105 ns and kicked again, so a generator edge that took S
down during the first kick, leaving P on its drain junctions above S, cannot
leave the pull-up off. The pull-up pulse lasts until 0.8 to 1.3 us after
CTRL, and K rises through 100 kohm at its end, so that edge couples under
10 uA into OUT.

A kick moves P once, and K then holds P through the coupling capacitor, so
an S fall that outlasts a kick takes its margin back at the slew rate of S.
For the whole pulse, from the fire to its end, a Widlar sink to GND (14 uA
at ss_cold and 2.0 V, 48 uA at ff_hot and 4.2 V) also pulls the gate PV of a
second W 60 pull-up down to three diodes below S. PV has no coupling
capacitor, so it reaches 4.3 V below S within 50 ns of the fire at ss_cold
and 2.0 V and follows S down for as long as S falls. It cannot go below GND,
so below S of about 2 V the kicked pull-up does the work. While ON is high
PV is tied to S by a lock from the same gate as P's.

The `turnoff` bench closes the switch for 1.4 us with VNEG already charged,
at VIN 0.1, 4.5 or 9 V through 10 ohm into 1 kohm, drops CTRL and reads the
last time the switch current is above 10 uA, over 1.7 us after CTRL, and the
VSG left 0.5 us after CTRL. The sign-off holds the turn-off at 1 us with 20
mismatch samples at ff_hot, 4.2 V and VIN 9 V (row `turn_off_mismatch`,
0.219 to 0.226 us in `signoff sim signoff/wurgate.toml turnoff --samples 20`).

The table below gives the range over four mismatch samples at every corner,
both supplies and the three generator levels (`make turnoff`, configuration
`sweeps/turnoff.toml`, extracted core). Every one of the 96 runs turns off
within 0.22 to 0.47 us.

| Corner | VCC (V) | Turn-off, VIN 0.1 V (us) | Turn-off, VIN 4.5 V (us) | Turn-off, VIN 9 V (us) | VSG 0.5 us after CTRL, largest (V) |
|---|---|---|---|---|---|
| tt | 2.0 | 0.376 to 0.383 | 0.309 to 0.313 | 0.294 to 0.305 | 0.01 |
| tt | 4.2 | 0.332 to 0.335 | 0.281 to 0.283 | 0.276 to 0.278 | 0.00 |
| ss_cold | 2.0 | 0.453 to 0.461 | 0.385 to 0.391 | 0.369 to 0.375 | 0.03 |
| ss_cold | 4.2 | 0.392 to 0.396 | 0.341 to 0.352 | 0.337 to 0.340 | 0.00 |
| ss_hot | 2.0 | 0.457 to 0.465 | 0.376 to 0.383 | 0.368 to 0.369 | 0.04 |
| ss_hot | 4.2 | 0.412 to 0.415 | 0.352 to 0.355 | 0.349 to 0.352 | 0.01 |
| ff_hot | 2.0 | 0.315 to 0.321 | 0.243 to 0.252 | 0.235 to 0.239 | 0.00 |
| ff_hot | 4.2 | 0.280 to 0.282 | 0.225 to 0.228 | 0.222 to 0.223 | 0.00 |

A stimulus phase normally ends with the generator returning to its baseline
at about the time CTRL falls. The `release` bench closes the switch at VIN
9 V for 1.4 us with VNEG already charged, drops CTRL, and lets the generator
fall linearly from 9 V through 10 ohm, starting at a set time against
CTRL's fall (negative is before it), and reads the last time the electrode
current is above 10 uA over 1.7 us after CTRL, from the samples, so a switch
still conducting at the end of the run fails. The sign-off holds, at every corner and both supplies, the
fall to 0.1 V in 100 ns starting 0.8, 0.4 and 0 us before and 0.2 and 0.3 us
after CTRL, the fall to 4.5 V in 100 ns starting 0.2 us after it, falls to
0.1 V in 0.7, 1, 2 and 3 us from CTRL, a 1 us fall starting 0.3 us before
and 0.2 us after it, and a 1 us fall from 5 V (rows `turn_off_return`,
`turn_off_return_half`, `turn_off_return_slow`, `turn_off_return_ramp`,
`turn_off_return_ramp_edge` and `turn_off_return_ramp_5v`): every run turns
off within 0.22 to 0.85 us.

The tables below come from `make release` (configuration
`sweeps/release.toml`, extracted core, 446 runs). The first steps the start
of the 100 ns fall to 0.1 V every 50 to 200 ns from 0.8 us before to 0.5 us
after CTRL (15 starts a corner and supply). A fall that starts 0.4 us or more
after CTRL meets an open switch at most corners, and the figure is then the
end of the edge itself coupling into the electrode through the open switch's
capacitance.

| Corner | VCC (V) | Turn-off over the 15 starts (us) | Slowest start, after CTRL (us) | VSG 1.7 us after CTRL, largest (V) |
|---|---|---|---|---|
| tt | 2.0 | 0.35 to 0.70 | 0.2 | 0.00 |
| tt | 4.2 | 0.34 to 0.63 | 0.2 | 0.01 |
| ss_cold | 2.0 | 0.45 to 0.85 | 0.25 to 0.3 | 0.00 |
| ss_cold | 4.2 | 0.40 to 0.76 | 0.25 | 0.00 |
| ss_hot | 2.0 | 0.45 to 0.84 | 0.25 | 0.01 |
| ss_hot | 4.2 | 0.40 to 0.77 | 0.25 | 0.00 |
| ff_hot | 2.0 | 0.30 to 0.60 | 0.5 | 0.07 |
| ff_hot | 4.2 | 0.25 to 0.60 | 0.5 | 0.00 |

The second steps the length of the fall from 9 V to 0.1 V (0.2, 0.3, 0.5,
0.7, 1 and 2 us) against its start (1, 0.5 and 0.2 us before, and 0, 0.2 and
0.4 us after CTRL), 36 returns a corner and supply, over 2.6 to 3.0 us after
CTRL.

| Corner | VCC (V) | Turn-off over the 36 returns (us) | Slowest return, start after CTRL and length (us) | VSG 3.0 us after CTRL, largest (V) |
|---|---|---|---|---|
| tt | 2.0 | 0.30 to 0.69 | 0, 0.3 | 0.09 |
| tt | 4.2 | 0.28 to 0.62 | 0, 0.3 | 0.10 |
| ss_cold | 2.0 | 0.37 to 0.86 | -0.2, 0.7 | 0.07 |
| ss_cold | 4.2 | 0.34 to 0.41 | 0, 0.3 | 0.07 |
| ss_hot | 2.0 | 0.36 to 0.84 | 0.2, 0.2 | 0.07 |
| ss_hot | 4.2 | 0.35 to 0.77 | 0.2, 0.2 | 0.07 |
| ff_hot | 2.0 | 0.24 to 0.55 | -0.2, 0.5 | 0.12 |
| ff_hot | 4.2 | 0.22 to 0.69 | 0.4, 0.3 | 0.13 |

The turn-off is slowest where S reaches about 2 V or less soon after the fire,
so that the second pull-up acts only briefly, while the fall still overlaps
the first kick: a 100 ns fall starting 0.2 to 0.3 us after CTRL, or a 0.7 us
fall starting 0.2 us before it, at 2.0 V. The second kick then opens the
switch. Where S is still above about 2 V at the fire, the second pull-up opens
the switch, and a fall that goes on after that couples into the electrode
through the open switch's capacitance: at ff_hot and 4.2 V a 0.7 us fall from
CTRL (12.7 V/us) couples 6 to 8 uA once the switch has opened at 0.23 us, and
the second kick lifts that over 10 uA at 0.47 us after CTRL in 6 of 10
mismatch samples. The 1 us fall from CTRL turns off within 0.24 to 0.36 us at
2.5 and 3.0 V at every corner (row `turn_off_return_ramp_mid`). Ten mismatch
samples of the slowest 100 ns case in the sign-off, a start 0.3 us after CTRL
at ss_cold and ss_hot and 2.0 V, turn off in 0.406 to 0.870 us (row
`turn_off_return_mismatch`), and ten of the slowest case of the 0.7 to 2 us
rows, a 0.7 us fall from CTRL at ff_hot and 4.2 V, in 0.226 to 0.472 us (row
`turn_off_return_ramp_mismatch`).

### 4.3 Clamp and device stress

The clamp voltage is the gate-source voltage of the closed switch with VIN at
9 V. The stress figures are the largest over every 5 V device, every state and
every transient of the `stress` bench (open with 9 V across both ways, tissue
swing while open, closes and opens at 0.1 V and 9 V, EN dropped during a
pulse) and the start-up of the `clamp` bench.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Command |
|---|---|---|---|---|---|---|---|
| Clamp voltage | VIN 9 V, VCC 2.0 V | 2.65 | 3.29 | 3.83 | V | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_cold` |
| Clamp voltage | VIN 9 V, VCC 4.2 V | 2.79 | 3.40 | 3.91 | V | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_cold` |
| Clamp voltage, model | VCC 2.0 V | 2.61 | 3.21 | 3.73 | V | model | `signoff sim signoff/wurgate.toml model --corner ss_cold` |
| Clamp voltage, model | VCC 4.2 V | 2.76 | 3.35 | 3.87 | V | model | `signoff sim signoff/wurgate.toml model --corner ss_cold` |
| Clamp voltage spread | mismatch, 20 samples, standard deviation, VCC 4.2 V, tt and ss_cold | | 3.7 | 7.9 | mV | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_cold --samples 20` |
| VGS, any 5 V device | every state and transient | 3.44 | 4.68 (4.2 V) | 4.78 | V | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VGS with mismatch | 20 samples each at tt and ss_cold, VCC 4.2 V | 4.67 | | 4.78 | V | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_cold --samples 20` |
| VGD, any 5 V device | every state and transient | 8.88 | 9.21 (4.2 V) | 9.27 | V | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VDS, any 5 V device | every state and transient | 9.06 | 9.24 (4.2 V) | 9.32 | V | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| Clamp loop phase margin | slew window, VIN 1, 5 and 9 V | 64.9 | | 95.8 | deg | extracted core | `signoff sim signoff/wurgate.toml loop --corner ss_cold` |
| Lowest n-well voltage at a close or open | VIN 0.1 V, from rest and after 0.3 and 0.8 us pulses, 10 ohm and 1 Mohm generators, and at power-up with CTRL high | -0.072 | | -0.021 | V | extracted core | `signoff sim signoff/wurgate.toml close --corner ss_cold` |
| n+ forward bias in the tie | the same closes and opens | 0.07 | | 0.24 | V | extracted core | `signoff sim signoff/wurgate.toml close --corner ff_hot --at vdd=4.2` |

#### 4.3.1 Edges on the open switch

While the switch is open, the tie's pull-up XMPU follows S through its gate
P, which the 1.15 pF coupling capacitor ties to K and a three-diode clamp
ties to S. An IN or OUT edge lifts S faster than P, and the clamp then holds
the pull-up's gate-source voltage. With ON low, K is held up only through
100 kohm outside the pull-up pulse, so K and P follow the edge together. The
second pull-up XMPV has its own three-diode clamp from S to its gate PV,
which has no coupling capacitor and follows S through 1 Mohm outside the
pulse. The `edge` bench (`make edge`, configuration `sweeps/edge.toml`)
opens the switch after a 1.4 us pulse at VIN 0.1 V, so S is low, and steps
IN from 0.1 to 9 V through 10 ohm 0.3 us after CTRL falls (inside the
pull-up pulse) and 1.7 us after it (past the pulse). The table below gives
each pull-up's largest gate-source voltage in each case and the largest of
every 5 V device over both; at ff_hot and 4.2 V that is the pump's XN33 at
its start.

| Corner | VCC (V) | 9 V edge in (ns) | XMPU, 0.3 us after CTRL (V) | XMPU, 1.7 us after CTRL (V) | XMPV, 0.3 us after CTRL (V) | XMPV, 1.7 us after CTRL (V) | Any device (V) |
|---|---|---|---|---|---|---|---|
| ss_cold | 2.0 | 100 | 4.48 | 4.46 | 4.34 | 1.39 | 4.48 |
| ss_cold | 2.0 | 30 | 4.01 | 2.84 | 4.28 | 1.12 | 4.28 |
| ss_cold | 2.0 | 10 | 3.65 | 2.97 | 4.28 | 1.18 | 4.28 |
| ss_cold | 4.2 | 100 | 4.41 | 4.46 | 4.61 | 1.39 | 4.61 |
| ss_cold | 4.2 | 30 | 4.07 | 3.57 | 4.58 | 1.12 | 4.58 |
| ss_cold | 4.2 | 10 | 3.91 | 3.57 | 4.58 | 1.18 | 4.58 |
| ff_hot | 2.0 | 100 | 3.44 | 3.44 | 3.54 | 0.87 | 3.54 |
| ff_hot | 2.0 | 30 | 3.01 | 2.42 | 3.53 | 0.62 | 3.53 |
| ff_hot | 2.0 | 10 | 2.93 | 2.65 | 3.53 | 0.67 | 3.53 |
| ff_hot | 4.2 | 100 | 3.44 | 3.44 | 3.91 | 0.87 | 4.55 |
| ff_hot | 4.2 | 30 | 3.03 | 2.59 | 3.91 | 0.62 | 4.55 |
| ff_hot | 4.2 | 10 | 2.95 | 2.66 | 3.91 | 0.67 | 4.55 |

An edge of 9 V in 100 ns inside the pull-up pulse leaves 0.39 V to the 5 V
limit, on XMPV at ss_cold and 4.2 V, where its sink's current and the edge's
both run through its clamp. The 30 and 10 ns edges read at most 4.58 V, but
they were run at these two corners only and outside CI, so the edge limit of
section 3 stays at 9 V in 100 ns. The lowest n-well voltage through the
edges is -0.078 V. The `stress` bench holds the 100 ns edge 1.4 us after an
open at 0.1 V on the `vgs` row at every corner and both supplies.

### 4.4 Supply

| Parameter | Condition | Min | Typ | Max | Unit | Source | Command |
|---|---|---|---|---|---|---|---|
| Idle VCC current | CTRL low, CLK running, IN at 0.1 V, OUT to GND through 1 kohm, ff, 85 C, 4.2 V | | | 16.2 | nA | extracted core | `signoff sim signoff/wurgate.toml idle --corner ff_hot` |
| Idle VCC current, model bench | CTRL low, CLK running, VCC 2.0 V | 9.3 | 10.9 | 19.2 | nA | extracted core (model bench) | `signoff sim signoff/wurgate.toml model --corner ff_hot` |
| Active VCC current | closed plateau, VCC 3.0 V | | 0.172 | | mA | extracted core | `signoff sim signoff/wurgate.toml pulse --corner tt` |
| Active VCC current | closed plateau, VCC 2.0 V and 4.2 V | 0.097 | | 0.300 | mA | extracted core | `signoff sim signoff/wurgate.toml pulse --corner tt` |
| VNEG on a closed plateau, model | VCC 2.0 V | -1.979 | -1.975 | -1.969 | V | model | `signoff sim signoff/wurgate.toml model --corner ff_hot` |

## 5. Typical curves

The figures below are drawn by `make plots` from the last whole sign-off run
(`build/signoff/wurgate`) and, for figure 5, from `make leak-temp`. Figure 7
needs only the `model` bench at tt, so after `make pacing` it can be drawn
alone with
`python3 -m wurgate.plots --only pacing --runs build/signoff/wurgate.sim.model/spec`.

Figure 1 shows the on-resistance over the lower terminal's level at 2.0 V at
every corner, both directions.

![Figure 1. On-resistance at VCC 2.0 V](ron_vcc2.png)

Figure 2 shows the model against the transistors over the same range
(section 6.3).

![Figure 2. Model against transistors](model_ron.png)

Figure 3 shows pulses at 0.1, 1.0 and 9 V into 1 kohm at tt.

![Figure 3. Pulses at tt](pulse_tt.png)

Figure 4 shows the clamp voltage at VIN 9 V over corners and supplies, with
the spread of 20 mismatch samples at tt and ss_cold, 4.2 V.

![Figure 4. Clamp voltage](clamp_corners.png)

Figure 5 shows the open-switch leakage against temperature. Nearly all of it
is GIDL of the blocking device, so it changes little with temperature and
process: it rises by about a quarter from -20 C to 85 C.

![Figure 5. Leakage against temperature](leak_temp.png)

Figure 6 shows the wake-up against VCC, with the model's as dashed lines. At
4.2 V the bench reads more than the model. The bench takes the on-resistance
from the IN to OUT drop at 0.1 mA, which settles after the gate: at tt and
4.2 V, VSG passes the 1.77 V that gives twice the final on-resistance
0.30 us after CTRL, but the reading reaches twice its final value only at
0.55 us, when VSG is already 3.46 V (the `pulse` deck at tt, 4.2 V, with VSG
and that reading measured on the first pulse). The model gives the gate's
time, 0.31 us there.

![Figure 6. Wake-up against VCC](wake_vcc.png)

Figure 7 shows the average battery current of the two pacing trains of
section 7, from the model at tt and 3.0 V, stacked by where it goes. Each
train has its own linear scale, so the smaller one stays readable.

![Figure 7. Battery current over pacing trains](pacing_battery.png)

## 6. Model

`wurgate/model.py` models the macro at one process corner from the block
simulations in `benches/model/`, which the `model` bench runs through the
sign-off's header and netlist at that corner, so the clamp and the driver are
taken from their layout there too. The bench then runs the whole macro in
transistors over VIN at VCC 2.0 V and prints the model's worst relative
difference from it as `ron_error_pct`, the figure of the locked `model` row.
Nothing is kept between runs; the parameters of each run are written to
`model.json` in its folder.

### 6.1 Equations

The gate-source voltage is the clamp's, or S down to VNEG where the copy path
runs out of headroom:

    VSG     = min(Vclamp, S - VNEG - Rfloor * VSG / Rtie)
    Vclamp  : Iref * 10^((V - Vref) / slope) + V / Rtie = Ihold(VCC)
    VNEG    = -(VCC - dV0(VCC) - Rpump * Ineg)
    Ineg    = Idrv(VCC) + kneg * Istack

The on-resistance is the channel of both devices at that VSG, the drain
extensions and the wiring, each with its temperature term, and S sits half
the drop above the lower terminal (solved by iteration):

    Ron     = a(T) / (VSG - Vt(T)) + Rseries(T)
    a(T)    = a0 * (T / T0)^m          Vt(T) = Vt0 + kvt * (T - T0)
    Rseries(T) = Rs0 * (1 + alpha * (T - T0))
    S       = VIN + I * Ron / 2

The wake-up is the pump's start to the level at which the pull-down conducts,
then the gate slew to the VSG that gives twice the final on-resistance. The
charge into OUT at a close is the gate's share, from the charge deck, plus
part of what S still holds above VIN from an earlier, higher pulse (design
review R15). Until VSG reaches the threshold, S follows the falling gate
through the compensation capacitor and that charge goes to the pull-down.
Then both devices are saturated and carry the same current, so half of the
rest leaves through OUT. S loses its charge to its own leakage while open:

    twake   = tpump(Vstart / VCC, VCC) + tslew(VSG2x, VCC)
    Qclose  = Qgate_out(VSG) + 0.5 * CS * max(0, Sbefore - VIN - Vt * CGS / CS)
    Sbefore = max(VIN, Vprev - IS * tgap / CS)

The stimulus current that leaves S while closed (`divert_ua` of `pulse`) is
the current through the stack and the tie's hold resistor, which the hold
mirror caps, plus the copy path and the tie's lock sink. The battery current
on a closed plateau is the pump's own, the pump's load and the clamp's VCC
mirror. The noise is 4kTR of the closed switch against the electrode:

    Idivert = min(Istack + VSG / Rtie, Ihold) + kcopy * Istack + Ilock(S)
    Ivcc    = Ipump0(VCC) + kpump * Ineg + kvcc * Istack
    en      = sqrt(4kT * Ron * RL / (Ron + RL))

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is this estimate. At tt the `model` bench checks it
on the closed switch at the model's VSG (`benches/model/noise.sp`). An `.ac`
run of that deck drives 1 A into OUT, and the real part of the voltage there
is the impedance of the switch in parallel with the electrode at 10 kHz. The
model's 4kTR is compared with 4kT Re(Z) at the temperature of the same run.
The deck's `.noise` density is printed beside it but is not the reference,
because `.noise` of a fully on `pfet_g5v0d10v5` in the kit reads about 13 %
under 4kT Re(Z) in power, which no passive element at zero bias can do. The
pump's own noise and the clock's are not included.

### 6.2 Parameters

Each parameter is measured once, by the deck named beside it. The values are
those of tt (27 C), from the `model` bench's `model.json`.

| Parameter | Symbol | tt value | Deck |
|---|---|---|---|
| Channel coefficient, both devices | a0 | 5.484 ohm V | switch |
| Effective threshold at 30 mA | Vt0 | 1.023 V | switch |
| Series resistance, extensions and wiring | Rs0 | 2.085 ohm | switch |
| Metal wiring, part of Rs0 | Rw | 0.686 ohm | switch |
| Mobility exponent | m | 1.52 | switch, two temperatures |
| Threshold temperature slope | kvt | -2.41 mV/K | switch, two temperatures |
| Series temperature coefficient | alpha | 1.48e-3 /K | switch, two temperatures |
| Stack voltage at 10 uA | Vref | 3.268 V | clamp |
| Stack slope | slope | 398 mV per decade | clamp |
| Stack voltage temperature slope | | -7.56 mV/K | clamp, two temperatures |
| Copy current over stack current | kcopy | 0.137 | clamp |
| Clamp VCC current over stack current | kvcc | 0.280 | clamp |
| Clamp VNEG current over stack current | kneg | 0.439 | clamp |
| Compensation and stack, G to S | CGS | 30.8 pF | clamp, admittance at 1 MHz |
| Hold current, VCC 2.0 / 4.2 V | Ihold | 9.3 / 18.5 uA | driver |
| Slew current, VCC 2.0 / 4.2 V | Islew | 233 / 386 uA | driver |
| Driver current into VNEG in hold, VCC 2.0 / 4.2 V | Idrv | 18.7 / 65.4 uA | driver |
| G above VNEG per ampere in hold | Rfloor | 7.54 kohm | driver |
| VNEG where the pull-down reaches half its current | Vstart | -1.50 V | driver |
| Tie hold resistor | Rtie | 1.493 Mohm | tie |
| Lock sink from S, at S 1 / 9 V | Ilock | 3.65 / 9.99 uA | tie |
| Pump drop unloaded, VCC 2.0 / 4.2 V | dV0 | 8.4 / 24.9 mV | pump |
| Pump output resistance | Rpump | 713 ohm | pump |
| Pump supply current unloaded, VCC 2.0 / 4.2 V | Ipump0 | 57.8 / 168.3 uA | pump |
| Supply current per ampere of VNEG load | kpump | 0.991 | pump |
| Pump start to half of VCC, VCC 2.0 / 4.2 V, 44 pF gate load | tpump | 199 / 154 ns | pump |
| Gate slew to VSG 1.5 V, VCC 2.0 / 4.2 V | tslew | 285 / 162 ns | slew |
| Slew window, VCC 2.0 / 4.2 V | | 1.16 / 1.15 us | window |
| Gate charge at VSG 3.0 V | | 40.2 pC | charge |
| Charge into OUT while the gate falls to VSG 3.0 V | Qgate_out | -20.1 pC | charge |
| S capacitance, open | CS | 14.4 pF | open |
| S leakage at 9 V, open, IN = OUT = 0.1 V | IS | 7.10 uA | open |

### 6.3 Agreement

The table below compares the model with the transistor-level macro on the
model bench's VIN sweep at VCC 2.0 V (the lower terminal held at each level,
30 mA pushed in at the other, clamp-limited levels read on one close stepping
down from 8.7 V and the others each on a fresh close). The row limit is 10 %.

| Lower terminal | tt transistors | tt model | ss_cold transistors | ss_cold model | ss_hot transistors | ss_hot model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|---|---|
| 8.73 V | 4.56 | 4.59 (+0.7 %) | 3.71 | 3.75 (+0.9 %) | 6.00 | 6.10 (+1.7 %) | 6.00 | 6.03 (+0.6 %) |
| 6.03 V | 4.59 | 4.59 (0.0 %) | 3.73 | 3.75 (+0.4 %) | 6.06 | 6.10 (+0.8 %) | 6.05 | 6.03 (-0.3 %) |
| 4.03 V | 4.61 | 4.59 (-0.4 %) | 3.74 | 3.75 (+0.1 %) | 6.09 | 6.10 (+0.1 %) | 6.07 | 6.03 (-0.7 %) |
| 3.03 V | 4.62 | 4.59 (-0.5 %) | 3.75 | 3.75 (0.0 %) | 6.11 | 6.10 (-0.2 %) | 6.08 | 6.03 (-0.9 %) |
| 2.03 V | 4.62 | 4.59 (-0.7 %) | 3.75 | 3.75 (-0.2 %) | 6.13 | 6.10 (-0.5 %) | 6.08 | 6.03 (-0.9 %) |
| 1.53 V | 4.53 | 4.59 (+1.4 %) | 3.92 | 3.87 (-1.3 %) | 5.88 | 6.10 (+3.8 %) | 5.91 | 6.03 (+2.0 %) |
| 1.03 V | 4.90 | 4.78 (-2.6 %) | 4.44 | 4.35 (-2.1 %) | 6.06 | 6.10 (+0.7 %) | 5.92 | 6.03 (+1.9 %) |
| 0.53 V | 5.80 | 5.62 (-3.2 %) | 5.33 | 5.15 (-3.4 %) | 7.02 | 6.86 (-2.3 %) | 6.42 | 6.10 (-5.0 %) |
| 0.13 V | 7.07 | 6.77 (-4.2 %) | 6.64 | 6.34 (-4.5 %) | 8.39 | 8.18 (-2.5 %) | 7.53 | 7.22 (-4.1 %) |

The worst differences, `ron_error_pct`, are 4.25 % at tt, 4.45 % at ss_cold,
3.84 % at ss_hot and 4.99 % at ff_hot, all in ohm at 30 mA. The model reads
low at the lowest levels, where G has not yet settled on its floor above VNEG
when the sweep reads it, 1.85 us into the close; the model takes the settled
floor, about 11 mV above VNEG at tt.

The model's other figures were compared once with transistor runs, as listed
below. These comparisons gate nothing.

| Figure | Condition | Model | Transistors | Transistor source |
|---|---|---|---|---|
| Clamp voltage | VIN 9 V, VCC 2.0 V, tt / ss_cold / ss_hot / ff_hot | 3.210 / 3.726 / 2.932 / 2.609 V | 3.291 / 3.833 / 3.046 / 2.653 V | `clamp` bench, `vclamp` |
| Clamp voltage | VIN 9 V, VCC 4.2 V, tt / ss_cold / ss_hot / ff_hot | 3.352 / 3.868 / 3.093 / 2.758 V | 3.402 / 3.911 / 3.179 / 2.791 V | `clamp` bench, `vclamp` |
| Diverted current | worst of VIN 0.1, 1.0 and 9 V, VCC 2.0 V, tt / ss_cold / ss_hot / ff_hot | 20.3 / 17.3 / 18.9 / 24.7 uA | 19.8 / 17.0 / 18.6 / 24.0 uA | `pulse` bench, `divert_ua` |
| Wake-up | VIN 0.1 V, VCC 2.0 V, tt / ss_cold / ss_hot / ff_hot | 0.65 / 0.71 / 0.86 / 0.59 us | 0.70 / 0.71 / 0.90 / 0.69 us | `pulse` bench, `wake_us` |
| Active VCC current | closed, VCC 2.0 V, tt | 78 uA | 102 uA | `pulse` bench, `active_ma` |
| Active VCC current | closed, VCC 3.0 V, tt | 144 uA | 172 uA | `pulse` bench, `active_ma` |
| Noise density | closed, VIN 1.0 V, 1 kohm, 10 kHz, tt | 0.2848 nV/rtHz | 0.2843 nV/rtHz | `model` bench, 4kT Re(Z) of the switch at the model's VSG, `noise_rez_nv` |
| Extra charge into OUT at a close after a 9 V pulse | VIN 0.1 V, 1.5 us after the open, tt, VCC 2.0 / 3.0 / 4.2 V | 38.7 / 38.3 / 38.2 pC | 39.6 / 27.4 / 24.3 pC | `make injection`, `benches/injection.sp` |

The `clamp` bench reads its clamp voltage 1.1 to 3.9 % above the model's,
which the clamp deck measures on the stack alone; the `clamp_floor` and
`clamp_ceiling` rows are held on the model's figure. The wake-up at 4.2 V is
discussed with figure 6. The active current of the model leaves out the
shifters, the window and the tie's bias, which none of the block decks holds.
The extra charge after a high pulse (design review R15) is the difference of
two closes at 0.1 V on the same deck, one from rest and one 1.5 us after a
9 V pulse, with S measured just before the second (7.6 V). The model agrees
at 2.0 V but has no supply term in this split, and reads 40 % high at 3.0 V
and 57 % high at 4.2 V.

The noise check prints the figures below at tt, VCC 2.0 V and 27 C, with the
switch at the model's VSG of 2.96 V for VIN 1.0 V and the output read at
10 kHz (`signoff sim signoff/wurgate.toml model --corner tt`).

| Figure | Name | Value | Unit |
|---|---|---|---|
| Re(Z) at OUT, switch in parallel with 1 kohm | `noise_rez_ohm` | 4.876 | ohm |
| 4kT Re(Z) | `noise_rez_nv` | 0.2843 | nV/rtHz |
| Model, 4kTR of the closed switch in parallel with 1 kohm | `noise_model_nv` | 0.2848 | nV/rtHz |
| Model against 4kT Re(Z) | `noise_model_error_pct` | +0.18 | % |
| `.noise` density of the same deck | `noise_transistor_nv` | 0.2648 | nV/rtHz |
| `.noise` over 4kT Re(Z), in power | `noise_power_ratio` | 0.867 | |

The model agrees with 4kT Re(Z) within 0.2 %. The `.noise` density reads
low with this device, as section 6.1 explains, so it is reported and not
compared.

## 7. Pacing trains

`make pacing` runs the `model` bench at tt and then the model over two pacing
trains at VCC 3.0 V into a 1 kohm electrode (`wurgate/pacing.py`). CTRL rises
2 us, the wake-up limit, ahead of each phase and falls 1 us after it. The
trains are listed below.

| Train | Phases | Switches | Generator |
|---|---|---|---|
| A | biphasic, 3 mA, 100 us a phase, 130 Hz | two, one a phase (section 8) | current |
| B | 5 V, 0.5 ms, 1 Hz | one | voltage, 10 ohm |

The model gives the figures below for one phase and the battery current
averaged over the train, split into the idle current, the pump (its own
losses and the bias currents it carries), the gate drive (gate charge and
the slew window) and the diverted stimulus current that the pump carries
into VNEG.

| Figure | Train A | Train B | Unit |
|---|---|---|---|
| Electrode level | 3.00 | 4.93 | V |
| On-resistance | 4.48 | 4.48 | ohm |
| Electrode charge set by the generator a phase | 300.0 | 2464.3 | nC |
| Delivered charge a phase | 297.7 | 2464.2 | nC |
| Diverted from the stimulus a phase | 2.34 | 11.90 | nC |
| Injected at the close and the open | -1.7 | -1.7 | pC |
| Battery current, idle | 0.021 | 0.011 | uA |
| Battery current, pump | 3.45 | 0.065 | uA |
| Battery current, gate drive | 0.077 | 0.0003 | uA |
| Battery current, diverted | 0.40 | 0.008 | uA |
| Battery current, total | 3.95 | 0.084 | uA |

The battery current is dominated by the pump while a switch is closed, so it
scales with the time closed: 206 us a period for train A. In train B the
voltage generator supplies the diverted current on top of the electrode's,
so the electrode's charge is not reduced by it.

One phase of train A was simulated in transistors at tt, 3.0 V with its wake
and turn-off (`make pacing-check`, configuration `pacing/pacing.toml`, bench
`benches/pacing_pulse.sp`, about 13 minutes on one core). CTRL is high from
1.0 to 104 us and the 3 mA generator, with 1 us edges, from 3 to 103 us. The
model takes the same timing at the half-height points of the edges: CTRL
2.5 us ahead of 99 us of 3 mA, and 3 us of idle after CTRL falls.

The figures are compared below, in nC and uA.

| Figure | Model | Transistors | Difference |
|---|---|---|---|
| Generator charge | 297.0 nC | 296.7 nC | +0.1 % |
| Delivered charge | 294.7 nC | 294.3 nC | +0.1 % |
| Battery charge, CTRL rising to 3 us after it falls | 15.1 nC | 18.6 nC | -18.9 % |
| Battery current on the plateau | 144 uA | 168 uA | -14.5 % |

The transistor run also gives 2.43 nC diverted from the generator (its
charge less the delivered charge) and a turn-off of 0.36 us.

The model's battery charge leaves out the shifters, the window and the tie's
bias, which none of its block decks holds, and so reads low.

## 8. Application: biphasic H-bridge

Two macros make a biphasic stage with one stimulation electrode (E) and a
return electrode held at a fixed level VR inside the 0.1 to 9 V range, for
example 4.5 V. Switch A connects a current source to E, switch B a current
sink. The cathodic phase closes B, so the sink draws the phase current from
VR through the tissue; the anodic phase closes A, so the source returns it.
With a 1 kohm electrode and 3 mA, E swings between 1.5 V and 7.5 V, and the
open switch of the other arm blocks the difference in either direction.

```
      current source o---[ wurgate A ]---+
                                         |
                                         +---o E  ~~ tissue ~~  o VR
                                         |
      current sink   o---[ wurgate B ]---+
```

The timing rules follow from the rows of section 4. Each switch's CTRL must
rise at least 2 us (the wake-up limit) before its phase current starts, and
fall at the end of the phase. The generator may return to its baseline before,
with or after CTRL's fall, over 100 ns to 2 us, starting anywhere from 1 us
before to 0.4 us after it, or over 3 us starting with it. Over that range the
switch carries under 10 uA within 0.86 us of CTRL at every corner and both
supplies: `make release` steps a return from 9 V to 0.1 V over 0.1, 0.2,
0.3, 0.5, 0.7, 1 and 2 us against its start, and the sign-off adds a 3 us
return, a 1 us return from 5 V and a return to 4.5 V (section 4.2.3). Other
starting levels, lengths over 2 us that do not start with CTRL's fall, and
starts outside that window were not run. The
two CTRL inputs must never be high together, and the second phase's CTRL may
rise only 1 us (the turn-off limit) after the first phase's falls, so the
interphase gap is at least 1 us. The generator's compliance must allow for the
switch's drop, at most 0.03 V at 3 mA. The open switch of the other arm sees
E's swing, which must stay within the open switch's edge limit of 9 V in 100
ns (section 3); a 3 mA phase with 1 us edges moves E at 3 V/us. While a switch
is closed, 17 to 41 uA of the phase current leaves through its gate circuit
(section 4.1), so a current-mode phase of 3 mA delivers 0.6 to 1.4 % less
charge than the generator's setting, 0.8 % at tt and 3.0 V (section 7). The
charge that each close and open adds with real terminations has not yet been
measured in transistors, and the model's charge figures of section 4.1 leave
out the compensation capacitor and the tie, so charge balance must be held by
the generator.

## 9. Drawn core

The clamp loop, the driver and the level shifter are drawn by one Magic Tcl
script each under `layout/`, from the kit's generated devices, and
`make layout` writes their views under `build/layout`. The stack and its
1:10 copy are interdigitated, every mirror is common-centroid or
interdigitated with dummies, and every device at VNEG sits in an isolated
p-well over deep n-well at VCC, the driver's cascode in a p-well of its own.
The driver's slew and hold pull-downs, whose drains at NC a fast falling edge
at VCC 2.0 V forward-biases, share another, apart from the hold feed's clamp,
and its VCC ring carries metal 1 with contacts at pitch to collect what they
inject.
All three pass the kit's DRC with no error and match their schematics in LVS
(`signoff run signoff/wurgate_core.toml`). Their sizes are given below.

| Block | Area | Size | Extracted wiring |
|---|---|---|---|
| `wurgate_clamp` | 25,025 um2 | 135.2 x 185.1 um | 2.40 pF, 1.29 pF of it S to GZ beside the 29 pF MIM |
| `wurgate_driver` | 3,752 um2 | 133.0 x 28.2 um | 0.43 pF |
| `wurgate_shifter` | 2,341 um2 | 67.8 x 34.5 um | 0.12 pF |

Each drawn block is also simulated alone from its extracted netlist, with the
results below (`signoff run signoff/wurgate_core.toml`).

| Row | Limit | Worst | Where | Source | Command |
|---|---|---|---|---|---|
| VGS that the drawn clamp holds, start-up and settled, full pull-down current | 5.0 V | 4.43 V | ss_cold, 4.2 V | extracted block | `signoff sim signoff/wurgate_core.toml core_clamp --corner ss_cold` |
| VDS of the drawn driver, G driven from 9 V to VNEG and back | 10.5 V | 9.19 V | ss_cold, 4.2 V | extracted block | `signoff sim signoff/wurgate_core.toml core_driver --corner ss_cold` |
| VDS of the drawn level shifter, switching both ways | 10.5 V | 8.12 V | ff_hot, 4.2 V | extracted block | `signoff sim signoff/wurgate_core.toml core_shifter --corner ff_hot` |

The pictures are drawn by `make plots` (`wurgate/layout_png.py`).

![Figure 8. Clamp layout](layout_wurgate_clamp.png)

![Figure 9. Driver layout](layout_wurgate_driver.png)

![Figure 10. Shifter layout](layout_wurgate_shifter.png)

## 10. Unmet rows

One binding row and two project rows are not met, and the two stretch rows are missed. They are
listed below with their best figure, from `signoff run signoff/wurgate.toml`,
and stand in `signoff/pending`, which CI prints.

| Row | Limit | Best figure | Where | Reason |
|---|---|---|---|---|
| Open-switch leakage (binding) | 2 uA | 2.66 uA | ff_hot | Out of reach with this device. Nearly all of it is GIDL of the blocking device, 0.56 nA per um of width at L 0.6 um and 8.6 V from drain to gate in the kit's model, and a pair inside the 10 ohm on-resistance row with its 0.7 ohm of wiring leaks at least 2.16 uA. Four attempts are recorded in the design failures, section 10, and in `doc/attempts/leak_*.md`. |
| n+ forward bias to its p-well (project) | 0.3 V | 0.85 V | ss_cold, 2.0 V | A 9 V to 0.1 V generator step in 100 ns with the switch closed carries G below VNEG, and the pull-down's drain junction conducts that charge back. The pump is left out of this row, which at 4.2 V reads 0.26 V at most. Four attempts, the analysis and the junction's charge per fall (14.3 pC at ss_cold, 2.0 V) are recorded in the design failures, section 11, and in `doc/attempts/pwell_forward_*.md`. |
| n+ forward bias in the pump (project) | 0.3 V | 0.35 V | ss_hot, 2.0 V | At the end of the first transfer from rest the clip device has held `neg_gate` one threshold above GND while VNEG is still near GND, so `neg_gate` falls below VNEG. A burst whose last transfer is cut when the pump stops also leaves the flying capacitor floating, which the `pump` bench does not reach at any corner but which kicked both plates 0.36 to 0.47 V down in earlier forms of the pump. Three attempts and the analysis are recorded in the design failures, sections 26 to 28, and in `doc/attempts/pump_forward_*.md`. |
| On-resistance, tt, 2.0 V (stretch) | 5 ohm | 7.08 ohm | tt | The switch width is set by the leakage; 5 ohm would need about twice the width and twice the leakage. |
| Wake-up (stretch) | 0.5 us | 0.90 us | ss_hot, 2.0 V | The pump must first take VNEG to about -1.5 V before the pull-down conducts, and the slew of 70 pF at 0.23 mA follows. |

The three out-of-reach rows carry `out_of_reach` entries that name their records,
one file an attempt plus the analysis: `doc/attempts/leak_*.md` in the locked
limits, and `doc/attempts/pwell_forward_*.md` and `doc/attempts/pump_forward_*.md`
in the project's configuration.
Each row is still printed as unmet with its figure, and the verdict is
`SIGNOFF OPEN`.
