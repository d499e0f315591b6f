* ----------------------------------------------------------------------------
* open.sp  open gate domain, S node capacitance and leakage
* ----------------------------------------------------------------------------

* CTRL low: no pump, both driver inputs low, the tie ties G to S
Vcc     vcc     0   {vdd}
Vneg    vneg    0   0
Vdrv    drv     0   0
Vbst    bst     0   0
Von     on      0   0
Vin     in      0   0.1
Vout    out     0   0.1

* S held at 9 V for the leakage, then charged from 0.1 to 9 V in 1 us
Vs      s_src   0   dc 9 pwl(0 0.1  0.1u 0.1  1.1u 9.0  1.2u 9.0)
Rs      s_src   s   10

XSW     in  out g  s                   wurgate_switch
XCL     s   g   pd  vcc 0 vneg         wurgate_clamp
XDR     g   pd  drv bst vneg 0 vcc     wurgate_driver
XTIE    s   g   on  0   vcc 0 vneg     wurgate_tie

.control
set num_threads=1
op
let s_leak = -i(Vs)
echo "s_leak = $&s_leak"
tran 2n 1.2u
let s_current = -i(Vs)
meas tran s_charge integ s_current from=0.1u to=1.1u
meas tran s_low find v(s) at=0.1u
meas tran s_high find v(s) at=1.1u
let c_s = s_charge/(s_high - s_low)
echo "c_s = $&c_s"
.endc
.end
