* Trim DAC output noise at 85 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../circuits/trim_dac.spice
.temp 85
.param vdd=1.71

* mid code 16, footer gates as load
vdd vdd 0 {vdd} ac 1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
xdac t0 t1 t2 t3 t4 vbn vdd 0 trim_dac
xf0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

.control
set num_threads=1
op
let vb = v(vbn)
echo "VBN at code 16: $&vb V"

* spectrum and total from 1 Hz to 10 GHz
noise v(vbn) vdd dec 20 1 10g
setplot noise1
let density_1hz = onoise_spectrum[0] * 1e9
let density_1khz = onoise_spectrum[60] * 1e9
let density_100khz = onoise_spectrum[100] * 1e9
echo "output noise density: $&density_1hz nV/rtHz at 1 Hz, $&density_1khz at 1 kHz, $&density_100khz at 100 kHz"
setplot noise2
let total = onoise_total * 1e6
echo "integrated output noise: $&total uV rms"
let kt_over_c = sqrt(1.380649e-23 * 358.15 / 2.5e-12) * 1e6
echo "kT/C of 2.5 pF at 85 C for comparison: $&kt_over_c uV rms"
.endc
.end
