* ----------------------------------------------------------------------------
* core_shifter.sp  drawn level shifter switching into the driver's PD load
* ----------------------------------------------------------------------------
.include spice/wurgate_shifter.sp

Vcc     vcc     0       {vdd}

* pump output at -VCC behind its reservoir
Vneg    vneg_s  0       {-vdd}
Rneg    vneg_s  vneg    47
Cres    vneg    0       120p

* two full cycles of A
Va      a_s     0       pwl(0 0  1u 0  1.002u {vdd}  3u {vdd}  3.002u 0
+                            5u 0  5.002u {vdd}  7u {vdd}  7.002u 0)
Ra      a_s     a       1k

XDUT    a y yb vcc 0 vneg wurgate_shifter

* driver PD bias and its two-diode limit, the pull-down gate hanging on PD
* XMPD drains GND in place of the cascode, so its current loads VNEG as the
* pull-down does.
XRPD    y   pd  0     sky130_fd_pr__res_high_po   W=0.35 L=216
XMZ1    pd  pd  nz    vneg sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMZ2    nz  nz  vneg  vneg sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD    0   pd  vneg  vneg sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
tran 0.5n 9u
write core_shifter.raw

* edges at half swing, A against VCC and Y against VNEG
let a_mid = v(a) - v(vcc)/2
let y_mid = v(y) - v(vneg)/2
meas tran ta_rise1 when a_mid=0 rise=1
meas tran ta_rise2 when a_mid=0 rise=2
meas tran ta_fall1 when a_mid=0 fall=1
meas tran ta_fall2 when a_mid=0 fall=2
meas tran ty_rise1 when y_mid=0 rise=1
meas tran ty_rise2 when y_mid=0 rise=2
meas tran ty_fall1 when y_mid=0 fall=1
meas tran ty_fall2 when y_mid=0 fall=2
let delay_rise_ns = 1e9*(ty_rise1 - ta_rise1)
if ty_rise2 - ta_rise2 > ty_rise1 - ta_rise1
  let delay_rise_ns = 1e9*(ty_rise2 - ta_rise2)
end
let delay_fall_ns = 1e9*(ty_fall1 - ta_fall1)
if ty_fall2 - ta_fall2 > ty_fall1 - ta_fall1
  let delay_fall_ns = 1e9*(ty_fall2 - ta_fall2)
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
