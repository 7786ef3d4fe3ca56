* Qualifier interval sweep, order threshold and runt START
.option klu
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/qualifier.spice
.include ../../circuits/ring_fast.spice
.param vsupply=1.8 tfast=60p
.temp 27

.param interval=200p tstart=2n
.param start_high={vsupply} start_width=1.5n second_high={vsupply}
.param tarm_on=0.5n tarm_off=9n tfree_on=10.5n

vdd vdd 0 {vsupply}

* drive START twice and STOP as a 200 MHz clock
* The first START pulse can be cut to a runt by start_high and start_width.
vstart start_src 0 PWL(0 0 {tstart} 0 {tstart+100p} {start_high} {tstart+100p+start_width} {start_high} {tstart+200p+start_width} 0
+ {tstart+3.5n} 0 {tstart+3.6n} {second_high})
vstop stop_src 0 PULSE(0 {vsupply} {tstart+interval} 100p 100p 2.4n 5n)
varm arm_src 0 PWL(0 0 {tarm_on} 0 {tarm_on+100p} {vsupply} {tarm_off} {vsupply} {tarm_off+100p} 0)
vfree free_src 0 PWL(0 0 {tfree_on} 0 {tfree_on+100p} {vsupply})
rstart start_src start 50
rstop stop_src stop 50
rarm arm_src arm 50
rfree free_src free 50

* place the qualifier
xqual start stop arm free launch_s launch_f vdd 0 qualifier

* load each launch with a ring's first stage, the control's capture clock and wire
xring_s vdd launch_s ring_s vdd 0 ring_fast_stage
xring_f vdd launch_f ring_f vdd 0 ring_fast_stage
xcap_s launch_s vdd vdd 0 0 vdd vdd cap_s sky130_fd_sc_hd__dfrtp_1
xcap_f launch_f vdd vdd 0 0 vdd vdd cap_f sky130_fd_sc_hd__dfrtp_1
cwire_s launch_s 0 10f
cwire_f launch_f 0 10f

.control
set num_threads=1
save start stop arm launch_s launch_f xqual.start_first xqual.stop_d xqual.shot_s xqual.shot_f
let vh = 0.5*@vdd[dc]
compose sweep values (-1000e-12) (-20e-12) (-10e-12) 0 20e-12 40e-12 60e-12 80e-12 100e-12 120e-12 150e-12 200e-12 400e-12 1000e-12 2500e-12 4900e-12
let npoints = length(sweep)
compose heights values 0.35 0.4 0.44 0.47 0.5 0.53 0.56 0.6 0.7 1.0
let nheights = length(heights)
let height = 0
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
  tran 2p 11.5n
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
  let tacc = -1
  let tsd1 = -1
  let tsd2 = -1
  meas tran ts when v(start)=vh rise=1
  meas tran tp1 when v(stop)=vh rise=1
  meas tran tp2 when v(stop)=vh rise=2
  meas tran tls when v(launch_s)=vh rise=1
  meas tran tlf when v(launch_f)=vh rise=1
  meas tran tacc when v(xqual.start_first)=vh rise=1
  meas tran tsd1 when v(xqual.stop_d)=vh rise=1
  meas tran tsd2 when v(xqual.stop_d)=vh rise=2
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
  echo "POINT interval=$&iv ts=$&ts tp1=$&tp1 tp2=$&tp2 tls=$&tls tlf=$&tlf lsmin=$&lsmin lfmin=$&lfmin ls_off=$&ls_off lf_off=$&lf_off tarm=$&tarm toff_s=$&toff_s toff_f=$&toff_f tfs=$&tfs tff=$&tff tacc=$&tacc tsd1=$&tsd1 tsd2=$&tsd2"
  let k = k + 1
end

* bisect the order threshold
* Each run stops short of the START fall, where a breakpoint clash aborted one run. The first START
* pulse lasts 2.5 ns here, so that an accepted STOP edge has launched by 4.4 ns at every corner.
echo "progress: bisecting the order threshold"
alterparam start_width = 2.5n
let low = -40e-12
let high = 100e-12
let k = 0
while k < 14
  let iv = 0.5*(low+high)
  alterparam interval = $&iv
  reset
  tran 2p 4.45n
  let lf = -1
  meas tran lf find v(launch_f) at=4.4e-9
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

* sweep runt START pulses, STOP 2 ns later
* A 150 ps runt of each height must launch both rings or neither.
echo "progress: runt START sweep"
alterparam interval = 2n
alterparam second_high = 0
alterparam start_width = 150p
let k = 0
while k < nheights
  let height = heights[k]*@vdd[dc]
  alterparam start_high = $&height
  reset
  tran 2p 8.9n
  let shot = -1
  let ls_max = -1
  let lf_max = -1
  let ls_end = -1
  let lf_end = -1
  meas tran shot find v(xqual.shot_s) at=8.8e-9
  meas tran ls_max max v(launch_s) from=2e-9 to=8.8e-9
  meas tran lf_max max v(launch_f) from=2e-9 to=8.8e-9
  meas tran ls_end find v(launch_s) at=8.8e-9
  meas tran lf_end find v(launch_f) at=8.8e-9
  echo "RUNT height=$&height shot=$&shot ls_max=$&ls_max lf_max=$&lf_max ls_end=$&ls_end lf_end=$&lf_end"
  let k = k + 1
end
.endc
.end
