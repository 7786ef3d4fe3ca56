* Coincidence detect testbench body
.option klu

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/detect.spice

.param tslow = {tf + 10p}
.param interval = 0.11n
.param launch_fast = 2n
.param launch_slow = {launch_fast - interval}
.param stop_time = 20n
.param setup_offset = 1n
.csparam vsupply = {vdd}
.csparam tfast = {tf}
.csparam tslow_v = {tslow}
.csparam launch_fast_v = {launch_fast}
.csparam interval_v = {interval}

vdd vdd 0 {vdd}
vss vss 0 0

* clear, then release before launch
vclr clr_src 0 pwl(0 0 1n 0 {1n + edge} {vdd})
rclr clr_src clr_n 50
varm arm_src 0 {vdd}
rarm arm_src arm 50

* ring taps
* Node k rises 2(i+1) stage delays after launch, with i its place in the order 1 3 5 0 2 4 6, and is high for seven.
* Nodes 0 2 4 6 rest high, so their first edge is the fall seven stage delays before that rise.
vtf0 tf0_src 0 pulse({vdd} 0 {launch_fast + 1*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})
vtf1 tf1_src 0 pulse(0 {vdd} {launch_fast + 2*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})
vtf2 tf2_src 0 pulse({vdd} 0 {launch_fast + 3*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})
vtf3 tf3_src 0 pulse(0 {vdd} {launch_fast + 4*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})
vtf4 tf4_src 0 pulse({vdd} 0 {launch_fast + 5*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})
vtf5 tf5_src 0 pulse(0 {vdd} {launch_fast + 6*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})
vtf6 tf6_src 0 pulse({vdd} 0 {launch_fast + 7*tf - edge/2} {edge} {edge} {7*tf - edge} {14*tf})

vts0 ts0_src 0 pulse({vdd} 0 {launch_slow + 1*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})
vts1 ts1_src 0 pulse(0 {vdd} {launch_slow + 2*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})
vts2 ts2_src 0 pulse({vdd} 0 {launch_slow + 3*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})
vts3 ts3_src 0 pulse(0 {vdd} {launch_slow + 4*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})
vts4 ts4_src 0 pulse({vdd} 0 {launch_slow + 5*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})
vts5 ts5_src 0 pulse(0 {vdd} {launch_slow + 6*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})
vts6 ts6_src 0 pulse({vdd} 0 {launch_slow + 7*tslow - edge/2} {edge} {edge} {7*tslow - edge} {14*tslow})

rtf0 tf0_src tf0 50
rtf1 tf1_src tf1 50
rtf2 tf2_src tf2 50
rtf3 tf3_src tf3 50
rtf4 tf4_src tf4 50
rtf5 tf5_src tf5 50
rtf6 tf6_src tf6 50

rts0 ts0_src ts0 50
rts1 ts1_src ts1 50
rts2 ts2_src ts2 50
rts3 ts3_src ts3 50
rts4 ts4_src ts4 50
rts5 ts5_src ts5 50
rts6 ts6_src ts6 50

* arbiters, NAND mutex with the fast tap on the A side
* Arbiters 0 2 4 6 start with the grant on the slow side, the case that the seen flops must cover.
xma0 tf0_src mb0 vss vss vdd vdd ma0 sky130_fd_sc_hd__nand2_1
xmb0 ts0_src ma0 vss vss vdd vdd mb0 sky130_fd_sc_hd__nand2_1
xmo0 ma0 vss vss vdd vdd ff0 sky130_fd_sc_hd__inv_1
xma1 tf1_src mb1 vss vss vdd vdd ma1 sky130_fd_sc_hd__nand2_1
xmb1 ts1_src ma1 vss vss vdd vdd mb1 sky130_fd_sc_hd__nand2_1
xmo1 ma1 vss vss vdd vdd ff1 sky130_fd_sc_hd__inv_1
xma2 tf2_src mb2 vss vss vdd vdd ma2 sky130_fd_sc_hd__nand2_1
xmb2 ts2_src ma2 vss vss vdd vdd mb2 sky130_fd_sc_hd__nand2_1
xmo2 ma2 vss vss vdd vdd ff2 sky130_fd_sc_hd__inv_1
xma3 tf3_src mb3 vss vss vdd vdd ma3 sky130_fd_sc_hd__nand2_1
xmb3 ts3_src ma3 vss vss vdd vdd mb3 sky130_fd_sc_hd__nand2_1
xmo3 ma3 vss vss vdd vdd ff3 sky130_fd_sc_hd__inv_1
xma4 tf4_src mb4 vss vss vdd vdd ma4 sky130_fd_sc_hd__nand2_1
xmb4 ts4_src ma4 vss vss vdd vdd mb4 sky130_fd_sc_hd__nand2_1
xmo4 ma4 vss vss vdd vdd ff4 sky130_fd_sc_hd__inv_1
xma5 tf5_src mb5 vss vss vdd vdd ma5 sky130_fd_sc_hd__nand2_1
xmb5 ts5_src ma5 vss vss vdd vdd mb5 sky130_fd_sc_hd__nand2_1
xmo5 ma5 vss vss vdd vdd ff5 sky130_fd_sc_hd__inv_1
xma6 tf6_src mb6 vss vss vdd vdd ma6 sky130_fd_sc_hd__nand2_1
xmb6 ts6_src ma6 vss vss vdd vdd mb6 sky130_fd_sc_hd__nand2_1
xmo6 ma6 vss vss vdd vdd ff6 sky130_fd_sc_hd__inv_1
.ic v(ma0)={vdd} v(mb0)=0 v(ma2)={vdd} v(mb2)=0 v(ma4)={vdd} v(mb4)=0 v(ma6)={vdd} v(mb6)=0

* CLOSED tied to FIRE, the earliest the lap counters can close
xdut ts0 ts1 ts2 ts3 ts4 ts5 ts6 tf0 tf1 tf2 tf3 tf4 tf5 tf6 ff0 ff1 ff2 ff3 ff4 ff5 ff6 arm clr_n fire pos0 pos1 pos2 qarm fire vdd vss detect

* loads: four lap-counter gates and the control input on FIRE, decoder on POS, qualifier on QARM
xlf0 fire vss vss vss vdd vdd lf0 sky130_fd_sc_hd__nor2_1
xlf1 fire vss vss vss vdd vdd lf1 sky130_fd_sc_hd__nor2_1
xlf2 fire vss vss vss vdd vdd lf2 sky130_fd_sc_hd__nor2_1
xlf3 fire vss vss vss vdd vdd lf3 sky130_fd_sc_hd__nor2_1
xlc fire vss vss vdd vdd lc sky130_fd_sc_hd__inv_1
xlp0 pos0 vss vss vdd vdd lp0 sky130_fd_sc_hd__buf_1
xlp1 pos1 vss vss vdd vdd lp1 sky130_fd_sc_hd__buf_1
xlp2 pos2 vss vss vdd vdd lp2 sky130_fd_sc_hd__buf_1
xlq0 qarm vss vss vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 qarm vss vss vdd vdd lq1 sky130_fd_sc_hd__inv_1

* setup test flop, a coincidence flop with its clock and data gates
vsd sd_src 0 pwl(0 {vdd} {1.8n - setup_offset - edge/2} {vdd} {1.8n - setup_offset + edge/2} 0)
vsc sc_src 0 pwl(0 {vdd} {1.8n - edge/2} {vdd} {1.8n + edge/2} 0)
xsdg sd_src vss vss vss vdd vdd sd sky130_fd_sc_hd__nor2_1
xscg sc_src vss vss vss vdd vdd sc sky130_fd_sc_hd__nor2_1
xsf sc sd clr_n vss vss vdd vdd sq sky130_fd_sc_hd__dfrtp_1
xsl sq vss vss vdd vdd sl sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let half = vsupply/2
let lsb = 2*(tslow_v - tfast)
let lap_slow = 14*tslow_v
let errors = 0

* find the setup time of the coincidence flop by bisection
* A data edge passes when clock-to-Q stays within 10% of its value with 1 ns of setup.
echo "detect: setup bisection on the coincidence flop"
save sc sd sq
alterparam launch_fast = 1u
let low = -0.2n
let high = 0.6n
let tcq_nominal = 0
let trial = 0
while trial < 10
  if trial eq 0
    let offset = 1n
  else
    let offset = (low + high)/2
  end
  alterparam setup_offset = $&offset
  reset
  tran 2p 2.6n 0 5p
  let clock_at = -1
  let q_at = -1
  meas tran clock_at when v(sc)=half rise=1
  meas tran q_at when v(sq)=half rise=1
  set run_plot = $curplot
  setplot const
  let tcq = {$run_plot}.q_at - {$run_plot}.clock_at
  if trial eq 0
    let tcq_nominal = tcq
  end
  let pass = ({$run_plot}.clock_at gt 0) & (tcq gt 0) & (tcq le 1.1*tcq_nominal)
  if trial gt 0
    if pass
      let high = offset
    else
      let low = offset
    end
  end
  let trial = trial + 1
end
let setup_time = high
echo "detect: coincidence flop setup $&setup_time s, clock-to-Q $&tcq_nominal s"

* run each interval and find FIRE
compose intervals values 0.11e-9 0.51e-9 2.25e-9 4.89e-9
save tf0 tf1 tf2 tf3 tf4 tf5 tf6 ts0 ts1 ts2 ts3 ts4 ts5 ts6 fire pos0 pos1 pos2 qarm xdut.cclk0 xdut.cclk1 xdut.cclk2 xdut.cclk3 xdut.cclk4 xdut.cclk5 xdut.cclk6 xdut.cd0 xdut.cd1 xdut.cd2 xdut.cd3 xdut.cd4 xdut.cd5 xdut.cd6 xdut.tfb0 xdut.tfb1 xdut.tfb2 xdut.tfb3 xdut.tfb4 xdut.tfb5 xdut.tfb6
alterparam launch_fast = 2n
alterparam setup_offset = 1n
let run = 0
while run < 4
  let delta = intervals[run]

  * expected comparison from the slow lead modulo one slow lap
  let residue = delta - lap_slow*floor(delta/lap_slow)
  let n_expect = floor(residue/lsb)
  let k_expect = 2*n_expect + 1 - 7*floor((2*n_expect + 1)/7)
  let rise_count = floor(n_expect/7) + 1
  let stop = 2n + 2*tfast*(n_expect + 1) + 30*tfast + 3n
  set node = "$&k_expect"
  echo "detect: interval $&delta s, expecting comparison $&n_expect at node $node"
  alterparam interval = $&delta
  reset
  tran 5p $&stop 0 10p

  * FIRE, POS and latency from the coincidence fast edge
  * The compare clock 15 stage delays after the coincidence edge is the first one later than 8.
  let fire_at = -1
  let edge_at = -1
  let qarm_at = -1
  let clock_at = -1
  let data_at = -1
  let data_change = -1
  meas tran fire_at when v(fire)=half rise=1
  meas tran edge_at when v(tf$node)=half rise=$&rise_count
  meas tran qarm_at when v(qarm)=half fall=1
  let clock_after = edge_at + 8*tfast
  meas tran clock_at when v(xdut.cclk$node)=half rise=1 td=$&clock_after
  meas tran data_at when v(xdut.cd$node)=half rise=1 td=$&edge_at
  meas tran data_change when v(xdut.cd$node)=half fall=1 td=$&clock_at
  let last = length(time) - 1
  let pos = (pos0[last] gt half) + 2*(pos1[last] gt half) + 4*(pos2[last] gt half)
  set run_plot = $curplot
  setplot const
  let fire_at = {$run_plot}.fire_at
  let edge_at = {$run_plot}.edge_at
  let pos = {$run_plot}.pos
  let latency = fire_at - edge_at
  let latency_comparisons = latency/(2*tfast)
  let slack = {$run_plot}.clock_at - {$run_plot}.data_at
  let setup_margin = slack - setup_time
  let hold_window = {$run_plot}.data_change - {$run_plot}.clock_at
  let qarm_delay = {$run_plot}.qarm_at - fire_at
  echo "detect: position $&pos, latency $&latency s or $&latency_comparisons comparisons, QARM $&qarm_delay s after FIRE"
  echo "detect: coincidence flop data $&slack s before its clock, setup margin $&setup_margin s, data holds $&hold_window s after the clock"
  if (fire_at lt 0) | (edge_at lt 0) | (pos ne k_expect) | (latency lt 15*tfast) | (latency ge 29*tfast)
    let errors = errors + 1
    echo "detect: FAIL interval $&delta s, FIRE not at comparison $&n_expect"
  else
    echo "detect: interval $&delta s, FIRE at comparison $&n_expect, position $&pos"
  end
  if ({$run_plot}.data_at lt 0) | (slack lt 0) | (setup_margin lt 0) | (hold_window lt 0) | ({$run_plot}.qarm_at lt fire_at)
    let errors = errors + 1
    echo "detect: FAIL setup, hold or QARM order at the coincidence"
  end
  let run = run + 1
end

if errors eq 0
  echo "detect: PASS"
else
  echo "detect: FAIL $&errors errors"
end
.endc
