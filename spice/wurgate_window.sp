* ----------------------------------------------------------------------------
* wurgate_window.sp  slew window one-shot once the driver is armed
* ----------------------------------------------------------------------------
.subckt wurgate_window ON DRV WIN VCC GND VNEG

* input inverter, minimum size
XMN0  ONB  ON   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0  ONB  ON   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Arm, ON and the hold shifter switched
* ----------------------------------------------------------------------------

* The window waits for DRV to stand a threshold above VNEG, which happens only
* once the pump has run and the hold shifter has switched. At a power-up with
* CTRL high, ON rises with VCC well before the pump runs, and a window timed
* from ON ended before either pull-down could act.
XRR   VCC  RN   GND  sky130_fd_pr__res_high_po W=0.35 L=2000  $ 2 Mohm, 2 to 4 uA into VNEG while closed
XMRD  RN   DRV  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* RN swings from VCC down to VNEG, so it drives NMOS gates only. The arm node
* is ratioed: XMRU loses to XMRN while RN is high. At L 4 its channel charge
* kicked ARM 0.44 V above VCC as ON fell (ff 85 C, 4.2 V).
XMRU  ARM  ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN  ARM  RN   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRF  ARM  ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ON falling disarms at once
XMN6  ARMB ARM  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6  ARMB ARM  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------

* window delay, rising edge only
* 880 k into 2.2 pF, read at about half VCC: 1.16 us at tt, 1.41 us at
* ss -20 C, 0.94 us at ff 85 C, nearly the same at 2.0 V and 4.2 V. It must
* outlast the gate slew and end before the closed plateau. The NMOS resets it
* within a few ns of ON falling.
XMP1  X1   ARMB VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1   X1   X    GND  sky130_fd_pr__res_high_po W=0.35 L=880
XMN1  X    ARMB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1   X    GND  sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* threshold and buffer
XMN2  XB   X    GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2  XB   X    VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3  LATE XB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3  LATE XB   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIN = ARM and not LATE, NOR of ARMB and LATE
* PMOS W 4 in series to balance the W 1 NMOS in parallel
XMN4  WIN  ARMB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5  WIN  LATE GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  WIN  ARMB NW   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5  NW   LATE VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wurgate_window
