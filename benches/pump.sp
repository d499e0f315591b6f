* ----------------------------------------------------------------------------
* pump.sp  pump junctions at closes and short CTRL pulses
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* CTRL sequence
*   0.1   close from rest, VNEG from 0        1.6   open
*   2.625 close 1 us after it                 3.1   open
*   3.425 close 0.3 us after it               3.9   open
*   4.275 100 ns pulse                        4.85  200 ns pulse
* The later edges fall at other points of the clock period, because the
* junction figures depend on the phase at which the pump starts and stops.
Vctrl   ctrl_s  0   pwl(0 0  0.1u 0  0.105u {vdd}  1.6u {vdd}  1.605u 0
+                        2.625u 0  2.63u {vdd}  3.1u {vdd}  3.105u 0
+                        3.425u 0  3.43u {vdd}  3.9u {vdd}  3.905u 0
+                        4.275u 0  4.28u {vdd}  4.375u {vdd}  4.38u 0
+                        4.85u 0  4.855u {vdd}  5.05u {vdd}  5.055u 0)
Rctrl   ctrl_s  ctrl 1k

Vgen    gen     0   0.1
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

* Gear integration: trapezoidal steps ring on the pump's switching nodes and
* print false gate and junction spikes unless the step stays under 0.4 ns.
.option method=gear klu
.control
set num_threads=1
tran 5n 5.6u
write pump.raw
.endc
.end
