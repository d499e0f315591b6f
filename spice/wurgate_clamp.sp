* ----------------------------------------------------------------------------
* wurgate_clamp.sp  gate-source clamp loop, stack and copy path
* ----------------------------------------------------------------------------
.subckt wurgate_clamp S G PD VCC GND VNEG

* diode stack S to G, every n-well at S
* three wide short devices: 3.3 V at tt, 3.8 V at ss -20 C, 2.7 V at ff 85 C for 15 uA,
* and under 4.5 V at ss -20 C with the whole 0.4 mA pull-down current and no copy path
XMK1   N1  N1  S    S    sky130_fd_pr__pfet_g5v0d10v5 W=400 L=0.6 ad=116 as=116 pd=800.58 ps=800.58
XMK2   N2  N2  N1   S    sky130_fd_pr__pfet_g5v0d10v5 W=400 L=0.6 ad=116 as=116 pd=800.58 ps=800.58
XMK3   G   G   N2   S    sky130_fd_pr__pfet_g5v0d10v5 W=400 L=0.6 ad=116 as=116 pd=800.58 ps=800.58

* copy of the top diode, 1:10, cascoded from N2
* The cascode holds the copy at the diode's own VSD. Unshielded, DIBL at 8 V
* made the ratio 1:2.
XMC    CC  N1  S    S    sky130_fd_pr__pfet_g5v0d10v5 W=40  L=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58
* narrow cascode: its overlap kicks CP when the stack falls with G
XMCC   CP  N2  CC   S    sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GND-referenced diode and copy, L 2 for matching at a few microamperes
* 50 fF on CP holds it above -0.3 V when S falls fast through the cascode's
* drain junction, and CP's pole stays above 200 MHz
XCP    CP  GND sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMG1   CP  CP  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2   X   CP  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCC mirror, 1:1, L 2 for matching
XMP1   X   X   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2   Y   X   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* VNEG mirror sinking from PD, isolated p-well at VNEG
* 1:2 gain, so 25 uA in the stack takes 5 uA from PD
XMV1   Y   Y   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2   PD  Y   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* loop compensation at G
* 29 pF from G to S puts the G pole well below the PD pole of the driver, and
* 400 ohm in series adds a zero near 14 MHz for margin at 4.2 V
XCG    S   GZ  sky130_fd_pr__cap_mim_m3_1 W=120 L=120
XRZ    GZ  G   GND       sky130_fd_pr__res_high_po   W=2.85 L=3.1

.ends wurgate_clamp
