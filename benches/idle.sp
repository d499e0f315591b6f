* ----------------------------------------------------------------------------
* idle.sp  idle VCC current, CTRL low, clock running
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

Vcc     vcc     0   {vdd}
Vctrl   ctrl    0   0
Ven     en_s    0   {vdd}
Ren     en_s    en  1k
Vclk    clk_s   0   pulse(0 {vdd} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k
Vin     in_s    0   0.1
Rin     in_s    in  10
Rload   out     0   1k

XDUT    in out ctrl en clk vcc 0 wurgate

.control
set num_threads=1
save i(Vcc)
tran 1n 3u
meas tran icc avg i(Vcc) from=1u to=3u
let idle_na = -icc*1e9
echo "idle_na = $&idle_na"
.endc
.end
