* ----------------------------------------------------------------------------
* holdup.sp  clock lost while closed, on-resistance hold-up
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins through their source impedance
* The clock stops after 60 periods, at 5.95 us, and stays low.
Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n 60)
Rclk    clk_s   clk 1k
Vctrl   ctrl_s  0   pwl(0 0  0.5u 0  0.505u {vdd})
Rctrl   ctrl_s  ctrl 1k

* generator 10 ohm, electrode 1 kohm
Vgen    gen     0   0.1
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
save v(in) v(out) v(ctrl) v(ctrl_s) v(clk) v(vcc) v(xdut.vneg)

* hold-up, CTRL high throughout
* The step is 10 ns, because the clock-stopped stretch is slow at 1 ns and the
* clock edges are breakpoints anyway. A 1 ns run at ss_hot, 2.0 V gave the same
* figures within 0.1 %. 60 us is twice the longest hold-up (ss_cold, 4.2 V),
* and a run that stays under 10 ohm fails at t_hold, so it gives no figure.
tran 10n 60u
let ron_now = 1000*(v(in) - v(out))/(v(out) + 1e-9)
let clk_mid = v(clk) - 0.5*v(vcc)
meas tran t_last when clk_mid=0 fall=LAST
meas tran ron_clocked avg ron_now from=5.4u to=5.9u
meas tran vneg_clocked avg v(xdut.vneg) from=5.4u to=5.9u
meas tran t_hold when ron_now=10 rise=1 from=5.96u
meas tran vneg_hold find v(xdut.vneg) when ron_now=10 rise=1 from=5.96u
meas tran vneg_top max v(xdut.vneg) from=5.96u to=60u
let level = v(ctrl_s)[length(v(ctrl_s)) - 1]

* turn-off 1 us after the hold-up ends
* This run is at a 1 ns step. At 10 ns a ring on the tie's pulse gate set its
* kick latch early at ff 85 C and 4.2 V, and the switch stayed closed in the
* run, where 1, 2 and 5 ns steps all turn off in 0.29 us.
let fall_start = t_hold + 1u
let fall_end = fall_start + 5n
let stop = fall_start + 2u
set fall_at = $&fall_start
alter @vctrl[pwl] = [ 0 0 0.5u 0 0.505u $&level $&fall_start $&level $&fall_end 0 ]
tran 1n $&stop
meas tran t_off when v(ctrl)=1.0 fall=1 from=$fall_at
meas tran t_10u when v(out)=0.01 fall=1 from=$fall_at

let holdup_us = (tran1.t_hold - tran1.t_last)*1e6
let ron_clocked_ohm = tran1.ron_clocked
let vneg_clocked_v = tran1.vneg_clocked
let vneg_holdup_v = tran1.vneg_hold
let vneg_top_v = tran1.vneg_top
let off_us = (t_10u - t_off)*1e6
echo "holdup_us = $&holdup_us"
echo "ron_clocked_ohm = $&ron_clocked_ohm"
echo "vneg_clocked_v = $&vneg_clocked_v"
echo "vneg_holdup_v = $&vneg_holdup_v"
echo "vneg_top_v = $&vneg_top_v"
echo "off_us = $&off_us"
.endc
.end
