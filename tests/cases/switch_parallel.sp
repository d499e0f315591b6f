* ----------------------------------------------------------------------------
* switch_parallel.sp  switch with a strap in parallel, not a series path
* ----------------------------------------------------------------------------
.subckt wurgate_switch IN OUT G S
RIN   IN   DA  sky130_fd_pr__res_generic_m4 W=40 L=213
RPAR  IN   DA  sky130_fd_pr__res_generic_m4 W=40 L=213
ROUT  OUT  DB  sky130_fd_pr__res_generic_m4 W=40 L=213
XMA   DA  G  S  S  sky130_fd_pr__pfet_g5v0d10v5 W=4000 L=0.5 ad=1160 as=1160 pd=8000.58 ps=8000.58
XMB   DB  G  S  S  sky130_fd_pr__pfet_g5v0d10v5 W=4000 L=0.5 ad=1160 as=1160 pd=8000.58 ps=8000.58
.ends wurgate_switch
