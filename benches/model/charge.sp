* ----------------------------------------------------------------------------
* charge.sp  switch gate charge and charge into OUT at a close and an open
* ----------------------------------------------------------------------------

* IN and OUT held at 0.1 V, the gate ramped 5 V below them and back
Vin     in      0   0.1
Vout    out     0   0.1
Vg      g       0   pwl(0 0.1  0.1u 0.1  1.1u -4.9  1.2u -4.9  2.2u 0.1  2.3u 0.1)
XSW     in out g s  wurgate_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2.3u
let vsg = 0.1 - v(g)
let gate_charge = integ(i(Vg))
let out_charge = integ(i(Vout))
wrdata charge_tran vsg gate_charge out_charge
.endc
.end
