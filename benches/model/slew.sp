* ----------------------------------------------------------------------------
* slew.sp  gate slew from S toward VNEG with VNEG settled
* ----------------------------------------------------------------------------

* vsup comes from the model. ON high, IN and OUT at 0.1 V, both driver inputs
* rise from VNEG to GND at 0.1 us as the shifters would.
Vcc     vcc     0   {vsup}
Vneg    vneg    0   {-vsup}
Vdrv    drv     0   pwl(0 {-vsup}  0.1u {-vsup}  0.105u 0)
Vbst    bst     0   pwl(0 {-vsup}  0.1u {-vsup}  0.105u 0)
Von     on      0   {vsup}
Vwin    win     0   pwl(0 0  0.1u 0  0.105u {vsup})
Vin     in_s    0   0.1
Rin     in_s    in  10
Rload   out     0   1k

XSW     in  out g  s                   wurgate_switch
XCL     s   g   pd  vcc 0 vneg         wurgate_clamp
XDR     g   pd  drv bst vneg 0 vcc     wurgate_driver
XTIE    s   g   on  win vcc 0 vneg     wurgate_tie

.control
set num_threads=1
tran 1n 1.1u
let vsg = v(s) - v(g)
foreach level 0.5 1.0 1.5 2.0
  meas tran t_$level when vsg=$level rise=1
  let delay = t_$level - 0.1u
  echo "slew_$level = $&delay"
end
.endc
.end
