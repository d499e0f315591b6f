* ----------------------------------------------------------------------------
* core_driver.sp  drawn driver pulling the switch gate to VNEG and back
* ----------------------------------------------------------------------------
.include spice/wurgate_switch.sp
.include spice/wurgate_tie.sp

Vcc     vcc     0       {vdd}

* pump output at -VCC behind its reservoir
Vneg    vneg_s  0       {-vdd}
Rneg    vneg_s  vneg    47
Cres    vneg    0       120p

* closed at 9 V from 1.0 to 4.0 us, then at 0.1 V from 7.5 to 10.5 us
Vgen    gen     0       pwl(0 9  6.5u 9  6.6u 0.1  12.5u 0.1)
Rgen    gen     in      10
Rload   out     0       1k

* ON and WIN for the tie. DRV and BST swing from VNEG to GND as the shifters drive
* them, BST for the first 1.2 us of each closing.
Von     on_s    0       pwl(0 0  1u 0  1.002u {vdd}  4u {vdd}  4.002u 0
+                            7.5u 0  7.502u {vdd}  10.5u {vdd}  10.502u 0)
Ron     on_s    on      1k
Vdrv    drv_s   vneg_s  pwl(0 0  1u 0  1.002u {vdd}  4u {vdd}  4.002u 0
+                            7.5u 0  7.502u {vdd}  10.5u {vdd}  10.502u 0)
Rdrv    drv_s   drv     5k
Vbst    bst_s   vneg_s  pwl(0 0  1u 0  1.002u {vdd}  2.2u {vdd}  2.202u 0
+                            7.5u 0  7.502u {vdd}  8.7u {vdd}  8.702u 0)
Rbst    bst_s   bst     5k
Vwin    win_s   0       pwl(0 0  1u 0  1.002u {vdd}  2.2u {vdd}  2.202u 0
+                            7.5u 0  7.502u {vdd}  8.7u {vdd}  8.702u 0)
Rwin    win_s   win     1k

XSW     in  out g  s                wurgate_switch
XTIE    s   g   on win vcc 0 vneg   wurgate_tie
XDRV    g   pd  drv bst vneg 0 vcc  wurgate_driver

.control
set num_threads=1

* every terminal of the driver's devices, for the stress measurement
save v(g) v(s) v(pd) v(drv) v(bst) v(vcc) v(vneg)
save v(xdrv.nc) v(xdrv.nz) v(xdrv.ny) v(xdrv.y2) v(xdrv.h)
tran 0.4n 12.5u
write core_driver.raw
meas tran g_low min v(g)
.endc
.end
