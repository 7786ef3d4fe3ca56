* FIRE position against the ring-node coincidence with mismatch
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
set wr_singlescale
set wr_vecnames
let half = supply/2
let fast_lap = 14*fast_stage
let launch_at = 0.3e-9
let edge = 100e-12
let errors = 0
compose order values 1 3 5 0 2 4 6
let skew = vector(8)*0
let residues = vector(12)*0
let k = 0
let i = 0
let node = 0
let clock_node = 0
let slow_rise = 0
let fast_rise = 0
let store_at = 0
let store_delay = 0
let rise_index = 0
let slow_first = 0
let slow_last = 0
let fast_first = 0
let fast_last = 0
let slow_lap = 0
let lsb = 0
let residue = 0
let comparisons = 0
let delay = 0
let stop_at = 0
let read_at = 0
let fire_at = 0
let position = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let case = 0

* launch both rings together and take the lead of every comparison of laps 0 and 1
echo "fire: code $&trim_code, locating the comparisons"
save xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.f0 xcore.f1 xcore.f2 xcore.f3 xcore.f4 xcore.f5 xcore.f6 xdet.tfb5
let stop_at = launch_at + 3.6*fast_lap
tran 20p $&stop_at
let i = 0
while i < 8
  let k = order[i - 7*(i ge 7)]
  let node = k
  set n = "$&node"
  let rise_index = 1 + (i ge 7)
  let slow_rise = -1
  let fast_rise = -1
  meas tran slow_rise when v(xcore.s$n)=$&half rise=$&rise_index
  meas tran fast_rise when v(xcore.f$n)=$&half rise=$&rise_index
  if (slow_rise le 0) | (fast_rise le 0)
    let errors = errors + 1
    echo "fire: FAIL comparison $&i not found"
  end
  let skew[i] = slow_rise - fast_rise
  let i = i + 1
end
let slow_first = -1
let slow_last = -1
let fast_first = -1
let fast_last = -1
let store_at = -1
meas tran slow_first when v(xcore.s1)=$&half rise=1
meas tran slow_last when v(xcore.s1)=$&half rise=3
meas tran fast_first when v(xcore.f1)=$&half rise=1
meas tran fast_last when v(xcore.f1)=$&half rise=3
meas tran store_at when v(xdet.tfb5)=$&half rise=1 td=$&fast_first
if (slow_first le 0) | (slow_last le 0) | (fast_first le 0) | (fast_last le 0) | (store_at le 0)
  let errors = errors + 1
  echo "fire: FAIL ring periods not found"
end
let slow_lap = (slow_last - slow_first)/2
let fast_lap = (fast_last - fast_first)/2
let lsb = (slow_lap - fast_lap)/7
let store_delay = store_at - fast_first
echo "RINGS slow_lap=$&slow_lap fast_lap=$&fast_lap lsb=$&lsb store_delay=$&store_delay"
destroy all

* residues: mid-bin at each of the seven positions, across the old boundary, near a whole lap, under one LSB
let i = 0
while i < 7
  let residues[i] = (skew[i] + skew[i + 1])/2
  let i = i + 1
end
* Every residue past the boundary sweeps its comparisons through it, so three phases a third
* of an LSB apart at half a lap plus 300 ps cover it.
let i = 0
while i < 3
  let residues[7 + i] = slow_lap/2 + 300e-12 + i*lsb/3
  let i = i + 1
end
let residues[10] = slow_lap - store_delay/2
let residues[11] = lsb/2
let cases = 12

* run each residue until FIRE has had time to come
delete all
save xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.f0 xcore.f1 xcore.f2 xcore.f3 xcore.f4 xcore.f5 xcore.f6 fire pos0 pos1 pos2
let case = 0
while case < cases
  let residue = residues[case]
  let comparisons = ceil(residue/lsb)
  if comparisons le 1
    let comparisons = comparisons + ceil(slow_lap/lsb)
  end
  let delay = launch_at + residue
  alter @vef[pulse] = [ 0 $&supply $&delay $&edge $&edge 1u 2u ]
  let stop_at = delay + (comparisons + 18)*fast_lap/7 + 0.3e-9
  echo "fire: case $&case, residue $&residue s"
  tran 20p $&stop_at
  let fire_at = -1
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  meas tran fire_at when v(fire)=$&half rise=1
  let read_at = stop_at - 20e-12
  meas tran bit0 find v(pos0) at=$&read_at
  meas tran bit1 find v(pos1) at=$&read_at
  meas tran bit2 find v(pos2) at=$&read_at
  if (bit0 lt -0.5) | (bit1 lt -0.5) | (bit2 lt -0.5)
    let errors = errors + 1
    echo "fire: FAIL POS not read in case $&case"
  end
  let position = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half)
  set table = case$&case
  wrdata $table v(xcore.s0) v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4) v(xcore.s5) v(xcore.s6) v(xcore.f0) v(xcore.f1) v(xcore.f2) v(xcore.f3) v(xcore.f4) v(xcore.f5) v(xcore.f6) v(fire)
  echo "CASE $&case residue=$&residue fire=$&fire_at position=$&position launch=$&delay stop=$&stop_at"
  destroy all
  let case = case + 1
end

if errors eq 0
  echo "fire: PASS"
else
  echo "fire: FAIL $&errors errors"
end
.endc
.end
