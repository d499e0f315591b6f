* ----------------------------------------------------------------------------
* switch.sp  switch channel, series terms, gate charge and noise
* ----------------------------------------------------------------------------

* closed, 30 mA from IN to OUT, gate held VSG below S
Vin     in      0   1.0
Iout    out     0   30m
Eg      g       gx  s 0 1
Vsg     gx      0   -3
XSW     in out g s  wurgate_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tcorner = $temp

* channel and series terms, at the corner temperature and 40 C off it
foreach offset 0 40
  let shift = $offset
  if $tcorner > 60
    let shift = -$offset
  end
  let temperature = $tcorner + shift
  set tsim = "$&temperature"
  option temp=$tsim
  dc Vsg -5.0 -1.6 0.1
  let vsg = -v(gx)
  let ron = (v(in) - v(out))/30m
  let wiring = (v(in) - v(xsw.da) + v(xsw.sa) - v(xsw.sb) + v(xsw.db) - v(out))/30m
  wrdata switch_dc_$offset vsg ron wiring
  echo "switch_temp_$offset = $tsim"
end
option temp=$tcorner
.endc
.end
