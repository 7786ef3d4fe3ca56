* Lap counter testbench body
.option klu

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/laps.spice

.param tslow = {tf + 10p}
.param lap_fast = {14*tf}
.param lap_slow = {14*tslow}
.param launch_fast = 2n
.param launch_slow = {launch_fast - 0.3n}
.param fire_time = {launch_fast + 64.25*lap_fast}
.param stop_time = {fire_time + 2*lap_fast + 4n}
.param toggle_period = {lap_fast}
.param toggle_start = 1.5n
.param toggle_fire = {toggle_start + 7.75*toggle_period}
.csparam vsupply = {vdd}
.csparam lap_fast_v = {lap_fast}
.csparam lap_slow_v = {lap_slow}
.csparam launch_fast_v = {launch_fast}
.csparam launch_slow_v = {launch_slow}
.csparam fire_time_v = {fire_time}
.csparam stop_time_v = {stop_time}
.csparam toggle_period_v = {toggle_period}
.csparam toggle_stop_v = {toggle_start + 8.5*toggle_period + 3n}

vdd vdd 0 {vdd}
vss vss 0 0

* clear, then release before launch
vclr clr_src 0 pwl(0 0 1n 0 {1n + edge} {vdd})
rclr clr_src clr_n 50

* ring taps, both at rest high, node 0 falls at launch
vts ts_src 0 pulse({vdd} 0 {launch_slow} {edge} {edge} {lap_slow/2 - edge} {lap_slow})
rts ts_src ts0 50
vtf tf_src 0 pulse({vdd} 0 {launch_fast} {edge} {edge} {lap_fast/2 - edge} {lap_fast})
rtf tf_src tf0 50

* stop counting a quarter lap after the 64th fast lap
vfire fire_src 0 pwl(0 0 {fire_time} 0 {fire_time + edge} {vdd})
rfire fire_src fire 50

xdut ts0 tf0 fire clr_n closed nsr0 nsr1 nsr2 nsr3 nsr4 nsr5 nsf0 nsf1 nsf2 nsf3 nsf4 nsf5
+ nfr0 nfr1 nfr2 nfr3 nfr4 nfr5 nff0 nff1 nff2 nff3 nff4 nff5 vdd vss laps

* detect ring-stop gate on CLOSED
xlclosed closed vss vss vdd vdd closed_load sky130_fd_sc_hd__inv_1

* load every count bit with one gate input
xl0 nsr0 vss vss vdd vdd l0 sky130_fd_sc_hd__buf_1
xl1 nsr5 vss vss vdd vdd l1 sky130_fd_sc_hd__buf_1
xl2 nsf0 vss vss vdd vdd l2 sky130_fd_sc_hd__buf_1
xl3 nsf5 vss vss vdd vdd l3 sky130_fd_sc_hd__buf_1
xl4 nfr0 vss vss vdd vdd l4 sky130_fd_sc_hd__buf_1
xl5 nfr5 vss vss vdd vdd l5 sky130_fd_sc_hd__buf_1
xl6 nff0 vss vss vdd vdd l6 sky130_fd_sc_hd__buf_1
xl7 nff5 vss vss vdd vdd l7 sky130_fd_sc_hd__buf_1

* first-stage copy for the toggle limit, eight clock periods of toggle_period
* It repeats the NF_R clock gate and first two flops of laps with two more ripple stages, enough to count eight edges.
vtog tog_src 0 pulse({vdd} 0 {toggle_start} {edge} {edge} {toggle_period/2 - edge} {toggle_period})
rtog tog_src tog 50
vtfire tfire_src 0 pwl(0 0 {toggle_fire} 0 {toggle_fire + edge} {vdd})
rtfire tfire_src tfire 50
xti tog vss vss vdd vdd tog_n sky130_fd_sc_hd__inv_1
xtfn tfire vss vss vdd vdd tfire_n sky130_fd_sc_hd__inv_1
xtg tog tfire_n vss vss vdd vdd tog_clk sky130_fd_sc_hd__dlclkp_1
xt0 tog_clk tn0 clr_n vss vss vdd vdd tq0 tn0 sky130_fd_sc_hd__dfrbp_1
xt1 tn0 tn1 clr_n vss vss vdd vdd tq1 tn1 sky130_fd_sc_hd__dfrbp_1
xt2 tn1 tn2 clr_n vss vss vdd vdd tq2 tn2 sky130_fd_sc_hd__dfrbp_1
xt3 tn2 tn3 clr_n vss vss vdd vdd tq3 tn3 sky130_fd_sc_hd__dfrbp_1
xtl tq0 vss vss vdd vdd tl sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let half = vsupply/2
let errors = 0

* count 64 fast laps
echo "laps: counting 64 fast laps, stop at $&stop_time_v s"
save nsr0 nsr1 nsr2 nsr3 nsr4 nsr5 nsf0 nsf1 nsf2 nsf3 nsf4 nsf5 nfr0 nfr1 nfr2 nfr3 nfr4 nfr5 nff0 nff1 nff2 nff3 nff4 nff5 tf0 xdut.clk_fr xdut.fr_n0
tran 5p $&stop_time_v 0 20p
let last = length(time) - 1
let count_nsr = (nsr0[last] gt half) + 2*(nsr1[last] gt half) + 4*(nsr2[last] gt half) + 8*(nsr3[last] gt half) + 16*(nsr4[last] gt half) + 32*(nsr5[last] gt half)
let count_nsf = (nsf0[last] gt half) + 2*(nsf1[last] gt half) + 4*(nsf2[last] gt half) + 8*(nsf3[last] gt half) + 16*(nsf4[last] gt half) + 32*(nsf5[last] gt half)
let count_nfr = (nfr0[last] gt half) + 2*(nfr1[last] gt half) + 4*(nfr2[last] gt half) + 8*(nfr3[last] gt half) + 16*(nfr4[last] gt half) + 32*(nfr5[last] gt half)
let count_nff = (nff0[last] gt half) + 2*(nff1[last] gt half) + 4*(nff2[last] gt half) + 8*(nff3[last] gt half) + 16*(nff4[last] gt half) + 32*(nff5[last] gt half)
let nfr5_fall = -1
let tf0_rise64 = -1
let clk_at = -1
let q_at = -1
meas tran nfr5_fall when v(nfr5)=half fall=1
meas tran tf0_rise64 when v(tf0)=half rise=64
meas tran clk_at when v(xdut.clk_fr)=half rise=40
meas tran q_at when v(xdut.fr_n0)=half cross=40
set run_plot = $curplot
setplot const

* expected counts, edges before FIRE modulo 64
let edges_ff = floor((fire_time_v - launch_fast_v)/lap_fast_v) + 1
let edges_fr = floor((fire_time_v - launch_fast_v - lap_fast_v/2)/lap_fast_v) + 1
let edges_sf = floor((fire_time_v - launch_slow_v)/lap_slow_v) + 1
let edges_sr = floor((fire_time_v - launch_slow_v - lap_slow_v/2)/lap_slow_v) + 1
let want_nff = edges_ff - 64*floor(edges_ff/64)
let want_nfr = edges_fr - 64*floor(edges_fr/64)
let want_nsf = edges_sf - 64*floor(edges_sf/64)
let want_nsr = edges_sr - 64*floor(edges_sr/64)
let count_nfr = {$run_plot}.count_nfr
let count_nff = {$run_plot}.count_nff
let count_nsr = {$run_plot}.count_nsr
let count_nsf = {$run_plot}.count_nsf
echo "laps: edges before FIRE NF_R $&edges_fr NF_F $&edges_ff NS_R $&edges_sr NS_F $&edges_sf"
echo "laps: counts NF_R $&count_nfr NF_F $&count_nff NS_R $&count_nsr NS_F $&count_nsf"
if (count_nfr ne want_nfr) | (count_nff ne want_nff) | (count_nsr ne want_nsr) | (count_nsf ne want_nsf)
  let errors = errors + 1
  echo "laps: FAIL final counts differ from the edge counts modulo 64"
end

* check that bit 5 of NF_R wrapped on the 64th rising edge
let wrap_delay = {$run_plot}.nfr5_fall - {$run_plot}.tf0_rise64
echo "laps: NF_R bit 5 falls $&wrap_delay s after the 64th rising edge"
if ({$run_plot}.nfr5_fall lt 0) | (wrap_delay lt 0) | (wrap_delay gt 4*lap_fast_v)
  let errors = errors + 1
  echo "laps: FAIL bit 5 of NF_R did not wrap on the 64th rising edge"
end

* clock-to-Q of the first fast flop at the lap rate
let tcq_lap = {$run_plot}.q_at - {$run_plot}.clk_at
echo "laps: first NF_R flop clock-to-Q $&tcq_lap s at the lap rate"
if ({$run_plot}.clk_at lt 0) | (tcq_lap le 0)
  let errors = errors + 1
  echo "laps: FAIL no clock-to-Q measured"
end

* find the shortest toggle period by bisection
* A period passes when the copy counts eight edges and clock-to-Q on the eighth edge stays within 10% of its value at the lap rate.
echo "laps: toggle-limit bisection on the first flop"
save tq0 tq1 tq2 tq3 tog_clk tn0
alterparam launch_fast = 1u
let low = lap_fast_v/2
let high = lap_fast_v
let tcq_nominal = 0
let trial = 0
while trial < 9
  if trial eq 0
    let period = lap_fast_v
  else
    let period = (low + high)/2
  end
  alterparam toggle_period = $&period
  reset
  tran 2p $&toggle_stop_v 0 5p
  let last = length(time) - 1
  let count_now = (tq0[last] gt half) + 2*(tq1[last] gt half) + 4*(tq2[last] gt half) + 8*(tq3[last] gt half)
  let clk8 = -1
  let q8 = -1
  meas tran clk8 when v(tog_clk)=half rise=8
  meas tran q8 when v(tn0)=half rise=4
  set run_plot = $curplot
  setplot const
  let tcq8 = {$run_plot}.q8 - {$run_plot}.clk8
  if trial eq 0
    let tcq_nominal = tcq8
  end
  let pass = ({$run_plot}.count_now eq 8) & ({$run_plot}.clk8 gt 0) & (tcq8 gt 0) & (tcq8 le 1.1*tcq_nominal)
  echo "laps: trial $&trial period $&period clock-to-Q $&tcq8 pass $&pass"
  if trial gt 0
    if pass
      let high = period
    else
      let low = period
    end
  end
  let trial = trial + 1
end
let margin = (lap_fast_v - high)/lap_fast_v
echo "laps: shortest toggle period $&high s against T_F $&lap_fast_v s, margin $&margin"
if margin lt 0.15
  let errors = errors + 1
  echo "laps: FAIL first-flop margin under 15%"
end
if errors eq 0
  echo "laps: PASS"
else
  echo "laps: FAIL $&errors errors"
end
.endc
