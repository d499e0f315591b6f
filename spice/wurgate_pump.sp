* ----------------------------------------------------------------------------
* wurgate_pump.sp  clocked inverting charge pump
* ----------------------------------------------------------------------------
.subckt wurgate_pump CLK ON VCC GND VNEG

* ----------------------------------------------------------------------------
* Clock gate and phase select
* ----------------------------------------------------------------------------

* run, ON with a delayed fall
* RUN falls 0.2 to 0.35 us after ON at 4.2 V, so the pump keeps pumping while
* the driver still releases switch gate charge into VNEG after an open. A
* stopped pump would leave its capacitively held VNEG-side gates below VNEG.
XN43   on_b                  ON                GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP43   on_b                  ON                VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XN47   run_hold              on_b              run_tail              GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
* XP47 is wide so that RUN follows ON within a few ns at a close
XP47   run_hold              on_b              VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=16  L=0.5 ad=4.64 as=4.64 pd=32.58  ps=32.58
* 300 kohm into 1 pF
XRT    run_tail              GND               GND                   sky130_fd_pr__res_high_po W=0.35 L=320
XCT    run_hold              GND               sky130_fd_pr__cap_mim_m3_1 W=22  L=22
* four inverters, to square the slow ramp
* A slow RUN edge cut the phases short with their windows closing together.
XN48   run_d1                run_hold          GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP48   run_d1                run_hold          VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN50   run_d2                run_d1            GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP50   run_d2                run_d1            VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN51   run_b                 run_d2            GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP51   run_b                 run_d2            VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XN49   run                   run_b             GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP49   run                   run_b             VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58

* clock gate, minimum logic (W 2, PMOS not upsized because the stacks are NMOS)
* RUN is at the ground end of both stacks, so a toggling CLK moves no internal
* node while RUN is low. With RUN low both phases rest low, which leaves every
* capacitively driven gate at its off level.
XN1    clk_b                 CLK               clk_b_stack           GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN2    clk_b_stack           run               GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP1    clk_b                 CLK               VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP2    clk_b                 run               VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN3    clk_g                 clk_b             clk_g_stack           GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN4    clk_g_stack           run               GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP3    clk_g                 clk_b             VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP4    clk_g                 run               VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58

* phase select, cross-coupled through the busy flags
* PMOS W 8 in series to balance the W 2 NMOS in parallel
XN5    charge                clk_b             GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN6    charge                transfer_busy     GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP5    charge                transfer_busy     charge_stack          VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP6    charge_stack          clk_b             VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XN7    transfer              clk_g             GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN8    transfer              charge_busy       GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP7    transfer              charge_busy       transfer_stack        VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP8    transfer_stack        clk_g             VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Charge phase (top to VCC, bottom to GND)
* ----------------------------------------------------------------------------

* late copy, narrow inverters for delay
XN10   charge_d1             charge            GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP10   charge_d1             charge            VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN11   charge_d2             charge_d1         GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP11   charge_d2             charge_d1         VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN12   charge_d3             charge_d2         GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP12   charge_d3             charge_d2         VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN13   charge_late           charge_d3         GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP13   charge_late           charge_d3         VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58

* bottom window, charge OR charge_late
* The bottom switches close before and open after the top switch, so the
* bottom plate is held whenever the top plate moves. In every stack the input
* that switches first sits at the rail, so the floating stack node is not
* kicked past the rail.
XN14   charge_bottom_b       charge            GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN15   charge_bottom_b       charge_late       GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP14   charge_bottom_b       charge_late       charge_bottom_stack   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP15   charge_bottom_stack   charge            VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
* XN16 holds charge_bottom low against the neg_assist kick through XCXC
XN16   charge_bottom         charge_bottom_b   GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP16   charge_bottom         charge_bottom_b   VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
* gnd_gate drive, 3.5 pF coupling capacitor
* XN17 turns XBOTG on in about 1 ns. XP17 is kept narrow so that XBOTG turns
* off slowly and its channel charge drains to GND, not into the floating bottom
* plate, which otherwise rises 0.3 V above GND at 4.2 V.
XN17   gnd_gate_drive        charge_bottom     GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=12  L=0.5 ad=3.48 as=3.48 pd=24.58  ps=24.58
XP17   gnd_gate_drive        charge_bottom     VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=6   L=0.5 ad=1.74 as=1.74 pd=12.58  ps=12.58

* top window, charge AND charge_late
* NMOS W 4 in series to balance the W 2 PMOS in parallel
XN18   charge_top_b          charge_late       charge_top_stack      GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XN19   charge_top_stack      charge            GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XP18   charge_top_b          charge            VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP19   charge_top_b          charge_late       VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN20   charge_top            charge_top_b      GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP20   charge_top            charge_top_b      VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
* drives the gate of XTOPH
XN21   top_high_gate         charge_top        GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP21   top_high_gate         charge_top        VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=16  L=0.5 ad=4.64 as=4.64 pd=32.58  ps=32.58

* busy flag, taken from the bottom drive
* The last inverter drives the W 8 stack gates and is sized against their
* Miller kick, which pushes a minimum inverter output below GND.
XN22   charge_done_1         gnd_gate_drive    GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP22   charge_done_1         gnd_gate_drive    VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN23   charge_done_2         charge_done_1     GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP23   charge_done_2         charge_done_1     VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN24   charge_busy           charge_done_2     GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XP24   charge_busy           charge_done_2     VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Transfer phase (top to GND, bottom to VNEG)
* ----------------------------------------------------------------------------

* late copy, narrow inverters at L 1 for delay
* XTOPL turned on together with XBOTN at L 0.5, and at the first transfer from
* rest the bottom plate fell 0.33 V below VNEG.
XN30   transfer_d1           transfer          GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1   ad=0.29 as=0.29 pd=2.58   ps=2.58
XP30   transfer_d1           transfer          VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=1   ad=0.58 as=0.58 pd=4.58   ps=4.58
XN31   transfer_d2           transfer_d1       GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1   ad=0.29 as=0.29 pd=2.58   ps=2.58
XP31   transfer_d2           transfer_d1       VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=1   ad=0.58 as=0.58 pd=4.58   ps=4.58
XN32   transfer_d3           transfer_d2       GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=1   ad=0.29 as=0.29 pd=2.58   ps=2.58
XP32   transfer_d3           transfer_d2       VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=1   ad=0.58 as=0.58 pd=4.58   ps=4.58
XN33   transfer_late         transfer_d3       GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP33   transfer_late         transfer_d3       VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58

* bottom window, sized as in the charge phase
XN34   transfer_bottom_b     transfer          GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN35   transfer_bottom_b     transfer_late     GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP34   transfer_bottom_b     transfer_late     transfer_bottom_stack VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP35   transfer_bottom_stack transfer          VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
* drives the 2.5 pF coupling capacitor of neg_gate
XN36   neg_gate_drive        transfer_bottom_b GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP36   neg_gate_drive        transfer_bottom_b VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=16  L=0.5 ad=4.64 as=4.64 pd=32.58  ps=32.58
* drives the 1.5 pF coupling capacitor of gnd_hold
XN37   gnd_hold_drive        neg_gate_drive    GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=6   L=0.5 ad=1.74 as=1.74 pd=12.58  ps=12.58
XP37   gnd_hold_drive        neg_gate_drive    VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=12  L=0.5 ad=3.48 as=3.48 pd=24.58  ps=24.58

* top window, sized as in the charge phase
XN38   transfer_top_b        transfer_late     transfer_top_stack    GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XN39   transfer_top_stack    transfer          GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XP38   transfer_top_b        transfer          VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP39   transfer_top_b        transfer_late     VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN40   top_low_gate          transfer_top_b    GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XP40   top_low_gate          transfer_top_b    VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58

* busy flag, last inverter sized as for charge_busy
XN41   transfer_done         neg_gate_drive    GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=1   L=0.5 ad=0.29 as=0.29 pd=2.58   ps=2.58
XP41   transfer_done         neg_gate_drive    VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN42   transfer_busy         transfer_done     GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XP42   transfer_busy         transfer_done     VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58

* neg_hold drive, high while RUN is high outside the transfer window
* It rests low with RUN low, so neg_hold starts at its off level and the first
* edge after RUN lifts it.
XN44   neg_hold_drive        neg_gate_drive    GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN45   neg_hold_drive        run_b             GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XN46   neg_hold_drive        transfer          GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2   L=0.5 ad=0.58 as=0.58 pd=4.58   ps=4.58
XP44   neg_hold_drive        run_b             neg_hold_stack        VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP46   neg_hold_stack        transfer          neg_hold_stack2       VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58
XP45   neg_hold_stack2       neg_gate_drive    VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8   L=0.5 ad=2.32 as=2.32 pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Stack node ballast
* ----------------------------------------------------------------------------

* Every two-high stack node that can float is tied to its own rail by 60 fF.
* The gate kick on a floating node then stays well under a junction drop.
XCS1  charge_stack          VCC sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS2  transfer_stack        VCC sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS3  charge_bottom_stack   VCC sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS4  transfer_bottom_stack VCC sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS5  neg_hold_stack        VCC sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS8  neg_hold_stack2       VCC sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS9  run_tail              GND sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS10 clk_b_stack           GND sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
XCS11 clk_g_stack           GND sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
* 120 fF on the top windows, whose two gates fall together when RUN ends a phase
XCS6  charge_top_stack      GND sky130_fd_pr__cap_mim_m3_1 W=8   L=8
XCS7  transfer_top_stack    GND sky130_fd_pr__cap_mim_m3_1 W=8   L=8

* ----------------------------------------------------------------------------
* Flying capacitor and switches
* ----------------------------------------------------------------------------

* 200 pF in four squares, metal 3 plate (c1) on the top plate
XCF1 bottom         top        sky130_fd_pr__cap_mim_m3_1 W=158 L=158
XCF2 bottom         top        sky130_fd_pr__cap_mim_m3_1 W=158 L=158
XCF3 bottom         top        sky130_fd_pr__cap_mim_m3_1 W=158 L=158
XCF4 bottom         top        sky130_fd_pr__cap_mim_m3_1 W=158 L=158

* top plate to VCC, 83 ohm at ss -20 C and 2.0 V, charge time constant 25 ns
* Its saturation current sets the first-cycle rise of the bottom plate above
* GND, so it is not made wider.
XTOPH  top                   top_high_gate     VCC                   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=150 L=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58
* top plate to GND, 110 ohm at ss -20 C and 2.0 V
* Kept narrow because its saturation current (14 mA at ff 85 C, 4.2 V) bounds
* the first transfer and with it the bottom plate undershoot below VNEG.
XTOPL  top                   top_low_gate      GND                   GND  sky130_fd_pr__nfet_g5v0d10v5 W=30  L=0.5 ad=8.7  as=8.7  pd=60.58  ps=60.58

* bottom plate to GND, 40 ohm at VSG 1.8 V, ss -20 C
XBOTG  bottom                gnd_gate          GND                   GND  sky130_fd_pr__pfet_g5v0d10v5 W=400 L=0.5 ad=116  as=116  pd=800.58 ps=800.58
* bottom plate to VNEG in its own p-well at VNEG, 33 ohm at VGS 1.8 V, ss -20 C
XBOTN  bottom                neg_gate          VNEG                  VNEG sky130_fd_pr__nfet_g5v0d10v5 W=120 L=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* ----------------------------------------------------------------------------
* Bottom switch gate drive
* ----------------------------------------------------------------------------

* gnd_gate swings from GND to about -0.85 VCC, gnd_hold clamps it to GND
XCYA gnd_gate_drive gnd_gate   sky130_fd_pr__cap_mim_m3_1 W=42  L=42
XCYB gnd_hold_drive gnd_hold   sky130_fd_pr__cap_mim_m3_1 W=27  L=27
* clamps carry only the coupled charge, W 4
XGNDA  gnd_gate              gnd_hold          GND                   GND  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XGNDB  gnd_hold              gnd_gate          GND                   GND  sky130_fd_pr__pfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58

* neg_gate swings from VNEG to about VNEG + 0.85 VCC, neg_hold clamps it to VNEG
* The coupling capacitor is about five times the gate of XBOTN to keep down
* the kick from the bottom plate through the gate-drain overlap.
XCXA neg_gate_drive neg_gate   sky130_fd_pr__cap_mim_m3_1 W=35  L=35
XCXB neg_hold_drive neg_hold   sky130_fd_pr__cap_mim_m3_1 W=12  L=12
* clamps carry only the coupled charge, W 4
* XNEGC is wider because the bottom plate falls by VCC when XBOTN turns on and
* kicks neg_assist down through the gate of XASTG before the clamp is fully on.
XNEGA  neg_gate              neg_hold          VNEG                  VNEG sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XNEGB  neg_hold              neg_gate          VNEG                  VNEG sky130_fd_pr__nfet_g5v0d10v5 W=4   L=0.5 ad=1.16 as=1.16 pd=8.58   ps=8.58
XNEGC  neg_assist            neg_gate          VNEG                  VNEG sky130_fd_pr__nfet_g5v0d10v5 W=12  L=0.5 ad=3.48 as=3.48 pd=24.58  ps=24.58

* neg_gate limit, one threshold above GND, W 10 for the 2 mA clip current
* VNEG falls by up to 2.6 V within one transfer during start-up. Without this
* clip the VGS of XBOTN reaches 5.7 V at 4.2 V. In steady state neg_gate stays
* below GND and the limit does not conduct.
XLIMIT neg_gate              neg_gate          GND                   VNEG sky130_fd_pr__nfet_g5v0d10v5 W=10  L=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Start helpers
* ----------------------------------------------------------------------------

* Each helper is gated from the other domain, so it is strong while |VNEG| is
* small and fades as VNEG approaches -VCC. They take the large currents of the
* first cycles away from the junctions of XBOTG and XBOTN. The widths are
* a quarter and half of the switches they assist.
XCXC charge_bottom  neg_assist sky130_fd_pr__cap_mim_m3_1 W=22  L=22
XASTG  bottom                neg_assist        GND                   VNEG sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 ad=29   as=29   pd=200.58 ps=200.58
XASTN  bottom                gnd_hold          VNEG                  GND  sky130_fd_pr__pfet_g5v0d10v5 W=200 L=0.5 ad=58   as=58   pd=400.58 ps=400.58

* ----------------------------------------------------------------------------
* Reservoir and park
* ----------------------------------------------------------------------------

* 120 pF, metal 3 plate on GND
XCR1 VNEG           GND        sky130_fd_pr__cap_mim_m3_1 W=122 L=122
XCR2 VNEG           GND        sky130_fd_pr__cap_mim_m3_1 W=122 L=122
XCR3 VNEG           GND        sky130_fd_pr__cap_mim_m3_1 W=122 L=122
XCR4 VNEG           GND        sky130_fd_pr__cap_mim_m3_1 W=122 L=122

* park, two halves of about 470 kohm through the bottom plate
* The split holds the floating bottom plate between VNEG and GND while VNEG
* decays after ON falls. Decay time constant is about 110 us.
XRP1 VNEG   bottom GND sky130_fd_pr__res_high_po W=0.35 L=500
XRP2 bottom GND    GND sky130_fd_pr__res_high_po W=0.35 L=500

.ends wurgate_pump
