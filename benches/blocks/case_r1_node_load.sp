* Ring node load against arbiter state
.option klu

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/ring_fast.spice
.include ../../circuits/tapbuf.spice
.include ../../circuits/arbiter.spice
.temp -40
.param vdd=1.71

vdd vdd 0 {vdd}

* one ring edge, shaped by a stage, into the stage under test
vin inraw 0 pwl(0 0 1n 0 1.1n {vdd})
rin inraw in 50
xshape in vdd a vdd 0 ring_fast_stage

* other arbiter input: high 200 ps before the edge (blocked) or low (open)
vblk blkraw 0 pwl(0 0 0.7n 0 0.8n {vdd})
rblk blkraw blk 50
vopn opnraw 0 0
ropn opnraw opn 50

* arbiter input straight on the ring node, blocked and open
xs1 a vdd n1 vdd 0 ring_fast_stage
xnext1 n1 vdd n1b vdd 0 ring_fast_stage
xarb1 n1 blk g1a g1b vdd 0 arbiter
xs2 a vdd n2 vdd 0 ring_fast_stage
xnext2 n2 vdd n2b vdd 0 ring_fast_stage
xarb2 n2 opn g2a g2b vdd 0 arbiter

* the same behind a tap buffer
xs3 a vdd n3 vdd 0 ring_fast_stage
xnext3 n3 vdd n3b vdd 0 ring_fast_stage
xtap3 n3 t3 vdd 0 tapbuf
xarb3 t3 blk g3a g3b vdd 0 arbiter
xs4 a vdd n4 vdd 0 ring_fast_stage
xnext4 n4 vdd n4b vdd 0 ring_fast_stage
xtap4 n4 t4 vdd 0 tapbuf
xarb4 t4 opn g4a g4b vdd 0 arbiter

.control
set num_threads=1
tran 1p 2.5n
meas tran direct_blocked trig v(a) val=0.855 fall=1 targ v(n1) val=0.855 rise=1
meas tran direct_open trig v(a) val=0.855 fall=1 targ v(n2) val=0.855 rise=1
meas tran buffered_blocked trig v(a) val=0.855 fall=1 targ v(n3) val=0.855 rise=1
meas tran buffered_open trig v(a) val=0.855 fall=1 targ v(n4) val=0.855 rise=1
let direct_shift_ps = (direct_open - direct_blocked) * 1e12
let buffered_shift_ps = (buffered_open - buffered_blocked) * 1e12
echo "direct_shift_ps = $&direct_shift_ps"
echo "buffered_shift_ps = $&buffered_shift_ps"
.endc
.end
