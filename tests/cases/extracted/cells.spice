* Test case: part of the level shifter in the form that Magic's extraction
* writes (flat, X devices, drain and source in no set order, wire capacitors)
.subckt shifter_cut A Y YB VCC GND VNEG
X0 VCC ab nr VCC sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 GND A ab GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 w nr GND sky130_fd_pr__res_high_po_0p35 l=540.03003
X3 VNEG w z VNEG sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X4 w w VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X5 VNEG VNEG VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=3.335 ps=29.38 w=1 l=1
X6 z GND GND sky130_fd_pr__res_high_po_0p35 l=540.03003
Cw0 A GND 1.14677e-15
Cw1 GND VCC 4.26429e-14
Cw2 VNEG z 5.35712e-15
.ends shifter_cut
