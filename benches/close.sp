* ----------------------------------------------------------------------------
* close.sp  closes at VIN 0.1 V from rest, after short pulses and at power-up
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins
* Each pin follows VCC, so the power-up segment ramps them all with one
* source. POWERUP steps from 0 to 1 between segments.
Vup     powerup 0   0
Vramp   ramp    0   pwl(0 0  10u 1)
Bcc     vcc     0   v = {vdd}*(1 - v(powerup) + v(powerup)*v(ramp))
Ben     en_s    0   v = v(vcc)
Ren     en_s    en  1k
Vclk    clk_n   0   pulse(0 1 0 5n 5n 45n 100n)
Bclk    clk_s   0   v = v(vcc)*v(clk_n)
Rclk    clk_s   clk 1k

* CTRL sequence, held high at power-up
*   0.3  close from rest, VNEG from 0      3.0  0.3 us pulse
*   5.0  close 1.7 us after it             7.2  0.8 us pulse
*   9.7  close 1.7 us after it
Vctrl   ctrl_n  0   pwl(0 0  0.3u 0  0.305u 1  1.8u 1  1.805u 0
+                        3.0u 0  3.005u 1  3.3u 1  3.305u 0
+                        5.0u 0  5.005u 1  6.0u 1  6.005u 0
+                        7.2u 0  7.205u 1  8.0u 1  8.005u 0
+                        9.7u 0  9.705u 1  10.7u 1  10.705u 0)
Bctrl   ctrl_s  0   v = v(vcc)*max(v(ctrl_n), v(powerup))
Rctrl   ctrl_s  ctrl 1k

* generator at 0.1 V, a 10 ohm voltage source, then an idle current generator
* of 1 Mohm, then the voltage source again for the power-up
Vgen    gen     0   0.1
Rgen    gen     in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
set appendwrite

* 5 ns steps with some backward-Euler damping, because the trapezoidal rule
* rings on the pump's switched nodes at that step
option xmu=0.4

* The S dips last tens of nanoseconds, while the truncation error is set by
* the pump's logic edges, so it is left loose: trtol 15 moves nwell_min by
* under 1 mV and halves the time points.
option trtol=15 klu

tran 0.4n 11.7u 0 5n
write close.raw

* idle current generator
alter Rgen = 1e6
tran 0.4n 11.7u 0 5n
write close.raw

* power-up with CTRL high
* VCC is good at 10 us. The switch is closed before that at every corner, and
* at 12 us the on-resistance is within 2 % of its value at 16 us.
alter Rgen = 10
alter Vup dc = 1
tran 0.4n 12u 0 5n
write close.raw

* power-up time, to twice the final on-resistance
* A switch still open at 12 us prints no power-up time.
meas tran out_final find v(out) at=12u
if out_final > 0.05
  let ron_now = 1000*(v(in) - v(out))/(v(out) + 1e-9)
  meas tran ron_final find ron_now at=12u
  let ron_gap = 1000*(v(in) - v(out)) - 2*ron_final*v(out)
  meas tran t_closed when ron_gap=0 fall=LAST
  let powerup = t_closed - 10u
  if powerup < 0
    let powerup = 0
  end
  let powerup_us = powerup*1e6
  echo "powerup_ron_ohm = $&ron_final"
  echo "powerup_us = $&powerup_us"
else
  echo "power-up: switch still open at 12 us"
end
.endc
.end
