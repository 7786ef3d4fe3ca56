* Arbiter lead sweep and registered decision at the ring nodes
.option klu
.option method=gear
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/ring_slow.spice
.include ../../circuits/ring_fast.spice
.include ../../circuits/tapbuf.spice
.include ../../circuits/trim_dac.spice
.include ../../circuits/arbiter.spice
.param vsupply=1.8
.param code=12
.temp 27
.csparam supply={vsupply}

* slow ring node, driven and loaded as in the core
* The extra 2 fF on the driving node stands for the arbiter pin that every ring node carries.
.subckt slow_node in node tap vbn vdd vss
xdrive1 in vdd pre vbn vdd vss ring_slow_stage
xdrive2 pre vdd node vbn vdd vss ring_slow_stage
xnext node vdd next vbn vdd vss ring_slow_stage
xtap_pre pre pre_buffered vdd vss tapbuf
xtap node buffered vdd vss tapbuf
xdrv buffered vss vss vdd vdd tap sky130_fd_sc_hd__buf_2
xcnt buffered vss vss vdd vdd count sky130_fd_sc_hd__buf_2
cw_pre pre vss 4f
cw_node node vss 2f
cw_next next vss 10f
cw_pre_buffered pre_buffered vss 8f
cw_buffered buffered vss 3f
.ends slow_node

* fast ring node, the same without the footer
.subckt fast_node in node tap vdd vss
xdrive1 in vdd pre vdd vss ring_fast_stage
xdrive2 pre vdd node vdd vss ring_fast_stage
xnext node vdd next vdd vss ring_fast_stage
xtap_pre pre pre_buffered vdd vss tapbuf
xtap node buffered vdd vss tapbuf
xdrv buffered vss vss vdd vdd tap sky130_fd_sc_hd__buf_2
xcnt buffered vss vss vdd vdd count sky130_fd_sc_hd__buf_2
cw_pre pre vss 4f
cw_node node vss 2f
cw_next next vss 10f
cw_pre_buffered pre_buffered vss 8f
cw_buffered buffered vss 3f
.ends fast_node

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

* stage inputs and CLR_N through 50 ohm with 100 ps edges
* The control loop sets the edge times with alter. It starts the store clock 4 t_f after B, with t_f
* measured on the B chain, so the clock's ring-like node rises 4 t_f after node B.
vsa sa 0 pulse(0 {vsupply} 0.2n 100p 100p 2n 20n)
vsb sb 0 pulse(0 {vsupply} 0.5n 100p 100p 3.5n 20n)
vsc sc 0 pulse(0 {vsupply} 0.8n 100p 100p 10n 20n)
vclr clr_src 0 pwl(0 0 0.2n 0 0.3n {vsupply})
rsa sa sa_in 50
rsb sb sb_in 50
rsc sc sc_in 50
rclr clr_src clr_n 50

* ring-like nodes: A slow, B fast, C the store tap k+4
xnode_a sa_in a ts vbn vdd 0 slow_node
xnode_b sb_in b tf vdd 0 fast_node
xnode_c sc_in c tc vdd 0 fast_node

* arbiter on the nodes
xarb a b a_first b_first vdd 0 arbiter
xload_a a_first 0 0 vdd vdd a_load sky130_fd_sc_hd__inv_1

* detect store path: tap buffer, grant and slow-tap gates, set flops
* G is the coincidence gate with the previous comparison's B held low, so gq reads B AND S.
xtb_b tf 0 0 vdd vdd tfb_b sky130_fd_sc_hd__clkbuf_1
xtb_c tc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
xgate_s ts 0 0 0 vdd vdd sd sky130_fd_sc_hd__or2_1
xgate_b b_first 0 0 0 vdd vdd bd sky130_fd_sc_hd__or2_1
xstore_s clk sd clr_n 0 0 vdd vdd sq sqn sky130_fd_sc_hd__dfsbp_1
xstore_b clk bd clr_n 0 0 vdd vdd bq bqn sky130_fd_sc_hd__dfsbp_1
xbalance clk 0 clr_n 0 0 vdd vdd balance_q balance_qn sky130_fd_sc_hd__dfrbp_1
xcompare clk 0 0 0 vdd vdd compare_clock sky130_fd_sc_hd__nor2_1
xcoincide bqn sqn 0 0 0 vdd vdd gq sky130_fd_sc_hd__nor3_1

.control
set num_threads=1
option klu

* declare the loop vectors
* Vectors made before the first tran live in the constants plot, so they survive destroy all
* and every later let updates them there.
let vh = supply/2
let v10 = 0.1*supply
let v90 = 0.9*supply
let edge = 100e-12
let start = 0.5e-9
let fall_a = 2.5e-9
let fall_b = 4.0e-9
let period = 20e-9
let stop_at = 5.0e-9
let decide_at = 2.4e-9
let idle_at = 4.9e-9
let skew = 0
let fast_stage = 0
let low = 0
let high = 0
let threshold = 0
let k = 0
let ld = 0
let ta = 0
let tc = 0
let width_a = 0
let width_b = 0
let tpa = 0
let tpb = 0

* find the skew between the two chains with A far ahead, and t_f on the B chain
echo "progress: chain skew"
let ld = 300e-12
let ta = start - ld
let width_a = fall_a - ta
let width_b = fall_b - start
alter @vsa[pulse] = [ 0 $&supply $&ta $&edge $&edge $&width_a $&period ]
alter @vsb[pulse] = [ 0 $&supply $&start $&edge $&edge $&width_b $&period ]
tran 5p 1.5n
let tpa = -1
let tpb = -1
let tpre = -1
let tnext = -1
meas tran tpa when v(a)=$&vh rise=1
meas tran tpb when v(b)=$&vh rise=1
meas tran tpre when v(xnode_b.pre)=$&vh fall=1
meas tran tnext when v(xnode_b.next)=$&vh fall=1
let skew = tpb - tpa - ld
let fast_stage = (tnext - tpre)/2
let tc = start + 4*fast_stage
alter @vsc[pulse] = [ 0 $&supply $&tc $&edge $&edge 10e-9 $&period ]
echo "SKEW chain=$&skew tpa=$&tpa tpb=$&tpb tpre=$&tpre tnext=$&tnext stage=$&fast_stage"
destroy all

* bisect the arbiter's own threshold at the nodes
echo "progress: bisecting the arbiter threshold"
let low = -30e-12
let high = 30e-12
let k = 0
while k < 18
  let ld = 0.5*(low + high)
  let ta = start - ld + skew
  let width_a = fall_a - ta
  alter @vsa[pulse] = [ 0 $&supply $&ta $&edge $&edge $&width_a $&period ]
  tran 5p 2.45n
  let decb = -1
  meas tran decb find v(b_first) at=2.4n
  echo "ARB lead=$&ld decb=$&decb"
  if decb > vh
    let low = ld
  else
    let high = ld
  end
  destroy all
  let k = k + 1
end
let threshold = 0.5*(low + high)
echo "THRESHOLD arbiter=$&threshold"

* bisect the registered flips of B and G
foreach bit bq gq
  echo "progress: bisecting the registered threshold of $bit"
  let low = -60e-12
  let high = 30e-12
  let k = 0
  while k < 18
    let ld = 0.5*(low + high)
    let ta = start - ld + skew
    let width_a = fall_a - ta
    alter @vsa[pulse] = [ 0 $&supply $&ta $&edge $&edge $&width_a $&period ]
    tran 5p 2.45n
    let stored = -1
    meas tran stored find v($bit) at=2.4n
    echo "REG $bit lead=$&ld stored=$&stored"
    if stored > vh
      let low = ld
    else
      let high = ld
    end
    destroy all
    let k = k + 1
  end
  let flip = 0.5*(low + high)
  echo "THRESHOLD registered_$bit=$&flip"
end

* sweep the lead about the threshold
compose offsets values (-300e-12) (-100e-12) (-20e-12) (-10e-12) (-5e-12) (-2e-12) (-1e-12) (-0.5e-12) 0.5e-12 1e-12 2e-12 5e-12 10e-12 20e-12 100e-12 300e-12
let npoints = length(offsets)
echo "progress: lead sweep, $&npoints points"
let k = 0
while k < npoints
  let ld = threshold + offsets[k]
  let ta = start - ld + skew
  let width_a = fall_a - ta
  alter @vsa[pulse] = [ 0 $&supply $&ta $&edge $&edge $&width_a $&period ]
  tran 5p $&stop_at
  let tpa = -1
  let tpb = -1
  let tpc = -1
  let tclk = -1
  let tga = -1
  let tgb = -1
  let trise = -1
  let tfall_a = -1
  let thand = -1
  let deca = -1
  let decb = -1
  let maxa = -1
  let maxb = -1
  let rqb = -1
  let rqg = -1
  let hand_a = -1
  let hand_b = -1
  let idle_a = -1
  let idle_b = -1
  meas tran tpa when v(a)=$&vh rise=1
  meas tran tpb when v(b)=$&vh rise=1
  meas tran tpc when v(c)=$&vh rise=1
  meas tran tclk when v(clk)=$&vh rise=1
  meas tran tga when v(a_first)=$&vh rise=1
  meas tran tgb when v(b_first)=$&vh rise=1
  meas tran trise trig v(b) val=$&v10 rise=1 targ v(b) val=$&v90 rise=1
  meas tran tfall_a when v(a)=$&vh fall=1
  meas tran deca find v(a_first) at=$&decide_at
  meas tran decb find v(b_first) at=$&decide_at
  meas tran maxa max v(a_first) from=0 to=$&decide_at
  meas tran maxb max v(b_first) from=0 to=$&decide_at
  meas tran rqb find v(bq) at=$&decide_at
  meas tran rqg find v(gq) at=$&decide_at
  let hand_at = fall_b - 0.2e-9
  meas tran hand_a find v(a_first) at=$&hand_at
  meas tran hand_b find v(b_first) at=$&hand_at
  meas tran idle_a find v(a_first) at=$&idle_at
  meas tran idle_b find v(b_first) at=$&idle_at
  if deca > vh
    meas tran thand when v(b_first)=$&vh rise=1 td=$&tfall_a
  end
  echo "POINT lead=$&ld tpa=$&tpa tpb=$&tpb tpc=$&tpc tclk=$&tclk tga=$&tga tgb=$&tgb trise=$&trise tfall_a=$&tfall_a thand=$&thand deca=$&deca decb=$&decb maxa=$&maxa maxb=$&maxb rqb=$&rqb rqg=$&rqg hand_a=$&hand_a hand_b=$&hand_b idle_a=$&idle_a idle_b=$&idle_b"
  destroy all
  let k = k + 1
end

* hand the grant from B to A, with B falling first
echo "progress: hand-over from B"
let ld = threshold - 100e-12
let ta = start - ld + skew
let width_a = fall_b - ta
let width_b = fall_a - start
alter @vsa[pulse] = [ 0 $&supply $&ta $&edge $&edge $&width_a $&period ]
alter @vsb[pulse] = [ 0 $&supply $&start $&edge $&edge $&width_b $&period ]
tran 5p $&stop_at
let tfall_b = -1
let thand = -1
let decb = -1
let hand_a = -1
meas tran decb find v(b_first) at=$&decide_at
meas tran tfall_b when v(b)=$&vh fall=1
meas tran thand when v(a_first)=$&vh rise=1 td=$&tfall_b
let hand_at = fall_b - 0.2e-9
meas tran hand_a find v(a_first) at=$&hand_at
echo "HANDOVER from_b lead=$&ld decb=$&decb tfall_b=$&tfall_b thand=$&thand hand_a=$&hand_a"
.endc
.end
