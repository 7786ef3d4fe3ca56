* Node-to-decision offset of the seven positions with mismatch
.option klu
.option method=gear
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param MC_MM_SWITCH=1
.option seed=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/ring_slow.spice
.include ../../circuits/ring_fast.spice
.include ../../circuits/tapbuf.spice
.include ../../circuits/arbiter.spice
.include ../../circuits/trim_dac.spice
.include ../../circuits/core.spice
.include ../../circuits/detect.spice
.temp 27
.param vsupply=1.8
.param code=12
.param tfast=67p
.csparam supply={vsupply}
.csparam fast_stage={tfast}
.csparam trim_code={code}

vdd vdd 0 {vsupply}

* trim code through 50 ohm
vt0 d0 0 {vsupply*(floor(code/1) - 2*floor(code/2))}
vt1 d1 0 {vsupply*(floor(code/2) - 2*floor(code/4))}
vt2 d2 0 {vsupply*(floor(code/4) - 2*floor(code/8))}
vt3 d3 0 {vsupply*(floor(code/8) - 2*floor(code/16))}
vt4 d4 0 {vsupply*(floor(code/16) - 2*floor(code/32))}
rt0 d0 t0 50
rt1 d1 t1 50
rt2 d2 t2 50
rt3 d3 t3 50
rt4 d4 t4 50
xdac t0 t1 t2 t3 t4 vbn vdd 0 trim_dac

* launches, ARM and CLR_N through 50 ohm with 100 ps edges
* The control loop moves the fast launch with alter, which keeps the mismatch draw of the run.
ves es_src 0 pulse(0 {vsupply} 0.3n 100p 100p 1u 2u)
vef ef_src 0 pulse(0 {vsupply} 0.3n 100p 100p 1u 2u)
varm arm_src 0 {vsupply}
vclr clr_src 0 pwl(0 0 0.15n 0 0.25n {vsupply})
res es_src en_s 50
ref ef_src en_f 50
rarm arm_src arm 50
rclr clr_src clr_n 50

* core and detect as in the converter
xcore en_s en_f vbn cs0 cf0 ts0 ts1 ts2 ts3 ts4 ts5 ts6 tf0 tf1 tf2 tf3 tf4 tf5 tf6 ff0 ff1 ff2 ff3 ff4 ff5 ff6 vdd 0 core
* CLOSED tied to FIRE, the earliest the lap counters can close
xdet ts0 ts1 ts2 ts3 ts4 ts5 ts6 tf0 tf1 tf2 tf3 tf4 tf5 tf6 ff0 ff1 ff2 ff3 ff4 ff5 ff6 arm clr_n fire pos0 pos1 pos2 qarm fire vdd 0 detect

* lap counter inputs on the counter taps
xinv_s cs0 0 0 vdd vdd cs0_n sky130_fd_sc_hd__inv_1
xlatch_s vdd cs0 0 0 vdd vdd open_s sky130_fd_sc_hd__dlxtn_1
xgate_s cs0 open_s 0 0 vdd vdd clk_s sky130_fd_sc_hd__and2_1
xinv_f cf0 0 0 vdd vdd cf0_n sky130_fd_sc_hd__inv_1
xlatch_f vdd cf0 0 0 vdd vdd open_f sky130_fd_sc_hd__dlxtn_1
xgate_f cf0 open_f 0 0 vdd vdd clk_f sky130_fd_sc_hd__and2_1

* next stages on FIRE, POS and QARM
xlf0 fire 0 0 vdd vdd lf0 sky130_fd_sc_hd__inv_1
xlf1 fire 0 0 vdd vdd lf1 sky130_fd_sc_hd__inv_1
xlp0 pos0 0 0 vdd vdd lp0 sky130_fd_sc_hd__buf_1
xlp1 pos1 0 0 vdd vdd lp1 sky130_fd_sc_hd__buf_1
xlp2 pos2 0 0 vdd vdd lp2 sky130_fd_sc_hd__buf_1
xlq qarm 0 0 vdd vdd lq sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu

* declare the loop vectors
* Vectors made before the first tran live in the constants plot, so they survive destroy all
* and every later let updates them there.
let half = supply/2
let fast_lap = 14*fast_stage
let launch_at = 0.3e-9
let edge = 100e-12
* The bracket is in launch shift against lap 1 of the locate run. The node lead near a tie
* came out 7 to 12 ps above that shift, which the bracket allows for.
let lead_low = -20e-12
let lead_high = 4e-12
let steps = 4
let errors = 0
compose order values 1 3 5 0 2 4 6
let skew = vector(7)*0
let done_at = vector(7)*0
let k = 0
let i = 0
let node = 0
let clock_node = 0
let step = 0
let low = 0
let high = 0
let target = 0
let stop_at = 0
let sample_at = 0
let lead = 0
let lead_fast = 0
let lead_slow = 0
let seen_fast = 0
let seen_slow = 0
let bit = 0
let skew_now = 0
let slow_rise = 0
let fast_rise = 0
let store_at = 0
let stored = 0
let delay = 0

* locate lap 1 of every node with both rings launched together
echo "offset: code $&trim_code, locating lap 1 of every node"
save xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.f0 xcore.f1 xcore.f2 xcore.f3 xcore.f4 xcore.f5 xcore.f6 xdet.tfb0 xdet.tfb1 xdet.tfb2 xdet.tfb3 xdet.tfb4 xdet.tfb5 xdet.tfb6
let stop_at = launch_at + 3.5*fast_lap
tran 10p $&stop_at
let i = 0
while i < 7
  let k = order[i]
  let node = k
  set n = "$&node"
  let clock_node = k + 4 - 7*(k ge 3)
  set c = "$&clock_node"
  let slow_rise = -1
  let fast_rise = -1
  let store_at = -1
  meas tran slow_rise when v(xcore.s$n)=$&half rise=2
  meas tran fast_rise when v(xcore.f$n)=$&half rise=2
  meas tran store_at when v(xdet.tfb$c)=$&half rise=1 td=$&fast_rise
  if (slow_rise le 0) | (fast_rise le 0) | (store_at le fast_rise)
    let errors = errors + 1
    echo "offset: FAIL lap 1 of node $n not found"
  end
  let skew[k] = slow_rise - fast_rise
  let done_at[k] = store_at + 0.7*fast_lap
  let lead = fast_rise - slow_rise
  let clock_after = store_at - fast_rise
  echo "LOCATE $n lead=$&lead store_after_fast=$&clock_after"
  let i = i + 1
end
destroy all

* bisect the lead at which each stored B_k flips
let i = 0
while i < 7
  let k = order[i]
  let node = k
  set n = "$&node"
  let clock_node = k + 4 - 7*(k ge 3)
  set c = "$&clock_node"
  echo "offset: position $n"
  delete all
  save xcore.s$n xcore.f$n xdet.tfb$c xdet.bq$n
  let low = lead_low
  let high = lead_high
  let seen_fast = 0
  let seen_slow = 0
  let lead_fast = 0
  let lead_slow = 0
  let step = 0
  while step < steps
    let target = (low + high)/2
    let skew_now = skew[k]
    let delay = launch_at + skew_now + target
    alter @vef[pulse] = [ 0 $&supply $&delay $&edge $&edge 1u 2u ]
    let stop_at = done_at[k] + skew_now + target + 50e-12
    tran 10p $&stop_at
    let slow_rise = -1
    let fast_rise = -1
    let store_at = -1
    let stored = -1
    meas tran slow_rise when v(xcore.s$n)=$&half rise=2
    meas tran fast_rise when v(xcore.f$n)=$&half rise=2
    meas tran store_at when v(xdet.tfb$c)=$&half rise=1 td=$&fast_rise
    let sample_at = store_at + 0.7*fast_lap
    meas tran stored find v(xdet.bq$n) at=$&sample_at
    if (slow_rise le 0) | (fast_rise le 0) | (store_at le fast_rise) | (stored lt -0.5) | (sample_at ge stop_at)
      let errors = errors + 1
      echo "offset: FAIL measure missing at position $n, step $&step"
    end
    let lead = fast_rise - slow_rise
    let bit = stored gt half
    echo "STEP $n $&step target=$&target lead=$&lead stored=$&stored"
    if bit
      let seen_fast = 1
      let lead_fast = lead
      let low = target
    else
      let seen_slow = 1
      let lead_slow = lead
      let high = target
    end
    destroy all
    let step = step + 1
  end
  if (seen_fast eq 0) | (seen_slow eq 0)
    let errors = errors + 1
    echo "offset: FAIL position $n does not flip inside the lead bracket"
  end
  let flip = (lead_fast + lead_slow)/2
  echo "FLIP $n $&flip $&lead_fast $&lead_slow"
  let i = i + 1
end

if errors eq 0
  echo "offset: PASS"
else
  echo "offset: FAIL $&errors errors"
end
.endc
.end
