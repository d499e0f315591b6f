* ----------------------------------------------------------------------------
* wurgate_driver.sp  cascoded gate pull-down, slew and hold
* ----------------------------------------------------------------------------
.subckt wurgate_driver G PD DRV BST VNEG GND VCC

* cascode, gate at GND, own isolated p-well tied to its source
* wide for VGS under 1.2 V at 0.4 mA, so VDS stays under 10.2 V with G at 9 V
XMCAS  G   GND NC   NC   sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 ad=29   as=29   pd=200.58 ps=200.58

* cascode source keeper
* Holds NC near GND while the switch is open. Leakage from the drain at S
* otherwise floats NC and its p-well up to 6.7 V. 1 Mohm costs 1 uA when closed.
XRNC   NC  GND GND       sky130_fd_pr__res_high_po   W=0.35 L=1080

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
* window only this 1:1 mirror holds G: 4 to 6 uA at 2.0 V, 12 to 18 uA at
* 4.2 V, above the 1.5 Mohm tie and the 1 Mohm keeper at every corner.
XRH    DRV H   GND       sky130_fd_pr__res_high_po   W=0.35 L=162
XMHD   H   H   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH    NC  H   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=4   L=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wurgate_driver
