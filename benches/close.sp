* ----------------------------------------------------------------------------
* close.sp  closes at VIN 0.1 V from rest and after short pulses
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* CTRL sequence
*   0.3  close from rest, VNEG from 0      3.0  0.3 us pulse
*   5.0  close 1.7 us after it             7.2  0.8 us pulse
*   9.7  close 1.7 us after it
Vctrl   ctrl_s  0   pwl(0 0  0.3u 0  0.305u {vdd}  1.8u {vdd}  1.805u 0
+                        3.0u 0  3.005u {vdd}  3.3u {vdd}  3.305u 0
+                        5.0u 0  5.005u {vdd}  6.0u {vdd}  6.005u 0
+                        7.2u 0  7.205u {vdd}  8.0u {vdd}  8.005u 0
+                        9.7u 0  9.705u {vdd}  10.7u {vdd}  10.705u 0)
Rctrl   ctrl_s  ctrl 1k

* generator at 0.1 V, first a 10 ohm voltage source, then an idle current
* generator of 1 Mohm
Vgen    gen     0   0.1
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
set appendwrite

* 5 ns steps with some backward-Euler damping, because the trapezoidal rule
* rings on the pump's switched nodes at that step
option xmu=0.4

* The S dips last tens of nanoseconds, while the truncation error is set by
* the pump's logic edges, so it is left loose: trtol 15 moves nwell_min by
* under 1 mV and halves the time points.
option trtol=15 klu

tran 0.4n 11.7u 0 5n
write close.raw

* idle current generator
alter Rgen = 1e6
tran 0.4n 11.7u 0 5n
write close.raw
.endc
.end
