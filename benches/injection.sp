* ----------------------------------------------------------------------------
* injection.sp  close at 0.1 V, fresh and after a 9 V pulse
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins
Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* close A at 0.1 V from rest, a 9 V pulse, then close B at 0.1 V 1.5 us
* after it opened, both 2.5 us long
Vctrl   ctrl_s  0   pwl(0 0  0.5u 0  0.505u {vdd}  3.0u {vdd}  3.005u 0
+                        3.5u 0  3.505u {vdd}  6.0u {vdd}  6.005u 0
+                        7.5u 0  7.505u {vdd}  10.0u {vdd}  10.005u 0)
Rctrl   ctrl_s  ctrl 1k
Vgen    gen     0   pwl(0 0.1  3.3u 0.1  3.4u 9.0  6.5u 9.0  6.6u 0.1  10.5u 0.1)
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
save v(out) v(xdut.s)
tran 2n 10.5u
let i_out = v(out)/1k
meas tran q_a integ i_out from=0.5u to=3.0u
meas tran q_b integ i_out from=7.5u to=10.0u
meas tran s_before find v(xdut.s) at=7.5u
meas tran out_final find v(out) at=9.9u
let excess = (v(out) - out_final)/1k
let above = (excess + abs(excess))/2
meas tran q_above integ above from=7.5u to=10.0u
let extra_pc = (q_b - q_a)*1e12
let above_pc = q_above*1e12
echo "injection_extra_pc = $&extra_pc"
echo "injection_above_pc = $&above_pc"
echo "injection_s_before = $&s_before"
.endc
.end
