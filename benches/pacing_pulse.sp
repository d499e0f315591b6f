* ----------------------------------------------------------------------------
* pacing_pulse.sp  one 3 mA, 100 us pacing phase into 1 kohm
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins through their source impedance
Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k
Vctrl   ctrl_s  0   pwl(0 0  1u 0  1.005u {vdd}  104u {vdd}  104.005u 0)
Rctrl   ctrl_s  ctrl 1k

* generator, 3 mA with 1 us edges and 1 Mohm output resistance
* The phase runs from 3 us to 103 us, edges included. Vgen only reads the
* current that leaves the generator for IN.
Igen    0       gen pwl(0 0  3u 0  4u 3m  102u 3m  103u 0)
Rgen    gen     0   1Meg
Vgen    gen     in  0

* electrode
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
save v(in) v(out) v(ctrl) i(Vcc) i(Vgen)
tran 1n 107u
write pacing_pulse.raw v(in) v(out)

* CTRL edges
meas tran t_on when v(ctrl)=1.0 rise=1
meas tran t_off when v(ctrl)=1.0 fall=1

* charge over the whole run
let iout = v(out)/1k
let battery = -i(Vcc)
meas tran delivered integ iout from=0 to=107u
meas tran generator integ i(Vgen) from=0 to=107u
meas tran battery_q integ battery from=$&t_on to=107u
meas tran battery_plateau avg battery from=52u to=102u

* OUT settled to 1% of the plateau's final level, from CTRL rising
* Taken as the last entry into the band, so an early touch on the generator's
* edge followed by a sag cannot read as settled. With the generator 2 us
* behind CTRL this times the generator's edge, not the switch.
meas tran out_final avg v(out) from=97u to=102u
let settle_gap = v(out) - 0.99*out_final
meas tran t_settled when settle_gap=0 rise=last from=$&t_on to=102u

* turn-off, OUT current under 10 uA to the end of the run
* OUT is already near 0 V when CTRL falls, because the generator stops 1 us
* earlier. Only the turn-off kick can move it, so the time runs to the last
* fall of |I(OUT)| through 10 uA, and is zero if the kick stays under it.
let iout_abs = abs(iout)
meas tran off_peak max iout_abs from=$&t_off to=107u
meas tran off_end find iout_abs at=107u
let t_quiet = t_off
if off_peak > 1e-5
  meas tran t_quiet when iout_abs=1e-5 fall=last from=$&t_off to=107u
end

* figures
let delivered_nc = delivered*1e9
let generator_nc = generator*1e9
let diverted_nc = generator_nc - delivered_nc
let battery_nc = battery_q*1e9
let battery_plateau_ua = battery_plateau*1e6
let settle_us = (t_settled - t_on)*1e6
let off_us = (t_quiet - t_off)*1e6
let off_peak_ua = off_peak*1e6
echo "delivered_nc = $&delivered_nc"
echo "generator_nc = $&generator_nc"
echo "diverted_nc = $&diverted_nc"
echo "battery_nc = $&battery_nc"
echo "battery_plateau_ua = $&battery_plateau_ua"
echo "settle_us = $&settle_us"
echo "off_peak_ua = $&off_peak_ua"

* A kick still over 10 uA at the end of the run leaves no turn-off time. off_us
* is then not printed, and make pacing-check fails on the missing figure.
if off_end < 1e-5
  echo "off_us = $&off_us"
else
  echo "turn-off: OUT current still over 10 uA at 107 us"
end
.endc
.end
