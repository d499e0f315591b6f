* ----------------------------------------------------------------------------
* pulse.sp  whole macro, stimulation pulses into 1 kohm
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins through their source impedance
Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* CTRL: pulses A (0.1 V), B (1.0 V), C (9 V), D (0.1 V with a 9 V excursion)
Vctrl   ctrl_s  0   pwl(0 0  0.5u 0  0.505u {vdd}  3.7u {vdd}  3.705u 0
+                        5.5u 0  5.505u {vdd}  8.7u {vdd}  8.705u 0
+                        10.5u 0  10.505u {vdd}  13.7u {vdd}  13.705u 0
+                        15.5u 0  15.505u {vdd}  19.5u {vdd}  19.505u 0)
Rctrl   ctrl_s  ctrl 1k

* generator, 10 ohm source
* segment D steps from 0.1 V to 9 V and back in 100 ns with the switch closed
Vgen    gen     0   pwl(0 0  0.3u 0  0.4u 0.1  5.0u 0.1  5.1u 0
+                        5.2u 0  5.3u 1.0  10.0u 1.0  10.1u 0
+                        10.2u 0  10.3u 9.0  15.0u 9.0  15.1u 0
+                        15.2u 0  15.3u 0.1  17.5u 0.1  17.6u 9.0  18.5u 9.0  18.6u 0.1  20.5u 0.1)
Rgen    gen     in  10

* electrode
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

* The VCC current needs the 1 ns limit: a 2 ns limit read it 20 to 30 % high
* at 4.2 V against a 0.25 ns, trtol 1 reference. At the 1 ns limit trtol 15
* reads it 2 to 5 % high, where the default trtol read it up to 31 % high, and
* moves every other figure by under 1 %.
.option klu trtol=15
.control
set num_threads=1
save v(in) v(out) v(ctrl) i(Vcc) i(Vgen)
tran 1n 20.5u
write pulse.raw v(in) v(out) v(ctrl) i(Vcc)

* switch error, (VIN - VOUT)/VIN
let err = 100*(v(in) - v(out))/(v(in) + 1e-3)
meas tran err_a avg err from=2.7u to=3.6u
meas tran err_b avg err from=7.7u to=8.6u
meas tran err_c avg err from=12.7u to=13.6u
* Segment D is read against VIN + 0.5 V: a few millivolts of lag while S
* charges at the first nanosecond of the ramp would otherwise read as percent,
* and a switch that opens anywhere in the segment still reads over 15 %.
let err_edge = 100*(v(in) - v(out))/(v(in) + 0.5)
meas tran err_d max err_edge from=17.5u to=19.4u

* wake at 0.1 V, to twice the final on-resistance
meas tran t_on_a when v(ctrl)=1.0 rise=1
let ron_now = 1000*(v(in) - v(out))/(v(out) + 1e-9)
meas tran ron_a find ron_now at=3.6u
let wake_gap = 1000*(v(in) - v(out)) - 2*ron_a*v(out)
meas tran t_wake when wake_gap=0 fall=1 from=0.5u to=3.7u

* turn-off to 10 uA
meas tran t_off_a when v(ctrl)=1.0 fall=1
meas tran t_off_b when v(ctrl)=1.0 fall=2
meas tran t_off_c when v(ctrl)=1.0 fall=3
meas tran t_off_d when v(ctrl)=1.0 fall=4
meas tran t_10u_a when v(out)=0.01 fall=1 from=3.7u to=5.0u
meas tran t_10u_b when v(out)=0.01 fall=1 from=8.7u to=10.0u
meas tran t_10u_c when v(out)=0.01 fall=1 from=13.7u to=15.0u
meas tran t_10u_d when v(out)=0.01 fall=1 from=19.5u to=20.5u

* VCC current over the closed plateaus
meas tran icc_a avg i(Vcc) from=2.7u to=3.6u
meas tran icc_b avg i(Vcc) from=7.7u to=8.6u
meas tran icc_c avg i(Vcc) from=12.7u to=13.6u

* stimulus current that leaves the IN to OUT path while closed
* The generator's own branch current is exact, where a drop across Rgen
* would be read to the relative tolerance of VIN.
let divert = -i(Vgen) - v(out)/1k
meas tran divert_a avg divert from=2.7u to=3.6u
meas tran divert_b avg divert from=7.7u to=8.6u
meas tran divert_c avg divert from=12.7u to=13.6u
meas tran divert_slew integ divert from=0.5u to=2.7u

* worst of the pulses
let pulse_error = err_a
if err_c > pulse_error
  let pulse_error = err_c
end
let off_time = t_10u_a - t_off_a
if t_10u_b - t_off_b > off_time
  let off_time = t_10u_b - t_off_b
end
if t_10u_c - t_off_c > off_time
  let off_time = t_10u_c - t_off_c
end
if t_10u_d - t_off_d > off_time
  let off_time = t_10u_d - t_off_d
end
let active = -icc_a
if -icc_b > active
  let active = -icc_b
end
if -icc_c > active
  let active = -icc_c
end
let wake = t_wake - t_on_a
let divert_worst = divert_a
if divert_b > divert_worst
  let divert_worst = divert_b
end
if divert_c > divert_worst
  let divert_worst = divert_c
end

echo "pulse_error_pct = $&pulse_error"
echo "pulse_error_1v_pct = $&err_b"
echo "edge_error_pct = $&err_d"
echo "ron_final_ohm = $&ron_a"
let wake_us = wake*1e6
let off_us = off_time*1e6
let active_ma = active*1e3
echo "wake_us = $&wake_us"
echo "off_us = $&off_us"
echo "active_ma = $&active_ma"
let divert_ua = divert_worst*1e6
let divert_01_ua = divert_a*1e6
let divert_1_ua = divert_b*1e6
let divert_9_ua = divert_c*1e6
echo "divert_ua = $&divert_ua"
echo "divert_0v1_ua = $&divert_01_ua"
echo "divert_1v0_ua = $&divert_1_ua"
echo "divert_9v0_ua = $&divert_9_ua"
let divert_slew_nc = divert_slew*1e9
echo "divert_slew_nc = $&divert_slew_nc"
.endc
.end
