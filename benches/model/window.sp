* ----------------------------------------------------------------------------
* window.sp  slew window length after ON rises
* ----------------------------------------------------------------------------

* vsup comes from the model. VNEG is settled, and DRV rises from VNEG to GND
* with ON as the shifter would.
Vcc     vcc     0   {vsup}
Vneg    vneg    0   {-vsup}
Von     on_s    0   pwl(0 0  0.1u 0  0.105u {vsup})
Ron     on_s    on  1k
Vdrv    drv     0   pwl(0 {-vsup}  0.1u {-vsup}  0.105u 0)
Cwin    win     0   20f
XWIN    on  drv win vcc 0 vneg         wurgate_window

.control
set num_threads=1
tran 2n 2.5u
meas tran supply find v(vcc) at=0.1u
let half = 0.5*supply
meas tran t_rise when v(win)=$&half rise=1
meas tran t_fall when v(win)=$&half fall=1
let length = t_fall - t_rise
echo "window_length = $&length"
.endc
.end
