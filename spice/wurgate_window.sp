* ----------------------------------------------------------------------------
* wurgate_window.sp  slew window one-shot on ON rising
* ----------------------------------------------------------------------------
.subckt wurgate_window ON WIN VCC GND

* input inverter, minimum size
XMN0  ONB  ON   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0  ONB  ON   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window delay, rising edge only
* 800 k into 2.2 pF, read at about half VCC: 1.16 us at tt, 1.41 us at
* ss -20 C, 0.94 us at ff 85 C, nearly the same at 2.0 V and 4.2 V. It must
* outlast the pump start and gate slew (0.63 us at ss -20 C, 2.0 V) and end
* before the closed plateau. The NMOS resets it within a few ns of ON falling.
XMP1  X1   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1   X1   X    GND  sky130_fd_pr__res_high_po W=0.35 L=880
XMN1  X    ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1   X    GND  sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* threshold and buffer
XMN2  XB   X    GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2  XB   X    VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3  LATE XB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3  LATE XB   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIN = ON and not LATE, NOR of ONB and LATE
* PMOS W 4 in series to balance the W 1 NMOS in parallel
XMN4  WIN  ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5  WIN  LATE GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  WIN  ONB  NW   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5  NW   LATE VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wurgate_window
