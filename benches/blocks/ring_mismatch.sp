* Ring stage delays with device mismatch
.option klu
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
.temp 27
.param vdd=1.8
.param code=12
.param tstop=11n
.csparam supply={vdd}
.csparam trim_code={code}
.csparam stop_time={tstop}

vdd vdd 0 {vdd}
vss vss 0 0

* trim code through 50 ohm
vt0 d0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rt0 d0 t0 50
rt1 d1 t1 50
rt2 d2 t2 50
rt3 d3 t3 50
rt4 d4 t4 50
xdac t0 t1 t2 t3 t4 vbn vdd vss trim_dac

* FREE through 50 ohm with a 100 ps edge into the qualifier's launch gates
vfree free_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
rfree free_src free 50
xlaunch_s vss free vss vss vdd vdd en_s sky130_fd_sc_hd__or2_2
xlaunch_f vss free vss vss vdd vdd en_f sky130_fd_sc_hd__or2_2

xcore en_s en_f vbn cs0 cf0 ts0 ts1 ts2 ts3 ts4 ts5 ts6 tf0 tf1 tf2 tf3 tf4 tf5 tf6 ff0 ff1 ff2 ff3 ff4 ff5 ff6 vdd vss core

* detect tap buffers on the fast taps
xtb0 tf0 vss vss vdd vdd tfb0 sky130_fd_sc_hd__clkbuf_1
xtb1 tf1 vss vss vdd vdd tfb1 sky130_fd_sc_hd__clkbuf_1
xtb2 tf2 vss vss vdd vdd tfb2 sky130_fd_sc_hd__clkbuf_1
xtb3 tf3 vss vss vdd vdd tfb3 sky130_fd_sc_hd__clkbuf_1
xtb4 tf4 vss vss vdd vdd tfb4 sky130_fd_sc_hd__clkbuf_1
xtb5 tf5 vss vss vdd vdd tfb5 sky130_fd_sc_hd__clkbuf_1
xtb6 tf6 vss vss vdd vdd tfb6 sky130_fd_sc_hd__clkbuf_1

* one gate on the counter taps, the slow taps and the grants
xlcs cs0 vss vss vdd vdd lcs sky130_fd_sc_hd__inv_1
xlcf cf0 vss vss vdd vdd lcf sky130_fd_sc_hd__inv_1
xls0 ts0 vss vss vdd vdd ls0 sky130_fd_sc_hd__inv_1
xls1 ts1 vss vss vdd vdd ls1 sky130_fd_sc_hd__inv_1
xls2 ts2 vss vss vdd vdd ls2 sky130_fd_sc_hd__inv_1
xls3 ts3 vss vss vdd vdd ls3 sky130_fd_sc_hd__inv_1
xls4 ts4 vss vss vdd vdd ls4 sky130_fd_sc_hd__inv_1
xls5 ts5 vss vss vdd vdd ls5 sky130_fd_sc_hd__inv_1
xls6 ts6 vss vss vdd vdd ls6 sky130_fd_sc_hd__inv_1
xlg0 ff0 vss vss vdd vdd lg0 sky130_fd_sc_hd__inv_1
xlg1 ff1 vss vss vdd vdd lg1 sky130_fd_sc_hd__inv_1
xlg2 ff2 vss vss vdd vdd lg2 sky130_fd_sc_hd__inv_1
xlg3 ff3 vss vss vdd vdd lg3 sky130_fd_sc_hd__inv_1
xlg4 ff4 vss vss vdd vdd lg4 sky130_fd_sc_hd__inv_1
xlg5 ff5 vss vss vdd vdd lg5 sky130_fd_sc_hd__inv_1
xlg6 ff6 vss vss vdd vdd lg6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option klu
let first = 3
let laps = 4
let errors = 0
echo "mismatch: code $&trim_code, laps $&first to 6 at every node"
save xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.f0 xcore.f1 xcore.f2 xcore.f3 xcore.f4 xcore.f5 xcore.f6 vbn
tran 2p $&stop_time
let half = supply/2
let vb = v(vbn)[0]
echo "mismatch: VBN $&vb V"

* stage k rises after node k-1 falls and falls after it rises, stage 0 follows node 6
* Node 0 falls first at launch, so its fall of lap n is fall n+1.
foreach ring s f
  let k = 0
  while k < 7
    let previous = k - 1 + 7*(k eq 0)
    set node = "$&k"
    set before = "$&previous"
    let rise_sum = 0
    let fall_sum = 0
    let n = first
    while n < first + laps
      let fall_index = n + (k eq 0)
      let node_rise = -1
      let node_fall = -1
      let before_rise = -1
      let before_fall = -1
      meas tran node_rise when v(xcore.$ring$node)=$&half rise=$&n
      meas tran node_fall when v(xcore.$ring$node)=$&half fall=$&fall_index
      meas tran before_rise when v(xcore.$ring$before)=$&half rise=$&n
      meas tran before_fall when v(xcore.$ring$before)=$&half fall=$&n
      let rise_delay = node_rise - before_fall
      let fall_delay = node_fall - before_rise
      if (node_rise le 0) | (node_fall le 0) | (before_rise le 0) | (before_fall le 0) | (rise_delay le 0) | (fall_delay le 0)
        let errors = errors + 1
        echo "mismatch: FAIL no edge pair for $ring stage $node in lap $&n"
      end
      let rise_sum = rise_sum + rise_delay
      let fall_sum = fall_sum + fall_delay
      let n = n + 1
    end
    let rise_ps = rise_sum/laps*1e12
    let fall_ps = fall_sum/laps*1e12
    let mean_ps = (rise_ps + fall_ps)/2
    echo "STAGE $ring $node $&rise_ps $&fall_ps $&mean_ps"
    let k = k + 1
  end
end

* periods over the same laps at node 0
foreach ring s f
  let start = -1
  let finish = -1
  let last = first + laps
  meas tran start when v(xcore.{$ring}0)=$&half rise=$&first
  meas tran finish when v(xcore.{$ring}0)=$&half rise=$&last
  if (start le 0) | (finish le start)
    let errors = errors + 1
    echo "mismatch: FAIL no period at node $ring 0"
  end
  let period_$ring = (finish - start)/laps*1e12
end
let lsb = (period_s - period_f)/7
echo "PERIOD $&period_s $&period_f $&lsb"

if errors eq 0
  echo "mismatch: PASS"
else
  echo "mismatch: FAIL $&errors errors"
end
.endc
.end
