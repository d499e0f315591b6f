* ----------------------------------------------------------------------------
* ron.sp  on-resistance at 30 mA, both directions, 0.1 to 9 V
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins
Vcc     vcc     0   {vdd}
Vctrl   ctrl_s  0   pwl(0 0 0.2u 0 0.205u {vdd})
Rctrl   ctrl_s  ctrl 1k
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* low terminal level, the same staircase in both directions
* 0.1 1 2 3 4 5 6 7 8 8.7 V, so the high terminal stays under 9 V
Vlow    low     0   pwl(0 0.1  3.0u 0.1  3.05u 1  3.5u 1  3.55u 2  4.0u 2  4.05u 3  4.5u 3  4.55u 4
+                        5.0u 4  5.05u 5  5.5u 5  5.55u 6  6.0u 6  6.05u 7  6.5u 7  6.55u 8  7.0u 8  7.05u 8.7
+                        7.5u 8.7  8.0u 0.1  8.5u 0.1  8.55u 1  9.0u 1  9.05u 2  9.5u 2  9.55u 3  10.0u 3  10.05u 4
+                        10.5u 4  10.55u 5  11.0u 5  11.05u 6  11.5u 6  11.55u 7  12.0u 7  12.05u 8  12.5u 8  12.55u 8.7  13.0u 8.7)

* forward, OUT held at the level and 30 mA pushed into IN, then the reverse
Vfwd    fwd     0   pwl(0 1 7.7u 1 7.71u 0)
Vrev    rev     0   pwl(0 0 7.7u 0 7.71u 1)
Sout    out     low fwd 0 hold
Sin     in      low rev 0 hold
.model  hold sw vt=0.5 vh=0.01 ron=1m roff=1e12
Iin     0       in  pwl(0 0 2.3u 0 2.5u 30m 7.5u 30m 7.6u 0)
Iout    0       out pwl(0 0 7.8u 0 8.0u 30m 13.0u 30m)

XDUT    in out ctrl en clk vcc 0 wurgate

* The readings are settled plateaus, so the step is left loose: a 5 ns limit
* and trtol 15 move each on-resistance by under 0.05 % against a 1 ns limit.
.option trtol=15 klu
.control
set num_threads=1
save v(in) v(out)
tran 5n 13u

let ron_fwd = (v(in) - v(out))/30m
let ron_rev = (v(out) - v(in))/30m
let ron_max = 0
let k = 0
while k < 10
  let t_fwd = 2.95u + k*0.5u
  let t_rev = 8.45u + k*0.5u
  meas tran r_fwd find ron_fwd at=$&t_fwd
  meas tran r_rev find ron_rev at=$&t_rev
  echo "ron_fwd_step$&k = $&r_fwd"
  echo "ron_rev_step$&k = $&r_rev"
  if r_fwd > ron_max
    let ron_max = r_fwd
  end
  if r_rev > ron_max
    let ron_max = r_rev
  end
  let k = k + 1
end
echo "ron_max = $&ron_max"
.endc
.end
