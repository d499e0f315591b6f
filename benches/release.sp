* ----------------------------------------------------------------------------
* release.sp  turn-off with the generator returning to its baseline
* ----------------------------------------------------------------------------
.include spice/wurgate.sp
.param vin=9
.param vlow=0.1
.param edge=0
.param fall=100n
.param tstop=3.3u

* A 0.5 ns step moves the turn-off by under 1 ns at ss_cold, 2.0 V, against
* this 2 ns step, and costs a quarter more time.
.param tstep=2n

Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 2n 2n 48n 100n)
Rclk    clk_s   clk 1k

* closed at 0.2 us, CTRL falling at 1.6 us
Vctrl   ctrl_s  0   pwl(0 0  0.2u 0  0.202u {vdd}  1.6u {vdd}  1.602u 0)
Rctrl   ctrl_s  ctrl 1k

* generator from VIN to VLOW in {fall}, starting {edge} after CTRL falls
Vgen    gen     0   pwl(0 {vin}  {1.6u + edge} {vin}  {1.6u + edge + fall} {vlow}  {tstop} {vlow})
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

* VNEG charged, as after an earlier pulse
.ic v(xdut.vneg)={-vdd}

.tran {tstep} {tstop}
.option method=gear klu
.control
set num_threads=1
save v(out) v(ctrl) v(xdut.s) v(xdut.g)
run

* turn-off to the last time the electrode current is above 10 uA either way
* Read from the samples rather than a crossing, so a switch still conducting
* at the end of the run gives the whole interval after CTRL and fails the row.
* An edge on the open switch also reads here, through its capacitance.
meas tran t_fall when v(ctrl)=1.0 fall=1
let above = time * (abs(v(out)) gt 0.01) * (time gt t_fall)
let t_last = vecmax(above)
let off_us = (t_last - t_fall)*1e6
let vsg = v(xdut.s) - v(xdut.g)
let vsg_end = vsg[length(vsg) - 1]
echo "off_us = $&off_us"
echo "vsg_end = $&vsg_end"
.endc
.end
