* Slow ring, seven current-starved NAND2 stages

* one stage, the footer on VBN starves the falling edge only
.subckt ring_slow_stage A B Y VBN VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same as the fast stage (doc/tables/nand_delay.csv, t_f 67 ps at tt)
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; same as the fast stage
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the fast stage
xnb mid B foot VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the fast stage
xnf foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 um so that code 0 gives about 14 ps at ss_hot on the drawn core, under the trim span's 16 ps (doc/failures/trim-floor-ss-hot.md)
.ends ring_slow_stage

.subckt ring_slow EN VBN N0 N1 N2 N3 N4 N5 N6 VDD VSS

* launch stage
* At rest the node between A and B sits near VDD - Vt and must drain through the starved footer, so
* this ring starts about 6 ps behind the fast one. Every stage must stay the same gate, so the qualifier skews LAUNCH_F
* to match instead (Launch offset larger than its budget, Fix).
x0 N6 EN N0 VBN VDD VSS ring_slow_stage

* ring stages
x1 N0 VDD N1 VBN VDD VSS ring_slow_stage
x2 N1 VDD N2 VBN VDD VSS ring_slow_stage
x3 N2 VDD N3 VBN VDD VSS ring_slow_stage
x4 N3 VDD N4 VBN VDD VSS ring_slow_stage
x5 N4 VDD N5 VBN VDD VSS ring_slow_stage
x6 N5 VDD N6 VBN VDD VSS ring_slow_stage
.ends ring_slow
