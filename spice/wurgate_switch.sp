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
* L 0.6 gives the least product of on-resistance and GIDL, the blocking
* device's open leakage. W 4.4 mm per device holds the on-resistance row near
* 9 ohm at ss_hot and 2.0 V and is no wider, because GIDL and gate charge grow
* with it. Each device has 40 fingers of 110 um, with 20 drain strips and 21
* source strips of 0.29 um.
XMA   DA  G  SA  S  sky130_fd_pr__pfet_g5v0d10v5 W=4400 L=0.6 nf=40 ad=638 as=669.9 pd=4411.6 ps=4632.18
XMB   DB  G  SB  S  sky130_fd_pr__pfet_g5v0d10v5 W=4400 L=0.6 nf=40 ad=638 as=669.9 pd=4411.6 ps=4632.18

.ends wurgate_switch
