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

* each direction starts from its own operating point, because G follows S
* through 1.5 Mohm and 44 pF and would take tens of microseconds to settle
* after a swap
Vin     in_s    0   9
Rin     in_s    in  10
Vout    out_s   0   0
Rout    out_s   out 10

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
save i(Vin) i(Vout)
tran 2n 2u
meas tran leak_fwd avg i(Vout) from=1.0u to=2.0u
alter vin dc = 0
alter vout dc = 9
tran 2n 2u
meas tran leak_rev avg i(Vin) from=1.0u to=2.0u
let leak = tran1.leak_fwd
if leak_rev > leak
  let leak = leak_rev
end
let leak_ua = leak*1e6
echo "leak_ua = $&leak_ua"
.endc
.end
