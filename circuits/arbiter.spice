* Arbiter, NAND mutex with Seitz filter

.subckt arbiter A B A_FIRST B_FIRST VDD VSS

* mutex gate for A, LA low grants A
xmna_x LA LB MA VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerates against the drawn latch net, no taller than the 2 um output PMOS that sets the row pair's height
xmna_in MA A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input NMOS at the source end, keeps the A pin near 2 fF (Arbiter, Sizes)
xmpa_in LA A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores LA after A falls, wide enough to do it within a lap with the drawn wiring (doc/failures/arbiter-restore.md)
xmpa_x LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative PMOS, and holds LA up as the source of the B filter while B is granted

* mutex gate for B, LB low grants B
xmnb_x LB LA MB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xmna_x
xmnb_in MB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xmna_in
xmpb_in LB B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xmpa_in
xmpb_x LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xmpa_x

* filter for A, PMOS source on LB
xmfa_p GA LA LB VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 7 fF of drawn GA wiring
xmfa_n GA LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, holds GA low while LA and LB sit together

* filter for B, PMOS source on LA
xmfb_p GB LB LA VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xmfa_p
xmfb_n GB LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xmfa_n

* output buffer for A
xmba1_n GAB GA VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down lowers the trip point, so the slow GA rise is caught early, and drives 6 fF of GAB wiring
xmba1_p GAB GA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, only the grant release uses it
xmba2_p A_FIRST GAB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast grant rise into a flip-flop D pin, a gate input and 5 fF of wire
xmba2_n A_FIRST GAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, only the grant release uses it

* output buffer for B
xmbb1_n GBB GB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xmba1_n
xmbb1_p GBB GB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xmba1_p
xmbb2_p B_FIRST GBB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xmba2_p
xmbb2_n B_FIRST GBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xmba2_n

.ends arbiter
