* Ring periods and LSB at every trim code

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/ring_slow.spice
.include ../../circuits/ring_fast.spice
.include ../../circuits/tapbuf.spice
.include ../../circuits/trim_dac.spice
.temp 27
.param vdd=1.8
.csparam supply={vdd}

* supply and launch through 50 ohm with a 100 ps edge
vdd vdd 0 {vdd}
ven enraw 0 pwl(0 0 0.2n 0 0.3n {vdd})
ren enraw en 50

* trim code
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
rt0 d0 t0 50
rt1 d1 t1 50
rt2 d2 t2 50
rt3 d3 t3 50
rt4 d4 t4 50
xdac t0 t1 t2 t3 t4 vbn vdd 0 trim_dac

* rings
xslow en vbn s0 s1 s2 s3 s4 s5 s6 vdd 0 ring_slow
xfast en f0 f1 f2 f3 f4 f5 f6 vdd 0 ring_fast

* core loads on every node: tap buffer and 1.5 fF wire
.subckt node_load node vdd vss
xtap node tap vdd vss tapbuf
xdriver tap vss vss vdd vdd out sky130_fd_sc_hd__buf_2
carbiter tap vss 3f
cwire_tap tap vss 3f
cwire_node node vss 1.5f
.ends node_load
xls0 s0 vdd 0 node_load
xls1 s1 vdd 0 node_load
xls2 s2 vdd 0 node_load
xls3 s3 vdd 0 node_load
xls4 s4 vdd 0 node_load
xls5 s5 vdd 0 node_load
xls6 s6 vdd 0 node_load
xlf0 f0 vdd 0 node_load
xlf1 f1 vdd 0 node_load
xlf2 f2 vdd 0 node_load
xlf3 f3 vdd 0 node_load
xlf4 f4 vdd 0 node_load
xlf5 f5 vdd 0 node_load
xlf6 f6 vdd 0 node_load

.control
set num_threads=1
option noinit

* KLU, because SPARSE 1.3 returned a false operating point for VBN at ss_hot, code 24
option klu
let half = supply / 2
echo "code VBN_V T_S_ps T_F_ps LSB_ps"

* step the code, one transient from the operating point each
let code = 0
while code < 32
  let bits = code
  let level = (floor(bits / 1) % 2) * supply
  alter vt0 $&level
  let level = (floor(bits / 2) % 2) * supply
  alter vt1 $&level
  let level = (floor(bits / 4) % 2) * supply
  alter vt2 $&level
  let level = (floor(bits / 8) % 2) * supply
  alter vt3 $&level
  let level = (floor(bits / 16) % 2) * supply
  alter vt4 $&level
  save s0 f0 vbn
  tran 5p 9n

  * two settling laps, then one lap at node 0
  let s3 = 0
  let s4 = 0
  let f3 = 0
  let f4 = 0
  meas tran s3 when v(s0)=$&half rise=3
  meas tran s4 when v(s0)=$&half rise=4
  meas tran f3 when v(f0)=$&half rise=3
  meas tran f4 when v(f0)=$&half rise=4
  let vb = v(vbn)[0]
  if (s3 > 0) & (s4 > s3) & (f3 > 0) & (f4 > f3)
    let period_slow = (s4 - s3) * 1e12
    let period_fast = (f4 - f3) * 1e12
    let lsb = (period_slow - period_fast) / 7
    echo "RESULT $&code $&vb $&period_slow $&period_fast $&lsb"
  else
    echo "RESULT $&code $&vb failed failed failed"
  end
  destroy all
  let code = code + 1
end
.endc
.end
