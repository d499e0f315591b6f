* ----------------------------------------------------------------------------
* stress.sp  every state and transition of the macro
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

Vcc     vcc     0   {vdd}
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* sequence
*   0.0  open, 9 V IN to OUT                 0.4  open, 9 V OUT to IN
*   1.0  tissue swing while open             2.3  close at 0.1 V after idle, VNEG from 0
*   4.8  open at 0.1 V                       6.2  IN to 9 V, close at 6.8
*   8.3  IN 9 to 0.1 V in 100 ns, closed     8.7  IN 0.1 to 9 V in 100 ns, closed
*   9.0  closed sweep 2.0 1.5 1.0 0.5 V      9.8  back to 9 V, open at 10.2
*   11.7 close at 9 V, EN dropped at 12.7, CTRL low at 13.3
* The IN step at 6.2 us, 9 V in 100 ns with S low, is the open switch's edge at
* the greatest rate that the datasheet allows.
* The first close lasts 2.5 us and the second 1.5 us before the step to 0.1 V,
* because the pull-up gate and the clamp are still settling before then and
* a shorter close moves the well figures.
Vctrl   ctrl_s  0   pwl(0 0  2.3u 0  2.305u {vdd}  4.8u {vdd}  4.805u 0  6.8u 0  6.805u {vdd}  10.2u {vdd}  10.205u 0
+                        11.7u 0  11.705u {vdd}  13.3u {vdd}  13.305u 0)
Rctrl   ctrl_s  ctrl 1k
Ven     en_s    0   pwl(0 {vdd}  12.7u {vdd}  12.705u 0  13.8u 0  13.805u {vdd})
Ren     en_s    en  1k
Vgen    gen     0   pwl(0 9  0.4u 9  0.5u 0  1.9u 0  2.0u 0.1  6.2u 0.1  6.3u 9  8.3u 9  8.4u 0.1  8.7u 0.1  8.8u 9
+                        9.0u 9  9.1u 2.0  9.2u 2.0  9.3u 1.5  9.4u 1.5  9.5u 1.0  9.6u 1.0  9.7u 0.5
+                        9.8u 0.5  9.9u 9  14.2u 9)
Rgen    gen     in  10
Vtis    tis     0   pwl(0 0  0.4u 0  0.5u 9  1.0u 9  1.25u 0  1.5u 9  1.75u 0  1.9u 0)
Rload   out     tis 1k

XDUT    in out ctrl en clk vcc 0 wurgate

* Gear integration: trapezoidal steps ring on the pump's switching nodes and
* print false gate and junction spikes unless the step stays under 0.4 ns.
.option method=gear klu
.control
set num_threads=1
tran 5n 14.2u
write stress.raw
.endc
.end
