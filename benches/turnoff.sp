* ----------------------------------------------------------------------------
* turnoff.sp  turn-off after a close, VNEG already charged
* ----------------------------------------------------------------------------
.include spice/wurgate.sp
.param vin=9

Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* closed for 1.4 us, CTRL falling at 1.6 us
* Closed for 3 us, VSG ends up to 0.14 V lower and the turn-off moves by
* under 1 ns, while the pump's clock edges make most of the run time.
Vctrl   ctrl_s  0   pwl(0 0  0.2u 0  0.205u {vdd}  1.6u {vdd}  1.605u 0)
Rctrl   ctrl_s  ctrl 1k

* generator at VIN through 10 ohm, electrode 1 kohm
Vgen    gen     0   {vin}
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

* VNEG charged, as after an earlier pulse
.ic v(xdut.vneg)={-vdd}

.option method=gear klu
.control
set num_threads=1
save v(out) v(ctrl) v(xdut.s) v(xdut.g) v(xdut.xtie.p) v(xdut.xtie.q) v(xdut.xtie.k)
tran 5n 3.3u
write turnoff.raw

* turn-off to the last time the current is above 10 uA, and the VSG left
* 0.5 us after CTRL falls
* The run goes on past the end of the tie's pull-up pulse, 1.3 us after CTRL
* at ss_cold, because K's rise at that end steps S and couples into OUT.
let vsg = v(xdut.s) - v(xdut.g)
meas tran t_fall when v(ctrl)=1.0 fall=1
meas tran t_10u when v(out)=0.01 cross=last from=1.6u
let t_half = t_fall + 0.5u
meas tran vsg_late find vsg at=$&t_half
meas tran vsg_on find vsg at=1.5u
let off_us = (t_10u - t_fall)*1e6
echo "off_us = $&off_us"
echo "vsg_0u5 = $&vsg_late"
echo "vsg_closed = $&vsg_on"
.endc
.end
