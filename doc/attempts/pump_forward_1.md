# Pump n+ forward bias, attempt 1: pump at rest in the transfer phase

The second stage of the pump's clock gate made a plain inverter of `clk_b`
(ON taken out of XN4 and XP4), so that with ON low the transfer phase is
held. XBOTN, XNEGC and XTOPL then stay on between bursts, and `neg_gate`
keeps `neg_hold` and `neg_assist` tied to VNEG while VNEG moves.

| Figure, VCC 4.2 V | Before | Attempt 1 | Limit |
|---|---|---|---|
| Largest forward bias, ss_cold | 0.833 V (XNEGC) | 0.937 V (XNEGA) | 0.3 V |
| Largest forward bias, tt | 0.755 V (XNEGC) | 0.869 V (XNEGA) | 0.3 V |
| XNEGC at a 200 ns pulse after four 100 ns pulses, ss_cold | 0.833 V | 0.210 V | 0.3 V |
| XNEGB after the short pulses, ss_cold | 0.599 V | 0.361 V | 0.3 V |
| Largest VGS in the pump, ss_cold | 4.78 V (XBOTN) | 4.95 V (XGNDB) | 5.0 V |

Command: a copy of the run folder of `signoff sim signoff/wurgate.toml pump
--corner ss_cold,tt --at vdd=4.2` from an early form of the bench, with the
pump's cells changed and CTRL closing from rest at 0.2 us for 2 us, after
gaps of 1 and 0.3 us for 0.6 us, then pulsing for 100 ns and 200 ns, each at
four points of the clock period (0, 25, 50 and 75 ns), starting 0.625 us
apart, and a last close followed 0.1 us after its open by an IN step to 9 V
in 10 ns. The copy was run with `ngspice -b run.sp` and read with
`python3 -m wurgate.stress --dir . --raw pump.raw --orient bias --under
xdut.xpu --figures pwell_forward_max,vgs_max`, the figures at one event from
the same device list over that event's interval.

The short-pulse cases were cured, but the held transfer is not a state that
DC can hold. `neg_gate` stays high only on the charge of its coupling
capacitor, so after a long idle, and at the bench's DC start, it sits at VNEG
with its drive high. The first close then pulls it 0.85 VCC below VNEG, which
forward biases the drains at `neg_gate` by 0.94 V and puts 4.95 V on XGNDB.
Nothing was kept.
