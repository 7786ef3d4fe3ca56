* Control testbench, tt
.option klu

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param period = 5n
.param edge = 100p
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/control.spice
.csparam vsupply = {vdd}
.csparam clock_period = {period}
.csparam first_edge = 2.5n

* the DUT has its own supply so that its current can be read alone
vdut vdd_dut 0 {vdd}
vbench vdd 0 {vdd}
vss vss 0 0

* CLK at 200 MHz, rising at 2.5 ns plus whole periods
vclk clk_src 0 pulse(0 {vdd} 2.5n {edge} {edge} {period/2 - edge} {period})
rclk clk_src clk 50

* reset at start and once during a conversion
vrst rst_src 0 pwl(0 0 12.2n 0 12.3n {vdd} 262.2n {vdd} 262.3n 0 272.2n 0 272.3n {vdd})
rrst rst_src rst_n 50

* START events: normal, timeout, normal, none, reset during conversion, in FREE, after FREE
vstart start_src 0 pwl(0 0 31.3n 0 31.4n {vdd} 32.3n {vdd} 32.4n 0
+ 101.3n 0 101.4n {vdd} 102.3n {vdd} 102.4n 0
+ 181.3n 0 181.4n {vdd} 182.3n {vdd} 182.4n 0
+ 251.3n 0 251.4n {vdd} 252.3n {vdd} 252.4n 0
+ 411.3n 0 411.4n {vdd} 412.3n {vdd} 412.4n 0
+ 451.3n 0 451.4n {vdd} 452.3n {vdd} 452.4n 0)
rstart start_src start 50

* STOP events: normal, none, normal, fast ring alone, in FREE, after FREE
vstop stop_src 0 pwl(0 0 32.0n 0 32.1n {vdd} 33.0n {vdd} 33.1n 0
+ 182.0n 0 182.1n {vdd} 183.0n {vdd} 183.1n 0
+ 221.3n 0 221.4n {vdd} 222.3n {vdd} 222.4n 0
+ 412.0n 0 412.1n {vdd} 413.0n {vdd} 413.1n 0
+ 452.0n 0 452.1n {vdd} 453.0n {vdd} 453.1n 0)
rstop stop_src stop 50

* coincidence events for the two normal conversions, the fast ring alone, in FREE and after FREE
vhit hit_src 0 pwl(0 0 40.7n 0 40.8n {vdd} 41.7n {vdd} 41.8n 0
+ 188.1n 0 188.2n {vdd} 189.1n {vdd} 189.2n 0
+ 225.1n 0 225.2n {vdd} 226.1n {vdd} 226.2n 0
+ 418.1n 0 418.2n {vdd} 419.1n {vdd} 419.2n 0
+ 458.1n 0 458.2n {vdd} 459.1n {vdd} 459.2n 0)
rhit hit_src hit 50

* FREE from 401.2 ns to 438.2 ns, between CLK edges
vfree free_src 0 pwl(0 0 401.15n 0 401.25n {vdd} 438.15n {vdd} 438.25n 0)
rfree free_src free 50

* stand-ins for the qualifier and detect
* Each launch holds from its edge until FIRE or ARM drops QARM, FREE raises both launches, and FIRE
* holds from the hit until CLR_N falls, as the real blocks do.
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xqarm fire arm vss vss vdd vdd qarm sky130_fd_sc_hd__and2b_1
xlaunch_s start tie_hi qarm vss vss vdd vdd shot_s sky130_fd_sc_hd__dfrtp_1
xlaunch_f stop tie_hi qarm vss vss vdd vdd shot_f sky130_fd_sc_hd__dfrtp_1
xgate_s shot_s free vss vss vdd vdd launch_s sky130_fd_sc_hd__or2_2
xgate_f shot_f free vss vss vdd vdd launch_f sky130_fd_sc_hd__or2_2
xfire hit tie_hi clr_n vss vss vdd vdd fire sky130_fd_sc_hd__dfrtp_1

xdut clk rst_n free fire launch_s launch_f arm clr_n done ready valid vdd_dut vss control

* loads: about 50 reset pins on CLR_N, detect and qualifier on ARM
xlc0 clr_n vss vss vdd vdd lc0 sky130_fd_sc_hd__inv_4
xlc1 clr_n vss vss vdd vdd lc1 sky130_fd_sc_hd__inv_4
xlc2 clr_n vss vss vdd vdd lc2 sky130_fd_sc_hd__inv_4
xlc3 clr_n vss vss vdd vdd lc3 sky130_fd_sc_hd__inv_4
xlc4 clr_n vss vss vdd vdd lc4 sky130_fd_sc_hd__inv_4
xlc5 clr_n vss vss vdd vdd lc5 sky130_fd_sc_hd__inv_4
xlc6 clr_n vss vss vdd vdd lc6 sky130_fd_sc_hd__inv_4
xlc7 clr_n vss vss vdd vdd lc7 sky130_fd_sc_hd__inv_4
xlc8 clr_n vss vss vdd vdd lc8 sky130_fd_sc_hd__inv_4
xlc9 clr_n vss vss vdd vdd lc9 sky130_fd_sc_hd__inv_4
xlc10 clr_n vss vss vdd vdd lc10 sky130_fd_sc_hd__inv_4
xlc11 clr_n vss vss vdd vdd lc11 sky130_fd_sc_hd__inv_4
xla0 arm vss vss vdd vdd la0 sky130_fd_sc_hd__inv_2
xla1 arm vss vss vdd vdd la1 sky130_fd_sc_hd__inv_2
xld done vss vss vdd vdd ld sky130_fd_sc_hd__inv_1
xlr ready vss vss vdd vdd lr sky130_fd_sc_hd__inv_1
xlv valid vss vss vdd vdd lv sky130_fd_sc_hd__inv_1

.control
set num_threads=1
echo "control: running reset, conversion, timeout, conversion, fast ring alone, reset during conversion, idle, FREE, conversion"
save clk rst_n free fire launch_s launch_f arm clr_n done ready valid vdut#branch
tran 10p 490n 0 20p
let half = vsupply/2
let errors = 0

* FIRE to DONE and READY, first conversion
let fire1 = -1
let done1 = -1
let done1_end = -1
let ready1 = -1
let clr1 = -1
let clr1_end = -1
let arm1 = -1
let arm1_end = -1
meas tran fire1 when v(fire)=half rise=1
meas tran done1 when v(done)=half rise=1
meas tran done1_end when v(done)=half fall=1
meas tran clr1 when v(clr_n)=half fall=1
meas tran clr1_end when v(clr_n)=half rise=2
meas tran arm1 when v(arm)=half fall=1
meas tran arm1_end when v(arm)=half rise=2
meas tran ready1 when v(ready)=half rise=2
let valid1 = -1
meas tran valid1 find v(valid) at=$&done1_end
let edge_after_fire = ceil((fire1 - first_edge)/clock_period)
let done_edge = floor((done1 - first_edge)/clock_period)
let ready_edge = floor((ready1 - first_edge)/clock_period)
let fire_to_done_edges = done_edge - edge_after_fire + 1
let fire_to_ready_edges = ready_edge - edge_after_fire + 1
let fire_to_done_cycles = (done1 - fire1)/clock_period
let fire_to_ready_cycles = (ready1 - fire1)/clock_period
let done_width = (done1_end - done1)/clock_period
let clear_width = (clr1_end - clr1)/clock_period
let arm_width = (arm1_end - arm1)/clock_period
print fire_to_done_edges fire_to_ready_edges fire_to_done_cycles fire_to_ready_cycles done_width clear_width arm_width valid1
if (fire_to_ready_edges gt 5) | (fire1 lt 0) | (ready1 lt fire1)
  let errors = errors + 1
  echo "control: FAIL FIRE to READY over 5 cycles"
end
if (abs(done_width - 1) gt 0.1) | (abs(clear_width - 1) gt 0.1) | (abs(arm_width - 1) gt 0.1)
  let errors = errors + 1
  echo "control: FAIL DONE, clear or ARM not exactly one cycle"
end
if (valid1 lt half) | (clr1 lt done1_end - 1n)
  let errors = errors + 1
  echo "control: FAIL VALID low at the first DONE, or clear before DONE ended"
end

* timeout, LAUNCH with no FIRE
let launch2 = -1
let done2 = -1
let ready2 = -1
let valid2 = -1
let done2_end = -1
let ready2_fall = -1
meas tran launch2 when v(launch_s)=half rise=2
meas tran done2 when v(done)=half rise=2
meas tran done2_end when v(done)=half fall=2
meas tran ready2_fall when v(ready)=half fall=2
meas tran ready2 when v(ready)=half rise=3
meas tran valid2 find v(valid) at=$&done2_end
let launch_edge = ceil((launch2 - first_edge)/clock_period)
let launch_to_done_edges = floor((done2 - first_edge)/clock_period) - launch_edge + 1
let launch_to_ready_edges = floor((ready2 - first_edge)/clock_period) - launch_edge + 1
let launch_to_ready_low_edges = floor((ready2_fall - first_edge)/clock_period) - launch_edge + 1
print launch_to_ready_low_edges launch_to_done_edges launch_to_ready_edges valid2
if (valid2 gt half) | (done2 lt launch2) | (launch_to_done_edges ne 14)
  let errors = errors + 1
  echo "control: FAIL timeout sequence"
end

* second conversion sets VALID again
let done3 = -1
let done3_end = -1
let valid3 = -1
let fire3 = -1
let ready3 = -1
meas tran fire3 when v(fire)=half rise=2
meas tran done3 when v(done)=half rise=3
meas tran done3_end when v(done)=half fall=3
meas tran ready3 when v(ready)=half rise=4
meas tran valid3 find v(valid) at=$&done3_end
let fire3_to_ready_edges = floor((ready3 - first_edge)/clock_period) - ceil((fire3 - first_edge)/clock_period) + 1
print fire3_to_ready_edges valid3
if (valid3 lt half) | (fire3_to_ready_edges gt 5)
  let errors = errors + 1
  echo "control: FAIL second conversion"
end

* FIRE with the fast ring alone leaves VALID low
let fire4 = -1
let done4 = -1
let done4_end = -1
let valid4 = -1
let ready4 = -1
meas tran fire4 when v(fire)=half rise=3
meas tran done4 when v(done)=half rise=4
meas tran done4_end when v(done)=half fall=4
meas tran ready4 when v(ready)=half rise=5
meas tran valid4 find v(valid) at=$&done4_end
let fire4_to_ready_edges = floor((ready4 - first_edge)/clock_period) - ceil((fire4 - first_edge)/clock_period) + 1
print fire4_to_ready_edges valid4
if (valid4 gt half) | (done4 lt fire4) | (fire4 lt 0) | (fire4_to_ready_edges gt 5) | (ready4 gt 250n)
  let errors = errors + 1
  echo "control: FAIL fast ring alone"
end

* reset during a conversion
let during_reset = 0
meas tran during_reset max v(arm) from=264n to=272n
let r_ready = 0
let r_clr = 0
let r_done = 0
let r_valid = 0
meas tran r_ready max v(ready) from=264n to=272n
meas tran r_clr max v(clr_n) from=264n to=272n
meas tran r_done max v(done) from=264n to=272n
meas tran r_valid max v(valid) from=264n to=272n
let ready_after = -1
let arm_after = -1
meas tran ready_after find v(ready) at=280n
meas tran arm_after find v(arm) at=280n
print during_reset r_ready r_clr r_done r_valid ready_after arm_after
if (during_reset gt 0.2) | (r_ready gt 0.2) | (r_clr gt 0.2) | (r_done gt 0.2) | (r_valid gt 0.2) | (ready_after lt half) | (arm_after lt half)
  let errors = errors + 1
  echo "control: FAIL reset"
end

* supply current, idle and busy
let idle_current = 0
let busy_current = 0
meas tran idle_current avg vdut#branch from=292.5n to=392.5n
meas tran busy_current avg vdut#branch from=102.5n to=152.5n
let idle_power = -idle_current*vsupply
let busy_power = -busy_current*vsupply
print idle_power busy_power
if (busy_power gt 0.3m) | (idle_power gt 0.3m) | (idle_power le 0)
  let errors = errors + 1
  echo "control: FAIL CLK-driven power"
end

* FREE holds every output low, with launches and a hit inside it
let f_done = 1
let f_valid = 1
let f_ready = 1
let f_arm = 1
let f_clr = 1
let launch_in_free = 0
meas tran f_done max v(done) from=402n to=438.2n
meas tran f_valid max v(valid) from=402n to=438.2n
meas tran f_ready max v(ready) from=402n to=438.2n
meas tran f_arm max v(arm) from=402n to=438.2n
meas tran f_clr max v(clr_n) from=402n to=438.2n
meas tran launch_in_free min v(launch_s) from=402n to=438.2n
print f_done f_valid f_ready f_arm f_clr launch_in_free
if (f_done gt 0.2) | (f_valid gt 0.2) | (f_ready gt 0.2) | (f_arm gt 0.2) | (f_clr gt 0.2) | (launch_in_free lt half)
  let errors = errors + 1
  echo "control: FAIL FREE"
end

* re-arm on the first edge after FREE falls, then a conversion
let free_fall = -1
let ready5 = -1
let fire6 = -1
let done6_end = -1
let valid6 = -1
let ready6 = -1
meas tran free_fall when v(free)=half fall=1
meas tran ready5 when v(ready)=half rise=1 td=438.2n
meas tran fire6 when v(fire)=half rise=1 td=440n
meas tran done6_end when v(done)=half fall=1 td=440n
meas tran ready6 when v(ready)=half rise=2 td=438.2n
meas tran valid6 find v(valid) at=$&done6_end
let free_to_ready_edges = floor((ready5 - first_edge)/clock_period) - ceil((free_fall - first_edge)/clock_period) + 1
let fire6_to_ready_edges = floor((ready6 - first_edge)/clock_period) - ceil((fire6 - first_edge)/clock_period) + 1
print free_to_ready_edges fire6_to_ready_edges valid6
if (free_to_ready_edges ne 1) | (fire6_to_ready_edges gt 5) | (fire6 lt 0) | (valid6 lt half)
  let errors = errors + 1
  echo "control: FAIL re-arm or conversion after FREE"
end

if errors eq 0
  echo "control: PASS"
else
  echo "control: FAIL $&errors errors"
end
.endc
.end
