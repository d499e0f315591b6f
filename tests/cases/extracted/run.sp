* run at tt, 4.2 V, 27 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.temp 27
.param vdd=4.2
.include cells.spice
Vcc     vcc     0       {vdd}
Vneg    vneg_s  0       {-vdd}
Rneg    vneg_s  vneg    47
Va      a_s     0       pwl(0 0  1u 0  1.002u {vdd}  3u {vdd}  3.002u 0)
Ra      a_s     a       1k
XDUT    a y yb vcc 0 vneg shifter_cut
.control
set num_threads=1
tran 0.5n 4u
write core_shifter.raw
.endc
.param vdd=4.2
.end
