* Launch offset t_0 from ring-node fits
.option klu
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/qualifier.spice
.include ../../circuits/trim_dac.spice
.include ../../circuits/ring_slow.spice
.include ../../circuits/ring_fast.spice
.include ../../circuits/tapbuf.spice
.include ../../circuits/arbiter.spice
.include ../../circuits/core.spice
.param vsupply=1.8
.param trim0=0 trim1=0 trim2=1 trim3=1 trim4=0
.csparam laps=3
.csparam window=7e-9
.temp 27

.param interval=100p tstart=2n

vdd vdd 0 {vsupply}

* START and STOP through 50 ohm, 100 ps edges
vstart start_src 0 PWL(0 0 {tstart-50p} 0 {tstart+50p} {vsupply})
vstop stop_src 0 PWL(0 0 {tstart+interval-50p} 0 {tstart+interval+50p} {vsupply})
varm arm_src 0 PWL(0 0 0.5n 0 0.6n {vsupply})
vfree free_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rarm arm_src arm 50
rfree free_src free 50

* trim code
vt0 t0_src 0 {trim0*vsupply}
vt1 t1_src 0 {trim1*vsupply}
vt2 t2_src 0 {trim2*vsupply}
vt3 t3_src 0 {trim3*vsupply}
vt4 t4_src 0 {trim4*vsupply}
rt0 t0_src t0 50
rt1 t1_src t1 50
rt2 t2_src t2 50
rt3 t3_src t3 50
rt4 t4_src t4 50

* qualifier, DAC and core as in the top level
xqual start stop arm free launch_s launch_f vdd 0 qualifier
xdac t0 t1 t2 t3 t4 vbn vdd 0 trim_dac
xcore launch_s launch_f vbn cs0 cf0 ts0 ts1 ts2 ts3 ts4 ts5 ts6 tf0 tf1 tf2 tf3 tf4 tf5 tf6 ff0 ff1 ff2 ff3 ff4 ff5 ff6 vdd 0 core

* control catch flops on the launches
xcatch_s launch_s vdd vdd 0 0 vdd vdd caught_s sky130_fd_sc_hd__dfrtp_1
xcatch_f launch_f vdd vdd 0 0 vdd vdd caught_f sky130_fd_sc_hd__dfrtp_1

* detect inputs on the taps and grants
.subckt detect_pins ts tf ff vdd vss
xtb tf vss vss vdd vdd tfb sky130_fd_sc_hd__clkbuf_1
xq ff ts vss vss vss vdd vdd gd sky130_fd_sc_hd__a21o_1
xm ff vss vss vss vdd vdd bd sky130_fd_sc_hd__or2_1
.ends detect_pins
xpin0 ts0 tf0 ff0 vdd 0 detect_pins
xpin1 ts1 tf1 ff1 vdd 0 detect_pins
xpin2 ts2 tf2 ff2 vdd 0 detect_pins
xpin3 ts3 tf3 ff3 vdd 0 detect_pins
xpin4 ts4 tf4 ff4 vdd 0 detect_pins
xpin5 ts5 tf5 ff5 vdd 0 detect_pins
xpin6 ts6 tf6 ff6 vdd 0 detect_pins

* lap counter inputs on the node-0 taps
xinv_s cs0 0 0 vdd vdd cs0_n sky130_fd_sc_hd__inv_1
xlatch_s vdd cs0 0 0 vdd vdd open_s sky130_fd_sc_hd__dlxtn_1
xgate_s cs0 open_s 0 0 vdd vdd clk_s sky130_fd_sc_hd__and2_1
xinv_f cf0 0 0 vdd vdd cf0_n sky130_fd_sc_hd__inv_1
xlatch_f vdd cf0 0 0 vdd vdd open_f sky130_fd_sc_hd__dlxtn_1
xgate_f cf0 open_f 0 0 vdd vdd clk_f sky130_fd_sc_hd__and2_1

.control
set num_threads=1
save start stop launch_s launch_f xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.f0 xcore.f1 xcore.f2 xcore.f3 xcore.f4 xcore.f5 xcore.f6
let vh = 0.5*@vdd[dc]
let nlaps = laps
compose intervals values 100e-12 2500e-12 4900e-12
let nintervals = length(intervals)
let k = 0

* one launch per interval, rising edges of every node over a few laps
while k < nintervals
  let iv = intervals[k]
  alterparam interval = $&iv
  reset
  let tstop = 2e-9 + iv + window
  echo "progress: interval $&iv"
  tran 5p $&tstop
  let ts = -1
  let tp = -1
  meas tran ts when v(start)=vh rise=1
  meas tran tp when v(stop)=vh rise=1
  echo "PINS interval=$&iv ts=$&ts tp=$&tp"
  foreach node s0 s1 s2 s3 s4 s5 s6 f0 f1 f2 f3 f4 f5 f6
    let m = 1
    while m <= nlaps
      let tr = -1
      meas tran tr when v(xcore.$node)=vh rise=$&m
      echo "EDGE interval=$&iv node=$node rise=$&m t=$&tr"
      let m = m + 1
    end
  end
  let k = k + 1
end
.endc
.end
