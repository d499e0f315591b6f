* ----------------------------------------------------------------------------
* wurgate_driver.sp  current-limited cascoded gate pull-down
* ----------------------------------------------------------------------------
.subckt wurgate_driver G PD DRV VNEG GND VCC

* cascode, gate at GND, own isolated p-well tied to its source
* wide for VGS under 1.2 V at 0.4 mA, so VDS stays under 10.2 V with G at 9 V
XMCAS  G   GND NC   NC   sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 ad=29   as=29   pd=200.58 ps=200.58

* cascode source keeper
* Holds NC near GND while the switch is open. Leakage from the drain at S
* otherwise floats NC and its p-well up to 6.7 V. 1 Mohm costs 1 uA when closed.
XRNC   NC  GND GND       sky130_fd_pr__res_high_po   W=0.35 L=1080

* pull-down
* VGS held near two thresholds, so the current changes little with VCC
XMPD   NC  PD  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=5   L=1   ad=1.45 as=1.45 pd=10.58 ps=10.58

* PD bias from the shifter output
* 200 k: the clamp starves the pull-down by pulling PD down through it
XRPD   DRV PD  GND       sky130_fd_pr__res_high_po   W=0.35 L=216

* two-diode limit on PD above VNEG
XMZ1   PD  PD  NZ   VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMZ2   NZ  NZ  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8   L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends wurgate_driver
