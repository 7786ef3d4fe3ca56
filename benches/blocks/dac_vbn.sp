* Trim DAC output and string current at every code
.option klu

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/trim_dac.spice
.temp 27
.param vdd=1.8
.csparam supply={vdd}

vdd vdd 0 {vdd}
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

* seven footer gates of the slow ring
xf0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

.control
set num_threads=1
echo "code  VBN/V  VBN/VDD  I_string/uA"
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
  op
  let vb = v(vbn)
  let istring = -i(vdd) * 1e6
  echo "$&code $&vb $&istring"
  destroy all
  let code = code + 1
end
.endc
.end
