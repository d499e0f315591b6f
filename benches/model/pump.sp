* ----------------------------------------------------------------------------
* pump.sp  pump start into the gate load, settled level and supply current
* ----------------------------------------------------------------------------

* vsup, cload and iload come from the model
Vcc     vcc     0   {vsup}
Von     on_s    0   pwl(0 0  0.2u 0  0.205u {vsup})
Ron     on_s    on  1k
Vclk    clk_s   0   pulse(0 {vsup} 0 5n 5n 45n 100n)
Rclk    clk_s   clk 1k

* gate load while the pull-down slews, then the steady pull-down current
Cload   vneg    0   {cload}
Iload   0       vneg {iload}

XPU     clk on  vcc 0 vneg             wurgate_pump

.control
set num_threads=1
tran 2n 3.2u
meas tran supply find v(vcc) at=0.1u
let half = 0.5*supply
meas tran t_on when v(on)=$&half rise=1
foreach share 25 50 75 90
  let level = -$share/100*supply
  meas tran t_$share when v(vneg)=$&level fall=1
  let delay = t_$share - t_on
  echo "pump_start_$share = $&delay"
end
meas tran vneg_final avg v(vneg) from=2.7u to=3.2u
meas tran icc avg i(Vcc) from=2.7u to=3.2u
let supply_current = -icc
echo "pump_vneg = $&vneg_final"
echo "pump_icc = $&supply_current"
.endc
.end
