# Pump n+ forward bias: where the pump's junctions conduct

## 1. The pump's VNEG side

The VNEG side of the pump has four n+ nodes besides VNEG itself: the bottom
plate (drains of XBOTN and XASTG), `neg_gate`, `neg_hold` and `neg_assist`.
The last three are gates driven from GND-referred logic through MIM
capacitors, and each is pulled to VNEG by a clamp only in some phases.
`neg_gate` is held by XNEGA while `neg_hold` is high, `neg_hold` by XNEGB and
`neg_assist` by XNEGC while `neg_gate` is high. Between those phases, and
through every idle, these nodes keep the level they were last clamped to.
Because their drive is capacitive, the DC state is the one in which every one
of them rests at VNEG with its drive low, and any rest state of the pump must
be that one (attempt 1).

Their n+ regions are forward biased whenever VNEG rises while they float.
VNEG rises with the charge that the driver takes from the switch gate at a
close and releases for about 0.1 us after an open. At ss_cold and 4.2 V it
rose 0.19 V after a 100 ns pulse with the pump stopped and 0.16 V within the
first charge phase of a 200 ns pulse, and a train of short pulses walked it up
from -3.98 to -3.43 V. In the pump of the previous release `neg_assist` then
reached 0.83 V and `neg_hold` 0.60 V below VNEG (attempt 1, scratch deck).
RUN keeps the pump running through the release, so that VNEG is pumped back
while the clamps still act, and these three nodes stay within 0.23 V of VNEG.

## 2. First transfer from rest

At the first transfer VNEG is at GND, so XLIMIT clips `neg_gate` one
threshold above GND, and the bottom plate falls by VCC as XTOPL pulls the top
plate to GND. Two cases follow.

- When XTOPL turns on together with XBOTN and XASTN, the plate's current
  passes their junctions before their channels. A longer late copy in the
  transfer phase (attempt 3) orders them and brings XBOTN from 0.31 to 0.33 V
  down to 0.24 to 0.26 V at 4.2 V. Widening XASTN did not help, because it is
  not yet on when the plate falls.
- At the end of that transfer `neg_gate` falls by about 0.85 VCC from the clip
  level, while VNEG has fallen only as far as one transfer took it. At VCC
  2.0 V and ss_hot VNEG reaches about -0.47 V and `neg_gate` would land near
  -0.9 V, so the drains at `neg_gate` conduct (0.35 V, XNEGA and XLIMIT).
  These levels come from a copy of the `pump` run folder at ss_hot and 2.0 V
  run to 0.4 us with `ngspice -b run.sp`. XNEGA cannot catch `neg_gate`,
  because `neg_hold` only rises once `neg_gate_drive` has fallen.

A higher clip would raise the gate-source voltage of XBOTN, which already
reaches 4.78 V during start-up at ss_cold and 4.2 V. What is left is to
let XNEGA catch `neg_gate` as it falls, with a slower fall of `neg_gate_drive`
and a transfer busy flag that waits until it is below a threshold. That
changes the non-overlap of every cycle, and was not tried.

## 3. Last transfer of a burst

When RUN falls during a transfer, the transfer is cut and no charge phase
follows. The channel charge of XTOPL and XBOTN, which turn off together, then
goes into the flying capacitor, whose plates have only their parasitic
capacitance to ground and the park resistors, so both plates move down. The
top plate went 0.36 to 0.47 V below GND and the bottom plate as far below
VNEG (attempt 2, and attempt 3 with XP47 at W 2). Whether a bench meets this
depends on where in the clock period RUN falls, which moves with the RC
corner, so `pump` shows it at some corners and not at others.

Ending every burst on a charge phase would avoid it, because the charge
phase's kicks move the plates up, where the n+ regions are reverse biased.
That needs RUN to fall only while CLK is high, for example RUN sampled through
a pass device gated by CLK, with no node that toggles while idle. It was not
tried.

## 4. Standing

The row is left with the figures of attempt 3, met at seven of the eight
points of `pump` and missed at ss_hot and VCC 2.0 V by 0.047 V, with the case
of section 3 known and untested by the bench. The changes of sections 2 and 3
touch the sequencing of every pump cycle, on which the gate figures of
`stress` and `clamp` hold 0.2 V of margin, and they are left for the next
release.
