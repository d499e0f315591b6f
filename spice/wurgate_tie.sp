* ----------------------------------------------------------------------------
* wurgate_tie.sp  gate tie with pulsed pull-up
* ----------------------------------------------------------------------------
.subckt wurgate_tie S G ON WIN VCC GND VNEG

* ----------------------------------------------------------------------------
* S domain
* ----------------------------------------------------------------------------

* S reservoir
* 10 pF carries the gate charge that the pull-up still moves after the switch
* has opened, which an open S at VIN 0.1 V can otherwise take only through the
* IN junction. Without it S went 0.31 V below GND at ss -20 C and 4.2 V.
XCS   S    GND  sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* hold resistor
XRH   S    G    GND  sky130_fd_pr__res_high_po W=0.35 L=1500  $ 1.5 Mohm, 2.5 uA at VSG 3.7 V

* pull-up
* W 60 lifts the gate and its compensation capacitor within 0.1 us of a kick
* at ss -20 C and 2.0 V. At W 100 it drew 15 mA from S at 4.2 V and the drop
* across the closing switch pulled the S n-well 0.33 V below GND.
XMPU  G    P    S    S    sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* pull-up gate coupling and hold
* 1.15 pF against about 0.2 pF on P couples 0.8 to 0.9 of the K step. The
* 1 Mohm hold gives 1.4 us, long against the 0.1 us that the pull-up needs.
XCC   P    K    sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XRP   S    P    GND  sky130_fd_pr__res_high_po W=0.35 L=1000

* pull-up gate clamp
* Three diodes hold VSG at 4.5 V for a 90 V/us S edge with ON low
* (ss -20 C). With two, the clamp ate the kick at 4.2 V and its current pulled
* the open switch's S 0.3 V below GND. The drain junctions of MD3 and ML are
* the only clamp above S, so P can sit 0.5 to 1 V over S after S falls.
XMD1  D1   D1   S    S    sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMD2  D2   D2   D1   S    sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMD3  P    P    D2   S    sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* pull-up lock
* While ON is high the lock ties P to S, so an S edge of any rate cannot turn
* the pull-up on. A dv/dt sensor is not used because it lets slow edges
* through and would also stop the pull-up from tracking S edges with ON low.
* Q sits near GND at low S and 2.6 to 3.5 V below S at high S. ON falling
* releases the lock within 100 ns at 9 V, and the one-shot must fire after
* that, because a lock still on ties P to S and eats the kick.
XML   P    Q    S    S    sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 0.1 mA at VDS 0.3 V, S 1.5 V
XRQ   S    Q    GND  sky130_fd_pr__res_high_po W=0.35 L=250
* 50 fF holds Q within 0.08 V of GND when the kick couples through the lock's
* overlap at low S. At 150 fF the release took 130 ns at ff 85 C.
XCQ   Q    S    sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMQ1  Q1   Q1   S    S    sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2  Q    Q    Q1   S    sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lock current sink
* A Widlar source: 21 kohm under the W 64 device limits the sink to 8 to 15 uA
* at 2.0 V and 12 to 20 uA at 4.2 V, where a plain 1:4 mirror drew 36 uA at
* 4.2 V from the stimulus. Q still reaches within 0.2 V of GND at low S.
XRB   ON   BIAS GND  sky130_fd_pr__res_high_po W=0.35 L=400
XMNB  BIAS BIAS GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2  L=2 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMNL  Q    BIAS QS   GND  sky130_fd_pr__nfet_g5v0d10v5 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRQS  QS   GND  GND  sky130_fd_pr__res_high_po W=0.69 L=45

* ----------------------------------------------------------------------------
* one-shot, VCC domain
* ----------------------------------------------------------------------------

* input inverter, minimum size
XMN0  ONB  ON   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0  ONB  ON   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fire delay, falling edge only
* 335 ns at ss -20 C and 2.0 V, 200 ns at ff 85 C and 4.2 V, twice the lock's
* release at either. The resistor sits in the drain, so X1 falls as an RC at
* any supply. With it in the source the NMOS set the current, and at ff 85 C
* and 4.2 V the one-shot fired at 80 ns into a lock still on, which left the
* switch carrying milliamperes after a 9 V pulse.
XMN1  Y1   ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  X1   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1   X1   Y1   GND  sky130_fd_pr__res_high_po W=0.35 L=800
* ON rising turns XMN1 off and its gate kicks Y1 below GND; 30 fF holds it
* under 0.3 V of forward bias, as on the pulse gate's stack nodes
XCY1  Y1   GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1   X1   GND  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XMN2  DB   X1   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2  DB   X1   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end delay, falling edge only
* The pulse ends 1.3 us after ON at ss -20 C and 2.0 V and 0.8 us after it at
* ff 85 C, after the second kick has had time to lift G. Once G has reached S
* the pull-up carries nothing, so a long pulse costs nothing.
XMN3  Y2   ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3  X2   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2   X2   Y2   GND  sky130_fd_pr__res_high_po W=0.35 L=3000
XCY2  Y2   GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2   X2   GND  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XMN4  EB   X2   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4  EB   X2   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5  E    EB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5  E    EB   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refresh delay, falling edge only
* A generator edge that takes S down while the first kick acts leaves P at
* its drain junctions above S, and the pull-up off with G still low. K is
* lifted at 1.7 times the fire delay (0.58 us at ss -20 C, 0.36 us at ff 85 C),
* so P comes back to those junctions wherever S went, and then falls again.
* Any 100 ns edge that spoils the first kick has ended by then, and the second
* kick lifts G within 0.9 us of ON at the slow corners and 2.0 V.
XMN12 Y3   ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP12 X3   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3   X3   Y3   GND  sky130_fd_pr__res_high_po W=0.35 L=1370  $ 1.7 times XR1 with the same capacitors, so the refresh comes at 1.7 times the fire delay
XCY3  Y3   GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3   X3   GND  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XMN13 DM   X3   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size, as the other delay inverters
XMP13 DM   X3   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gap, 105 ns at ss -20 C and 2.0 V, 70 ns at ff 85 C, three time constants
* of K's rise
XMN14 Y4   DM   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP14 X4   DM   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4   X4   Y4   GND  sky130_fd_pr__res_high_po W=0.35 L=250  $ sets the gap
XCY4  Y4   GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4   X4   GND  sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XMN15 DM2  X4   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMP15 DM2  X4   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN16 DM2B DM2  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMP16 DM2B DM2  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gap gate, ONB and DM and not DM2
XMN17 GAPB ONB  NG1  GND  sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ W 3, as the pulse gate's stack
XMN18 NG1  DM   NG2  GND  sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN19 NG2  DM2B GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCG1  NG1  GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4  $ 30 fF, as on the pulse gate's stack nodes
XCG2  NG2  GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMP17 GAPB ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP18 GAPB DM   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP19 GAPB DM2B VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN20 GAP  GAPB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMP20 GAP  GAPB VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pulse gate
* ONB is the third input, so the race of the two delays on ON rising cannot
* fire the pulse.
XMN6  N3   DB   N6A  GND  sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN7  N6A  E    N6B  GND  sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN8  N6B  ONB  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stack nodes held by 30 fF, because ON rising kicked N6B 0.38 V below GND
XCN6A N6A  GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN6B N6B  GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMP6  N3   DB   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7  N3   E    VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8  N3   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling capacitor driver
XMN9  KB   N3   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9  KB   N3   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* K pull-down, a mirror into VNEG, on for each kick but not the gap
* After a fast fall of S, P rests up to 0.8 V above S on its drain junctions,
* so the kick must take P more than 2.5 V down to turn the pull-up on at
* ss -20 C and 2.0 V. K therefore falls below GND, into VNEG, which the pump
* still holds at the fire. The feed is split at KY, whose two diodes keep the
* mirror's output at 13 to 22 uA at either supply.
XMKL  KL   KZ   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feed switches, W 2; XRKI sets the current
XMKJ  KJ   GAP  KL   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKI  KI   N3   KJ   VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRKI  KI   KY   GND  sky130_fd_pr__res_high_po W=0.35 L=700  $ feed 2.5 to 3 uA at 2.0 V, 9 uA at 4.2 V during the kick
XMKY1 KY   KY   KY2  VNEG sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two diodes hold KY near VNEG plus two thresholds
XMKY2 KY2  KY2  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRKY  KY   KG   GND  sky130_fd_pr__res_high_po W=0.35 L=430  $ with XRKG, divides the feed into XMKD
* 1 Mohm holds the mirror off between kicks, where leakage of the switches
* above left it sinking from K into VNEG all the time ON was high.
XRKG  KG   VNEG GND  sky130_fd_pr__res_high_po W=0.35 L=1080
XMKD  KG   KG   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror input, L 1 for matching
XMKS  K    KG   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 1:8, 13 to 22 uA from K during the kick

* three PMOS diodes from VCC set the kick at 4.2 V
XMKF1 KF1  KF1  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ W 20: 18 to 19 uA at about 1 V each, K down to 0.4 to 0.9 V at 4.2 V
XMKF2 KF2  KF2  KF1  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMKF3 K    K    KF2  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror cut, latched for the rest of the kick once the diodes conduct
* Fighting the diodes, the mirror took 50 pC a turn-off from VNEG at 4.2 V
* after the pump had stopped, and the pump's negative-side switches were then
* forward biased 0.55 V at the next close. The latch cuts the feed at the
* bottom of the fall, and N3 or GAP clears it.
XMKFC KZ   KF1  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of XMKF1 into 2.15 Mohm: trips once the diodes carry about 1 uA
XRKZ  KZ   GND  GND  sky130_fd_pr__res_high_po W=0.35 L=2150
XMKZN KZB  KZ   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMKZP KZB  KZ   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKZK KZ   KZB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak keeper, L 1, so N3 or GAP overrides it
XMKZ1 KZ   N3   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ resets, W 2 against the keeper
XMKZ2 KZ   GAP  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GND-gated clamp, K no lower than about -1.1 V
* An S edge during a kick drags K down through the capacitor, and this clamp
* supplies it from GND, so K stays at least 0.6 V above VNEG and the mirror's
* drain is never forward biased. It sets the kick at 2.0 V.
XMKC  GND  GND  K    VNEG sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W 8: 14 to 15 uA from GND at K of -1.05 to -1.14 V at 2.0 V

* soft pull-up outside the pulse
* K rises through 100 kohm at the pulse end, in about 150 ns. A fast rise
* lifted P 1 V over S, and the step that S took through the drain junctions
* reached OUT as a 30 uA spike 1.3 us after CTRL fell. With ON low and no
* pulse, K stays soft, so P can follow a fast S edge through the capacitor.
XMP10 KR   KB   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRK   KR   K    GND  sky130_fd_pr__res_high_po W=0.35 L=100

* K held stiff from ON rising until the fire
* With K soft, a fast fall of S dragged K down through the capacitor, and a
* fire before K recovered lost up to 2.3 V of the kick.
XMP11 K    DB   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* refresh pull-up for the gap
* 22 kohm gives a rise of about 35 ns, slow enough to keep the step into OUT
* under 10 uA and fast enough to finish within the gap.
XMKR  KRF  GAPB VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ W 40, so XRKR sets the rise
XRKR  KRF  K    GND  sky130_fd_pr__res_high_po W=0.35 L=24

* ----------------------------------------------------------------------------
* second pull-up, its gate held below S for the whole pulse
* ----------------------------------------------------------------------------

* A kick moves P once, by a step that K's swing bounds, and K then holds P
* through the coupling capacitor. An S fall that outlasts the kick takes that
* margin back at the slew rate of S. PV is a DC level below S instead: a sink
* to GND pulls it down to three diodes below S for the whole pulse, so it
* follows an S fall for as long as the fall lasts. With no coupling capacitor
* on PV, the sink takes it 4.3 V below S within 50 ns of the fire at ss -20 C
* and 2.0 V. PV cannot go below GND, so below S of about 2 V the kicked
* pull-up does the work.
XMPV  G    PV   S    S    sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ W 60, as XMPU: G and its compensation capacitor within 0.1 us
XMV1  V1   V1   S    S    sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ gate clamp, VSG of XMPV 4.3 V at ss -20 C and 2.0 V; W 10 for the sink's 50 uA at most
XMV2  V2   V2   V1   S    sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as XMV1
XMV3  PV   PV   V2   S    sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as XMV1
XRPV  S    PV   GND  sky130_fd_pr__res_high_po W=0.35 L=1000  $ 1 Mohm, as XRP, returns PV to S after the pulse
* lock, from the same Q as XML, so PV stays at S while ON is high
* W 4, as PV carries only XMPV's gate. At W 40 its gate let Q follow a fast
* S edge on the open switch, so XML no longer held XMPU: 4.61 V against
* 3.91 V of VSG at ss -20 C and 4.2 V, IN stepped 9 V in 10 ns 0.3 us after
* CTRL (the edge bench).
XMLV  PV   Q    S    S    sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W 4, see above

* PV sink, on from the fire to the pulse end (KB)
* A Widlar source: 14 uA at ss -20 C and 2.0 V, 48 uA at ff 85 C and 4.2 V,
* taken from S only while the pulse lasts. The output is W 8: at W 64 its
* gate-drain overlap coupled VB's fall into PV at low S and forward biased
* PV 0.5 V to the p-well.
XRVB  KB   VB   GND  sky130_fd_pr__res_high_po W=0.35 L=200  $ 200 kohm feed, 4 to 16 uA
XMVB  VB   VB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2  L=2 ad=0.58  as=0.58  pd=4.58   ps=4.58  $ input, as the lock sink's XMNB
XMVS  PV   VB   VS   GND  sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W 8 with XRVS sets 14 to 48 uA and keeps the overlap on PV small
XRVS  VS   GND  GND  sky130_fd_pr__res_high_po W=0.69 L=10  $ about 4.7 kohm of degeneration
* While ON is high, an S edge couples through XMVS into VB, and at W 1 this
* switch holds VB at GND. Gated by ON and not by the pulse, so VB falls
* through the 200 kohm at the pulse end rather than at once, which coupled PV
* 0.5 V below GND at low S.
XMVR  VB   ON   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size

* ----------------------------------------------------------------------------
* S floor, on for the slew window and the turn-off
* ----------------------------------------------------------------------------

* Until G has fallen a threshold below S, the gate and the compensation
* capacitor draw their charge from S, and at VIN 0.1 V only the drain
* junctions of the switch could resupply it, taking S 0.4 to 0.5 V below GND.
* This NMOS supplies it from VCC instead. Its gate sits one replica threshold
* above GND, so it holds S near GND and is off once S is above about 0.3 V.
* It is enabled only around the edges, because at VIN 0.1 V a floor left on
* would push its standing current into the electrode.
XMFL  VCC  SB   S    GND  sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 ad=29 as=29 pd=200.58 ps=200.58

* replica bias, 12 uA at 2.0 V, 34 uA at 4.2 V
* 100 kohm keeps SB's rise under 30 ns, because a re-close with VNEG still
* charged starts to pull G down within 30 ns of ON. With its drain at VCC the
* floor carries more than the 2.5 width ratio: at S = 0 V, 46 uA at ss -20 C
* and 2.0 V, 0.3 mA at ff 85 C and 4.2 V.
XRF   FEN  SB   GND  sky130_fd_pr__res_high_po W=0.35 L=100
XMFB  SB   SB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFR  SB   FENB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1  L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable, WIN or the turn-off interval (ON low and E still high)
* Covering the turn-off too keeps S up when ON falls in the slew window, while
* the pull-down still runs for the shifter's release delay.
XMG1  NA   ONB  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2  NA   E    VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3  NA   ONB  NAS  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4  NAS  E    GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WINB falls at once and rises through 850 kohm and 0.2 pF, so the floor
* outlasts the window by about 120 ns at any supply. The slew pull-down runs
* on for the shifter's release delay after WIN falls, and at low S its current
* comes through the stack from S; with an idle current generator that took S
* 0.2 V below GND at ff 85 C and 4.2 V when the floor stopped with WIN.
XMG5  WINB WIN  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRG6  VCC  WINB GND  sky130_fd_pr__res_high_po W=0.35 L=850
XCG6  WINB GND  sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMG7  FEN  WINB VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG8  FEN  NA   VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG9  FEN  WINB FS   GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG10 FS   NA   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 30 fF holds the stack node, because NA falling while WIN is high kicked FS
* up to 0.6 V below GND through XMG10's gate
XCFS  FS   GND  sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XMG11 FENB FEN  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG12 FENB FEN  VCC  VCC  sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wurgate_tie
