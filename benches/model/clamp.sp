* ----------------------------------------------------------------------------
* clamp.sp  diode stack voltage against current, compensation capacitance
* ----------------------------------------------------------------------------

* S at 9 V, the stack current forced into G
Vcc     vcc     0   {vdd}
Vneg    vneg    0   {-vdd}
Vs      s       0   9
Vpd     pd      0   0
Vg      g       gi  0
Ig      gi      0   dc 10u ac 1
XCL     s   g   pd  vcc 0 vneg         wurgate_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tcorner = $temp

* stack at the corner temperature and 40 C off it
foreach offset 0 40
  let shift = $offset
  if $tcorner > 60
    let shift = -$offset
  end
  let temperature = $tcorner + shift
  set tsim = "$&temperature"
  option temp=$tsim
  dc Ig 2u 60u 1u
  let stack = v(s) - v(g)
  let current = i(Vg)
  let copy = -i(Vs) - i(Vg)
  let vcc_current = -i(Vcc)
  let vneg_current = i(Vneg)
  wrdata clamp_dc_$offset current stack copy vcc_current vneg_current
  echo "clamp_temp_$offset = $tsim"
end
option temp=$tcorner

* G to S capacitance at 10 uA, from the admittance at 1 MHz
ac lin 1 1meg 1meg
let admittance = -1/v(g)
let c_gs = imag(admittance)/(2*pi*1meg)
echo "clamp_c_gs = $&c_gs"
.endc
.end
