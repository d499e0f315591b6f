* ----------------------------------------------------------------------------
* wurgate.sp  self-protected stimulation switch, top level
* ----------------------------------------------------------------------------
.subckt wurgate IN OUT CTRL EN CLK VCC GND

* ON gate (CTRL and EN)
* Shared by the shifter, the tie and the pump, so it sits here and not in one
* of them. Minimum NAND, and an output inverter sized for the three loads.
XMNA   ONB  CTRL NA   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB   NA   EN   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA   ONB  CTRL VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB   ONB  EN   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO   ON   ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO   ON   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* blocks
XSW    IN   OUT  G    S                 wurgate_switch
XCL    S    G    PD   VCC  GND  VNEG    wurgate_clamp
XDR    G    PD   DRV  BST  VNEG GND  VCC  wurgate_driver
XSH    ON   DRV  DRVB VCC  GND  VNEG    wurgate_shifter
XWIN   ON   DRV  WIN  VCC  GND  VNEG    wurgate_window
XSB    WIN  BST  BSTB VCC  GND  VNEG    wurgate_shifter
XTIE   S    G    ON   WIN  VCC  GND  VNEG  wurgate_tie
XPU    CLK  ON   VCC  GND  VNEG         wurgate_pump

.ends wurgate
