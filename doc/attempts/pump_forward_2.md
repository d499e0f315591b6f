# Pump n+ forward bias, attempt 2: RUN, ON with a delayed fall

The pump's clock gate and `neg_hold` drive take RUN in place of ON. RUN
follows ON up within a few nanoseconds and falls 0.2 to 0.35 us after it, from
a 300 kohm high-resistance poly resistor discharging 1 pF of MIM. The pump
then keeps pumping while the driver releases the switch gate's charge into
VNEG after an open, and the rest state is still the DC state of the first
release, with both phases low.

With two inverters after the ramp, RUN fell over several nanoseconds and cut
the last phase short with its top and bottom windows closing together. Top
went 0.47 V below GND at ss_cold and 0.42 V at tt (XTOPL) at the end of the
delay, and the clock gate's stack node 0.60 V below GND (XN1 and XN2). Four
inverters, 60 fF on the two clock gate stack nodes and 120 fF in place of
60 fF on the two top window stack nodes removed both. With those, the pump
bench gives the figures below.

| Corner, VCC 4.2 V | Before | Attempt 2 | Where |
|---|---|---|---|
| ss_cold | 0.563 V | 0.309 V | XBOTN, first transfer from rest |
| tt | 0.513 V | 0.333 V | XBOTN, first transfer from rest |
| ss_hot | 0.438 V | 0.362 V | XTOPL, last transfer of the 200 ns pulse |
| ff_hot | 0.452 V | 0.368 V | XTOPL, last transfer of the 100 ns pulse |

Command: `signoff sim signoff/wurgate.toml pump --corner ss_cold,tt --at
vdd=4.2 --samples 0` and the same with `--corner ss_hot,ff_hot`. The figures
before are those of the same bench on the pump of the previous release, whose
worst device was XNEGB after the short pulses. The two-inverter figures come
from the scratch deck and command of attempt 1.

The VNEG-side gates no longer fall behind VNEG (XNEGA, XNEGB and XNEGC stay
under 0.23 V). Two cases are left. At the first transfer from rest the bottom
plate falls 0.31 to 0.33 V below VNEG while XTOPL pulls the top plate down,
and at the end of a burst the last transfer leaves the flying capacitor
floating, and both of its plates are kicked down by up to 0.37 V.
