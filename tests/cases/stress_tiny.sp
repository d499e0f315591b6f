* stress reader check with stand-in 5 V devices

* stand-ins carry the kit names, so no model library is needed
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
R1 d s 1g
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
R1 d s 1g
.ends

.subckt inner G D S W
XN D G S 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP S G D W sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends

.subckt outer A W
R1 A MID 1k
R2 MID 0 1k
X1 MID A 0 W inner
.ends

VA a 0 PWL(0 0 1u 0 3u 8.4 4u 0)
VW w 0 PWL(0 5 2u 5 2.5u -0.2 3u 5)
XTOP a w outer

.control
set num_threads=1
tran 10n 5u
write stress.raw
set filetype=ascii
write stress_ascii.raw
.endc
.end
