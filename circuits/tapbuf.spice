* Ring tap buffer

.subckt tapbuf A Y VDD VSS

* small input stage on the ring node
xp1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 1.5 fF on the ring node, a fifth of the next stage's input (doc/tables/nand_delay.csv, load column)
xn1 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the PMOS width for a mid-rail threshold (doc/tables/gmid_nfet.csv and gmid_pfet.csv, ID/W at VGS 0.9 V)

* output stage for arbiter, buf_2 and 3 fF wire
xp2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out of about 3 from the input stage, drives 10 fF (arbiter 3 fF, buf_2 input 2.4 fF, wire 3 fF, own drains)
xn2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same 2:1 ratio as the input stage

.ends tapbuf
