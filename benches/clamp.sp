* ----------------------------------------------------------------------------
* clamp.sp  clamp loop start-up after power-up, then low VIN
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* VCC ramps with CTRL low and the generator already at 9 V
Vcc     vcc     0   pwl(0 0 1u {vdd})
Ven     en_s    0   pwl(0 0 1u {vdd})
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 1u 5n 5n 45n 100n)
Rclk    clk_s   clk 1k
Vctrl   ctrl_s  0   pwl(0 0 1.5u 0 1.505u {vdd})
Rctrl   ctrl_s  ctrl 1k

* closed at 9 V, then down to 2.0, 1.5, 1.0 and 0.5 V
* near 1 V the copy path is out of headroom and the stack alone holds VSG
* Each step takes 0.1 us and each level is held 0.1 us. At 4.2 V VSG settles
* within it; at 2.0 V, where VNEG limits G, VSG is still falling at the end.
* The clamp voltage is read 1.7 us after CTRL, 0.4 us after the slowest
* settling. VSG still falls by about 40 mV in the next 0.6 us.
Vgen    gen     0   pwl(0 9  3.3u 9  3.4u 2.0  3.6u 2.0  3.7u 1.5  3.8u 1.5  3.9u 1.0  4.0u 1.0  4.1u 0.5  4.2u 0.5)
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

* Gear integration: trapezoidal steps ring on the pump's switching nodes and
* print false gate and junction spikes unless the step stays under 0.4 ns.
.option method=gear klu
.control
set num_threads=1
tran 5n 4.2u
write clamp.raw

let vsg = v(xdut.s) - v(xdut.g)
meas tran t_on when v(ctrl)=1.0 rise=1
meas tran vclamp find vsg at=3.2u
let band = abs(vsg - vclamp)/vclamp - 0.05
meas tran t_settle when band=0 cross=last from=1.5u to=3.3u
let settle_us = (t_settle - t_on)*1e6
echo "settle_us = $&settle_us"
echo "vclamp = $&vclamp"
meas tran vsg_2v0 find vsg at=3.59u
meas tran vsg_1v5 find vsg at=3.79u
meas tran vsg_1v0 find vsg at=3.99u
meas tran vsg_0v5 find vsg at=4.19u
meas tran vsg_peak max vsg from=1.5u to=4.2u
.endc
.end
