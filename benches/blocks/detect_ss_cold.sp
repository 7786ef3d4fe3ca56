* Coincidence detect testbench, ss_cold

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd = 1.71
.param tf = 80p
.param edge = 60p
.include detect_common.sp
.end
