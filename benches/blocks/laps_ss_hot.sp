* Lap counter testbench, ss_hot

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.param vdd = 1.71
.param tf = 80p
.param edge = 60p
.include laps_common.sp
.end
