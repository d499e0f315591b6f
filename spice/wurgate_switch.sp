* ----------------------------------------------------------------------------
* wurgate_switch.sp  back-to-back PMOS stimulation switch
* ----------------------------------------------------------------------------
.subckt wurgate_switch IN OUT G S

* estimated wiring, metal 4 straps
* 0.25 ohm each on IN and OUT, 0.2 ohm across the S strap (0.7 ohm budget)
RIN   IN   DA  sky130_fd_pr__res_generic_m4 W=40 L=213
ROUT  OUT  DB  sky130_fd_pr__res_generic_m4 W=40 L=213
RS    SA   S   sky130_fd_pr__res_generic_m4 W=40 L=85
RSB   S    SB  sky130_fd_pr__res_generic_m4 W=40 L=85

* switch pair, sources and n-wells joined at S
* W 4 mm per device in 40 fingers for the on-resistance row at ss 85 C and
* VSG 1.95 V. Leakage grows with W, so it is no wider.
XMA   DA  G  SA  S  sky130_fd_pr__pfet_g5v0d10v5 W=4000 L=0.5 nf=40 ad=1160 as=1160 pd=8000.58 ps=8000.58
XMB   DB  G  SB  S  sky130_fd_pr__pfet_g5v0d10v5 W=4000 L=0.5 nf=40 ad=1160 as=1160 pd=8000.58 ps=8000.58

.ends wurgate_switch
