* Fast ring, seven plain NAND2 stages

* one stage, A is the ring input and B the enable or VDD
.subckt ring_fast_stage A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; L 0.2 sets t_f 67 ps at tt (doc/tables/nand_delay.csv) and 84 ps at ss_cold (doc/tables/footer_delay.csv), W and L above minimum for matching
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; equal to xpa so that every stage is the same gate
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same stack devices as the slow stage (doc/tables/nand_delay.csv)
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same stack devices as the slow stage
.ends ring_fast_stage

.subckt ring_fast EN N0 N1 N2 N3 N4 N5 N6 VDD VSS
x0 N6 EN N0 VDD VSS ring_fast_stage
x1 N0 VDD N1 VDD VSS ring_fast_stage
x2 N1 VDD N2 VDD VSS ring_fast_stage
x3 N2 VDD N3 VDD VSS ring_fast_stage
x4 N3 VDD N4 VDD VSS ring_fast_stage
x5 N4 VDD N5 VDD VSS ring_fast_stage
x6 N5 VDD N6 VDD VSS ring_fast_stage
.ends ring_fast
