* ----------------------------------------------------------------------------
* tie.sp  current the closed tie takes from S
* ----------------------------------------------------------------------------

* ON high, G held 3 V below S
Vcc     vcc     0   {vdd}
Von     on      0   {vdd}
Vneg    vneg    0   {-vdd}
Vs      s       0   9
Eg      g       gx  s 0 1
Vsg     gx      0   -3
XTIE    s   g   on  0   vcc 0 vneg     wurgate_tie

.control
set num_threads=1
foreach level 1.0 9.0
  alter vs dc = $level
  op
  let from_s = -i(Vs)
  let to_g = i(Vsg)
  echo "tie_$level = $&from_s $&to_g"
end
.endc
.end
