* ----------------------------------------------------------------------------
* wurgate_driver.sp  cascoded gate pull-down, slew and hold
* ----------------------------------------------------------------------------
.subckt wurgate_driver G PD DRV BST VNEG GND VCC

* cascode, gate at GND, own isolated p-well tied to its source
* wide for VGS under 1.2 V at 0.4 mA, so VDS stays under 10.2 V with G at 9 V
XMCAS  G   GND NC   NC   sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 ad=29   as=29   pd=200.58 ps=200.58

* cascode source keeper, a GND-gated PMOS in an n-well at VCC
* While the switch is open, leakage from the cascode's drain at S floats NC
* and its p-well up (6.7 V with nothing there), and the keeper clamps NC about
* 1.2 V above GND. While closed NC is below GND and the keeper is off, so it
* takes nothing from the hold pull-down, where a 1 Mohm resistor took up to
* 2 uA of it.
XMNK   GND GND NC   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Slew pull-down, on for the slew window (BST)
* ----------------------------------------------------------------------------

* VGS held near two thresholds, so the current changes little with VCC
XMPD   NC  PD  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=5   L=1   ad=1.45 as=1.45 pd=10.58 ps=10.58

* 200 k: the clamp starves the pull-down by pulling PD down through it
XRPD   BST PD  GND       sky130_fd_pr__res_high_po   W=0.35 L=216

* two-diode limit on PD above VNEG
XMZ1   PD  PD  NZ   VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMZ2   NZ  NZ  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Hold pull-down, on while ON is high (DRV)
* ----------------------------------------------------------------------------

* Where S is too low for the clamp's copy path, the stack alone stops the
* pull-down, so whatever it sinks is taken from the stimulus. After the slew
* window only this mirror holds G: 7.5 to 10 uA at 2.0 V and 16 to 19 uA at
* 4.2 V. The feed is split at Y2, whose two diodes clamp it above about 3 V,
* so the hold grows half as fast with VCC as a plain resistor feed.
XRH    DRV Y2  GND       sky130_fd_pr__res_high_po   W=0.35 L=38
XMY1   Y2  Y2  NY   VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMY2   NY  NY  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XRH2   Y2  H   GND       sky130_fd_pr__res_high_po   W=0.35 L=76

* 1:1 mirror, W 16 for a low saturation voltage, so G sits within 20 mV of
* VNEG at VIN 0.1 V and 2.0 V
XMHD   H   H   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=16  L=2   ad=4.64 as=4.64 pd=32.58 ps=32.58
XMH    NC  H   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=16  L=2   ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends wurgate_driver
