* ----------------------------------------------------------------------------
* leak.sp  open-switch leakage, 9 V across in each direction
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

Vcc     vcc     0   {vdd}
Vctrl   ctrl    0   0
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* OUT rises before IN falls, so S never dips and G stays tied to it
Vin     in_s    0   pwl(0 9  3.5u 9  4.0u 0  7.0u 0)
Rin     in_s    in  10
Vout    out_s   0   pwl(0 0  3.0u 0  3.5u 9  7.0u 9)
Rout    out_s   out 10

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
save i(Vin) i(Vout)
tran 2n 7u
meas tran leak_fwd avg i(Vout) from=2.0u to=3.0u
meas tran leak_rev avg i(Vin) from=6.0u to=7.0u
let leak = leak_fwd
if leak_rev > leak
  let leak = leak_rev
end
let leak_ua = leak*1e6
echo "leak_ua = $&leak_ua"
.endc
.end
