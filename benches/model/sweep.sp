* ----------------------------------------------------------------------------
* sweep.sp  whole macro closed at 30 mA over VIN, idle before it
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* supply and pins
Vcc     vcc     0   {vdd}
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* Clamp-limited levels are read on one close, stepping down from 8.7 V, where
* the stack holds VSG and G follows S. VNEG-limited levels each get their own
* close: stepping there leaves G below VNEG on a junction or above it on the
* hold current for microseconds.
Vctrl   ctrl_s  0   pwl(0 0  0.8u 0  0.805u {vdd}  5.0u {vdd}  5.005u 0  5.3u 0  5.305u {vdd}  7.3u {vdd}
+                        7.305u 0  7.6u 0  7.605u {vdd}  9.6u {vdd}  9.605u 0  9.9u 0  9.905u {vdd}  11.9u {vdd}
+                        11.905u 0  12.2u 0  12.205u {vdd}  14.2u {vdd})
Rctrl   ctrl_s  ctrl 1k

* lower terminal held at the level, 30 mA pushed into IN while closed
* levels 8.7 6 4 3 2 | 1.5 | 1.0 | 0.5 | 0.1 V
Vout    out_s   0   pwl(0 8.7  3.3u 8.7  3.35u 6  3.65u 6  3.7u 4  4.0u 4  4.05u 3  4.35u 3  4.4u 2  4.9u 2
+                        5.1u 2  5.15u 1.5  7.3u 1.5  7.4u 1.0  9.6u 1.0  9.7u 0.5  11.9u 0.5  12.0u 0.1  14.2u 0.1)
Rout    out_s   out 1
Iin     0       in  pwl(0 0  2.6u 0  2.8u 30m  4.9u 30m  4.95u 0  6.7u 0  6.9u 30m  7.2u 30m  7.25u 0
+                        9.0u 0  9.2u 30m  9.5u 30m  9.55u 0  11.3u 0  11.5u 30m  11.8u 30m  11.85u 0
+                        13.6u 0  13.8u 30m  14.2u 30m)
Rbleed  in      0   1Meg

XDUT    in out ctrl en clk vcc 0 wurgate

* The levels are read on settled plateaus, so the truncation error is left
* loose: trtol 15 moves each on-resistance by under 0.1 %.
.option trtol=15 klu
.control
set num_threads=1
save v(in) v(out) i(Vcc)
tran 5n 14.2u

* idle, CLK running and CTRL low
meas tran idle avg i(Vcc) from=0.3u to=0.8u
let idle_a = -idle
echo "sweep_idle = $&idle_a"

* on-resistance at the end of each level
let ron = (v(in) - v(out))/30m
let level = 0
foreach at 3.25 3.6 3.95 4.3 4.85 7.15 9.45 11.75 14.15
  let when = $at*1e-6
  meas tran r find ron at=$&when
  meas tran lower find v(out) at=$&when
  echo "sweep_$&level = $&lower $&r"
  let level = level + 1
end
.endc
.end
