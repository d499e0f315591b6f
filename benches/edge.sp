* ----------------------------------------------------------------------------
* edge.sp  fast IN edge on the open switch, S low
* ----------------------------------------------------------------------------
.include spice/wurgate.sp
.param rise=100n
.param delay=1.7u

Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* a 1.4 us pulse at VIN 0.1 V leaves S low, CTRL falling at 1.6 us
Vctrl   ctrl_s  0   pwl(0 0  0.2u 0  0.205u {vdd}  1.6u {vdd}  1.605u 0)
Rctrl   ctrl_s  ctrl 1k

* IN from 0.1 to 9 V, {delay} after CTRL falls, in {rise}
Vgen    gen     0   pwl(0 0.1  {1.6u + delay} 0.1  {1.6u + delay + rise} 9  4.2u 9)
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

* VNEG charged, as after an earlier pulse
.ic v(xdut.vneg)={-vdd}

.option method=gear klu
.control
set num_threads=1
tran 5n 4.2u
write edge.raw

* gate-source of the tie's two pull-ups and of their lock
let pull_up = v(xdut.s) - v(xdut.xtie.p)
let pull_up_dc = v(xdut.s) - v(xdut.xtie.pv)
let lock = v(xdut.s) - v(xdut.xtie.q)
meas tran pull_up_vgs max pull_up
meas tran pull_up_dc_vgs max pull_up_dc
meas tran lock_vgs max lock
.endc
.end
