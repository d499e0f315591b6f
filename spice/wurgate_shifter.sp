* ----------------------------------------------------------------------------
* wurgate_shifter.sp  negative level shifter, 0..VCC to VNEG..GND
* ----------------------------------------------------------------------------
.subckt wurgate_shifter A Y YB VCC GND VNEG

* input inverter, minimum size
XMIN   AB  A   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP   AB  A   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current injection from VCC into the VNEG domain
* 500 k sets 6 to 15 uA over supply, and the resistor, not the PMOS, takes up to 7 V
XMINJ  NR  AB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRINJ  NR  W   GND       sky130_fd_pr__res_high_po   W=0.35 L=540

* mirror in the isolated p-well
XMD    W   W   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=2   L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x copy so Z beats its load at every supply
XMM    Z   W   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Z load
* A resistor, not a PMOS, so Z still rises with |VNEG| = 1.0 V at ss -20 C.
* 500 k draws at most 8.4 uA.
XRZ    GND Z   GND       sky130_fd_pr__res_high_po   W=0.35 L=540

* output buffers
* small first stage keeps Z light, Y drives the driver's 200 k bias resistor
XMBN   YB  Z   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP   YB  Z   GND  GND  sky130_fd_pr__pfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN   ZD  YB  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP   ZD  YB  GND  GND  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYN   Y   ZD  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMYP   Y   ZD  GND  GND  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends wurgate_shifter
