* Arbiter lead sweep and registered decision
.option klu
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
compose sweep values (-60e-12) (-40e-12) (-20e-12) (-10e-12) (-5e-12) (-2e-12) (-1e-12) (-0.5e-12) 0 0.5e-12 1e-12 2e-12 5e-12 10e-12 20e-12 40e-12 60e-12 100e-12 150e-12 200e-12 300e-12
let npoints = length(sweep)
let low = 0
let high = 0
let threshold = 0

* sweep the lead
echo "progress: lead sweep, $&npoints points"
let k = 0
while k < npoints
  let ld = sweep[k]
  alterparam lead = $&ld
  reset
  tran 1p 4.5n
  let tpa = -1
  let tpb = -1
  let tpc = -1
  let tga = -1
  let tgb = -1
  let trise = -1
  let qin_a = -1
  let qin_b = -1
  let deca = -1
  let decb = -1
  let maxa = -1
  let maxb = -1
  let rqa = -1
  let rqb = -1
  let hand_a = -1
  let hand_b = -1
  let idle_a = -1
  let idle_b = -1
  meas tran tpa when v(a)=vh rise=1
  meas tran tpb when v(b)=vh rise=1
  meas tran tpc when v(clk)=vh rise=1
  meas tran tga when v(a_first)=vh rise=1
  meas tran tgb when v(b_first)=vh rise=1
  meas tran trise trig v(b) val=0.18 rise=1 targ v(b) val=1.62 rise=1
  meas tran qin_a integ i(vma) from=0.3n to=1.2n
  meas tran qin_b integ i(vmb) from=0.3n to=1.2n
  meas tran deca find v(a_first) at=2.4n
  meas tran decb find v(b_first) at=2.4n
  meas tran maxa max v(a_first) from=0 to=2.4n
  meas tran maxb max v(b_first) from=0 to=2.4n
  meas tran rqa find v(qa) at=2.4n
  meas tran rqb find v(qb) at=2.4n
  meas tran hand_a find v(a_first) at=3.4n
  meas tran hand_b find v(b_first) at=3.4n
  meas tran idle_a find v(a_first) at=4.4n
  meas tran idle_b find v(b_first) at=4.4n
  echo "POINT lead=$&ld tpa=$&tpa tpb=$&tpb tpc=$&tpc tga=$&tga tgb=$&tgb trise=$&trise qin_a=$&qin_a qin_b=$&qin_b deca=$&deca decb=$&decb maxa=$&maxa maxb=$&maxb rqa=$&rqa rqb=$&rqb hand_a=$&hand_a hand_b=$&hand_b idle_a=$&idle_a idle_b=$&idle_b"
  let k = k + 1
end

* bisect the arbiter's own threshold
echo "progress: bisecting the arbiter threshold"
let low = -30e-12
let high = 30e-12
let k = 0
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
echo "THRESHOLD arbiter=$&threshold"

* bisect the registered threshold
echo "progress: bisecting the registered threshold"
let low = -60e-12
let high = 30e-12
let k = 0
while k < 18
  let ld = 0.5*(low+high)
  alterparam lead = $&ld
  reset
  tran 1p 2.45n
  let rqb = -1
  meas tran rqb find v(qb) at=2.4n
  echo "REG lead=$&ld rqb=$&rqb"
  if rqb > vh
    let low = ld
  else
    let high = ld
  end
  let k = k + 1
end
let threshold = 0.5*(low+high)
echo "THRESHOLD registered=$&threshold"
.endc
.end
