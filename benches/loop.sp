* ----------------------------------------------------------------------------
* loop.sp  clamp loop gain, broken at PD by current injection
* ----------------------------------------------------------------------------
.include spice/wurgate.sp

* Closed switch in the slew window, where the loop acts: both driver inputs
* high and the pump replaced by its settled level. The loop is broken at PD, where the clamp's sink, a
* high-impedance current output, meets the driver's bias node. The clamp side
* is held at AC ground and its current is read against 1 A injected on the
* driver side, so the loop gain is the sink current over the injected one.
Vcc     vcc     0   {vdd}
Vneg    vneg    0   {-vdd}
Vdrv    drv     0   0
Vbst    bst     0   0
Von     on      0   {vdd}
Vgen    gen     0   9
Rgen    gen     in  10
Rload   out     0   1k

XSW     in  out g  s                   wurgate_switch
XCL     s   g   pd_clamp vcc 0 vneg    wurgate_clamp
XDR     g   pd_drv  drv  bst  vneg 0 vcc  wurgate_driver
XTIE    s   g   on  0   vcc 0 vneg     wurgate_tie

Lbreak  pd_clamp pd_drv 1G
Cbreak  pd_clamp probe  1
Vprobe  probe   0   0
Iinj    0       pd_drv dc 0 ac 1

.control
set num_threads=1
let pm_min = 360
foreach level 9 5 1
  alter vgen dc = $level
  ac dec 40 1k 10G
  let loop_gain = -i(Vprobe)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac gain_dc find gain_db at=1k
  meas ac phase_dc find phase_deg at=1k
  echo "gain_dc_vin$level = $&gain_dc"

  * Near VIN 1 V the copy path may have too little headroom for any gain. With
  * no unity crossing the loop cannot ring, and no margin is read for it.
  if gain_dc > 0
    meas ac f_unity when gain_db=0 fall=1
    meas ac phase_unity find phase_deg at=f_unity
    let pm = 180 + phase_unity
    echo "pm_vin$level = $&pm"
    if pm < pm_min
      let pm_min = pm
    end
  else
    echo "no unity crossing at VIN $level V"
  end
end
echo "pm_deg = $&pm_min"
.endc
.end
