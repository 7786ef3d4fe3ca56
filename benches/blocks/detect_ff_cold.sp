* Coincidence detect testbench, ff_cold

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vdd = 1.89
.param tf = 45p
.param edge = 30p
.include detect_common.sp
.end
