* ----------------------------------------------------------------------------
* driver.sp  hold and slew pull-down current against VCC
* ----------------------------------------------------------------------------

* G held 5 V above GND, VNEG at -VCC, DRV high (GND)
Vcc     vcc     0   2.0
Vneg    vneg    0   -2.0
Vdrv    drv     0   0
Vbst    bst     0   -2.0
Vg      g       0   5
XDR     g   pd  drv bst vneg 0 vcc     wurgate_driver

.control
set num_threads=1

* start: VNEG where the slew pull-down reaches half its current, G at 0.1 V
alter vbst dc = 0
alter vg dc = 0.1
dc Vneg 0 -2.0 -0.01
let pull = -i(Vg)
let half = 0.5*pull[length(pull) - 1]
meas dc start when pull=$&half cross=1
echo "driver_start = $&start"
alter vbst dc = -2.0
alter vneg dc = -2.0

foreach supply 2.0 2.5 3.0 3.6 4.2
  alter vcc dc = $supply
  alter vneg dc = -$supply
  alter vbst dc = -$supply
  alter vg dc = 5
  op
  let hold = -i(Vg)
  let hold_vneg = i(Vneg)
  echo "driver_hold_$supply = $&hold"
  echo "driver_vneg_$supply = $&hold_vneg"
  alter vbst dc = 0
  op
  let slew = -i(Vg)
  echo "driver_slew_$supply = $&slew"

  * floor: G 50 mV above VNEG in hold
  alter vbst dc = -$supply
  alter vg dc = 0.05 - $supply
  op
  let floor = -i(Vg)
  echo "driver_floor_$supply = $&floor"
end
.endc
.end
