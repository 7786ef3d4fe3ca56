* Coincidence detect testbench, tt

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param tf = 60p
.param edge = 40p
.include detect_common.sp
.end
