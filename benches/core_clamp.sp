* ----------------------------------------------------------------------------
* core_clamp.sp  drawn clamp loop against the full pull-down current
* ----------------------------------------------------------------------------
.include spice/wurgate_switch.sp

Vcc     vcc     0   {vdd}
Vneg    vneg_s  0   {-vdd}
Rneg    vneg_s  vneg 47
Cneg    vneg    0   120p

* open at 9 V, pull-down on at 0.5 us and settled by 3.0 us, then down to
* 2.0, 1.0 and 0.5 V and back to 9 V, pull-down off at 7.5 us
Vgen    gen     0   pwl(0 9  3.0u 9  3.1u 2.0  4.0u 2.0  4.1u 1.0  5.0u 1.0  5.1u 0.5  6.0u 0.5  6.1u 9  8.5u 9)
Rgen    gen     in  10
Rload   out     0   1k
Vdrv    drv_s   0   pwl(0 {-vdd}  0.5u {-vdd}  0.501u 0  7.5u 0  7.501u {-vdd})
Rdrv    drv_s   drv 1k

XSW     in  out g  s                   wurgate_switch
XCL     s   g   pd vcc 0 vneg          wurgate_clamp

* the driver's slew pull-down in its place, from kit devices, with a 1 Mohm
* keeper on the cascode's source
XMCAS   g   0   nc   nc   sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 ad=29   as=29   pd=200.58 ps=200.58
XRNC    nc  0   0         sky130_fd_pr__res_high_po   W=0.35 L=1080
XMPD    nc  pd  vneg vneg sky130_fd_pr__nfet_g5v0d10v5 W=5   L=1   ad=1.45 as=1.45 pd=10.58  ps=10.58
XRPD    drv pd  0         sky130_fd_pr__res_high_po   W=0.35 L=216
XMZ1    pd  pd  nz   vneg sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58  ps=16.58
XMZ2    nz  nz  vneg vneg sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58  ps=16.58

.control
set num_threads=1
save v(in) v(out) v(s) v(g) v(pd) v(vcc) v(vneg) v(drv) v(nc) v(nz)
save v(xsw.da) v(xsw.db) v(xsw.sa) v(xsw.sb)
save v(xcl.n1) v(xcl.n2) v(xcl.cc) v(xcl.cp) v(xcl.x) v(xcl.y) v(xcl.gz)
tran 0.4n 8.5u
write core_clamp.raw

let vsg = v(s) - v(g)
meas tran vclamp find vsg at=2.9u
.endc
.end
