* Qualifier interval sweep and order threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/qualifier.spice
.param vsupply=1.8 tfast=60p
.temp 27

.param interval=200p tstart=2n
.param tarm_on=0.5n tarm_off=9n tfree_on=10.5n

vdd vdd 0 {vsupply}

* drive START twice and STOP as a 200 MHz clock
vstart start_src 0 PWL(0 0 {tstart} 0 {tstart+100p} {vsupply} {tstart+1.5n} {vsupply} {tstart+1.6n} 0 {tstart+3.5n} 0 {tstart+3.6n} {vsupply})
vstop stop_src 0 PULSE(0 {vsupply} {tstart+interval} 100p 100p 2.4n 5n)
varm arm_src 0 PWL(0 0 {tarm_on} 0 {tarm_on+100p} {vsupply} {tarm_off} {vsupply} {tarm_off+100p} 0)
vfree free_src 0 PWL(0 0 {tfree_on} 0 {tfree_on+100p} {vsupply})
rstart start_src start 50
rstop stop_src stop 50
rarm arm_src arm 50
rfree free_src free 50

* place the qualifier
xqual start stop arm free launch_s launch_f vdd 0 qualifier

* load the outputs with ring enable pins and wire
xload_s vdd launch_s 0 0 vdd vdd ring_s sky130_fd_sc_hd__nand2_1
xload_f vdd launch_f 0 0 vdd vdd ring_f sky130_fd_sc_hd__nand2_1
cwire_s launch_s 0 5f
cwire_f launch_f 0 5f

.control
set num_threads=1
let vh = 0.5*@vdd[dc]
compose sweep values (-1000e-12) (-20e-12) (-10e-12) 0 5e-12 10e-12 15e-12 20e-12 25e-12 30e-12 35e-12 40e-12 45e-12 50e-12 60e-12 70e-12 80e-12 90e-12 100e-12 120e-12 150e-12 200e-12 250e-12 300e-12 400e-12 1000e-12 2500e-12 4900e-12
let npoints = length(sweep)
let low = 0
let high = 0
let threshold = 0
let iv = 0
let k = 0

* sweep the interval
echo "progress: interval sweep, $&npoints points"
while k < npoints
  let iv = sweep[k]
  alterparam interval = $&iv
  reset
  tran 1p 11.5n
  let ts = -1
  let tp1 = -1
  let tp2 = -1
  let tls = -1
  let tlf = -1
  let lsmin = -1
  let lfmin = -1
  let ls_off = -1
  let lf_off = -1
  let tfs = -1
  let toff_s = -1
  let toff_f = -1
  let tarm = -1
  let tff = -1
  meas tran ts when v(start)=vh rise=1
  meas tran tp1 when v(stop)=vh rise=1
  meas tran tp2 when v(stop)=vh rise=2
  meas tran tls when v(launch_s)=vh rise=1
  meas tran tlf when v(launch_f)=vh rise=1
  let hold_from = tlf + 0.3e-9
  meas tran lsmin min v(launch_s) from=$&hold_from to=8.9e-9
  meas tran lfmin min v(launch_f) from=$&hold_from to=8.9e-9
  meas tran tarm when v(arm)=vh fall=1
  meas tran toff_s when v(launch_s)=vh fall=1
  meas tran toff_f when v(launch_f)=vh fall=1
  meas tran ls_off find v(launch_s) at=10.4e-9
  meas tran lf_off find v(launch_f) at=10.4e-9
  meas tran tfs when v(launch_s)=vh rise=2
  meas tran tff when v(launch_f)=vh rise=2
  echo "POINT interval=$&iv ts=$&ts tp1=$&tp1 tp2=$&tp2 tls=$&tls tlf=$&tlf lsmin=$&lsmin lfmin=$&lfmin ls_off=$&ls_off lf_off=$&lf_off tarm=$&tarm toff_s=$&toff_s toff_f=$&toff_f tfs=$&tfs tff=$&tff"
  let k = k + 1
end

* bisect the order threshold
* Each run stops short of the START fall at 3.5 ns, where a breakpoint clash aborted one run.
echo "progress: bisecting the order threshold"
let low = -40e-12
let high = 100e-12
let k = 0
while k < 18
  let iv = 0.5*(low+high)
  alterparam interval = $&iv
  reset
  tran 1p 3.45n
  let lf = -1
  meas tran lf find v(launch_f) at=3.4e-9
  echo "ORDER interval=$&iv lf=$&lf"
  if lf > vh
    let high = iv
  else
    let low = iv
  end
  let k = k + 1
end
let threshold = 0.5*(low+high)
echo "THRESHOLD order=$&threshold"
.endc
.end
