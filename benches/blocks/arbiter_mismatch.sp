* Arbiter offset with device mismatch
.option klu
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param MC_MM_SWITCH=1
.option seed=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/arbiter.spice
.param vsupply=1.8 tfast=60p
.temp 27

.param lead=0 tb=500p
.param ta={tb-lead} tclock={tb+4*tfast}
.param tfall_a=2.5n tfall_b=3.5n

* model the ring tap buffer
.subckt tapbuf in out vdd vss
xm1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ P to N of 2
xm1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the ring node
xm2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 43 ps rising edge at tt into the arbiter pin
xm2n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ P to N of 2
.ends tapbuf

vdd vdd 0 {vsupply}

* drive the ring nodes through 50 ohm
vsa sa 0 PWL(0 0 {ta} 0 {ta+60p} {vsupply} {tfall_a} {vsupply} {tfall_a+60p} 0)
vsb sb 0 PWL(0 0 {tb} 0 {tb+60p} {vsupply} {tfall_b} {vsupply} {tfall_b+60p} 0)
vsc sc 0 PWL(0 0 {tclock} 0 {tclock+60p} {vsupply})
rsa sa na 50
rsb sb nb 50
rsc sc nc 50

* buffer the taps, with estimated wire and ammeters at the pins
xbufa na ta_out vdd 0 tapbuf
xbufb nb tb_out vdd 0 tapbuf
xbufc nc clk vdd 0 tapbuf
cwa ta_out 0 2f
cwb tb_out 0 2f
vma ta_out a 0
vmb tb_out b 0

* place the arbiter
xarb a b a_first b_first vdd 0 arbiter

* load each grant with a flip-flop and wire
xffa clk a_first 0 0 vdd vdd qa sky130_fd_sc_hd__dfxtp_1
xffb clk b_first 0 0 vdd vdd qb sky130_fd_sc_hd__dfxtp_1
cga a_first 0 5f
cgb b_first 0 5f

.control
set num_threads=1
let vh = 0.5*@vdd[dc]
let low = -40e-12
let high = 40e-12
let ld = 0
let threshold = 0
let k = 0

* bisect the arbiter threshold
echo "progress: bisecting the arbiter threshold"
while k < 18
  let ld = 0.5*(low+high)
  alterparam lead = $&ld
  reset
  tran 1p 2.45n
  let decb = -1
  meas tran decb find v(b_first) at=2.4n
  echo "ARB lead=$&ld decb=$&decb"
  if decb > vh
    let low = ld
  else
    let high = ld
  end
  let k = k + 1
end
let threshold = 0.5*(low+high)

* refer the threshold to the arbiter pins, since the tap buffers mismatch too
alterparam lead = $&threshold
reset
tran 1p 1.2n
let tpa = -1
let tpb = -1
meas tran tpa when v(a)=vh rise=1
meas tran tpb when v(b)=vh rise=1
let pin = tpb - tpa
echo "THRESHOLD arbiter=$&threshold tpa=$&tpa tpb=$&tpb pin=$&pin"
.endc
.end
