* Vernier core

.subckt core EN_S EN_F VBN CS0 CF0 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TF0 TF1 TF2 TF3 TF4 TF5 TF6 FF0 FF1 FF2 FF3 FF4 FF5 FF6 VDD VSS

* rings
xslow EN_S VBN S0 S1 S2 S3 S4 S5 S6 VDD VSS ring_slow
xfast EN_F F0 F1 F2 F3 F4 F5 F6 VDD VSS ring_fast

* tap buffers, one on every ring node
* They drive only the digital taps. A tap buffer's delay mismatch (about 7.5 ps sigma at ss_cold)
* moves clock and sample times, where the margins are hundreds of ps, and never a decision.
xtap_s0 S0 AS0 VDD VSS tapbuf
xtap_s1 S1 AS1 VDD VSS tapbuf
xtap_s2 S2 AS2 VDD VSS tapbuf
xtap_s3 S3 AS3 VDD VSS tapbuf
xtap_s4 S4 AS4 VDD VSS tapbuf
xtap_s5 S5 AS5 VDD VSS tapbuf
xtap_s6 S6 AS6 VDD VSS tapbuf
xtap_f0 F0 AF0 VDD VSS tapbuf
xtap_f1 F1 AF1 VDD VSS tapbuf
xtap_f2 F2 AF2 VDD VSS tapbuf
xtap_f3 F3 AF3 VDD VSS tapbuf
xtap_f4 F4 AF4 VDD VSS tapbuf
xtap_f5 F5 AF5 VDD VSS tapbuf
xtap_f6 F6 AF6 VDD VSS tapbuf

* arbiters on the ring nodes, slow node on A
xarb0 S0 F0 SF0 FF0 VDD VSS arbiter
xarb1 S1 F1 SF1 FF1 VDD VSS arbiter
xarb2 S2 F2 SF2 FF2 VDD VSS arbiter
xarb3 S3 F3 SF3 FF3 VDD VSS arbiter
xarb4 S4 F4 SF4 FF4 VDD VSS arbiter
xarb5 S5 F5 SF5 FF5 VDD VSS arbiter
xarb6 S6 F6 SF6 FF6 VDD VSS arbiter

* digital tap drivers
* Every tap gets the same two drivers so that both rings see equal loads. The fast taps clock the
* detect registers, the slow taps are sampled with the decisions, and the node-0 taps feed the lap counters
* through drivers of their own, because the counter load on a store clock moved its decision
* threshold by more than an LSB (doc/failures/detect-store-clock-load.md).
xdrv_s0 AS0 VSS VSS VDD VDD TS0 sky130_fd_sc_hd__buf_2
xdrv_s1 AS1 VSS VSS VDD VDD TS1 sky130_fd_sc_hd__buf_2
xdrv_s2 AS2 VSS VSS VDD VDD TS2 sky130_fd_sc_hd__buf_2
xdrv_s3 AS3 VSS VSS VDD VDD TS3 sky130_fd_sc_hd__buf_2
xdrv_s4 AS4 VSS VSS VDD VDD TS4 sky130_fd_sc_hd__buf_2
xdrv_s5 AS5 VSS VSS VDD VDD TS5 sky130_fd_sc_hd__buf_2
xdrv_s6 AS6 VSS VSS VDD VDD TS6 sky130_fd_sc_hd__buf_2
xdrv_f0 AF0 VSS VSS VDD VDD TF0 sky130_fd_sc_hd__buf_2
xdrv_f1 AF1 VSS VSS VDD VDD TF1 sky130_fd_sc_hd__buf_2
xdrv_f2 AF2 VSS VSS VDD VDD TF2 sky130_fd_sc_hd__buf_2
xdrv_f3 AF3 VSS VSS VDD VDD TF3 sky130_fd_sc_hd__buf_2
xdrv_f4 AF4 VSS VSS VDD VDD TF4 sky130_fd_sc_hd__buf_2
xdrv_f5 AF5 VSS VSS VDD VDD TF5 sky130_fd_sc_hd__buf_2
xdrv_f6 AF6 VSS VSS VDD VDD TF6 sky130_fd_sc_hd__buf_2
xcnt_s0 AS0 VSS VSS VDD VDD CS0 sky130_fd_sc_hd__buf_2
xcnt_s1 AS1 VSS VSS VDD VDD CS1 sky130_fd_sc_hd__buf_2
xcnt_s2 AS2 VSS VSS VDD VDD CS2 sky130_fd_sc_hd__buf_2
xcnt_s3 AS3 VSS VSS VDD VDD CS3 sky130_fd_sc_hd__buf_2
xcnt_s4 AS4 VSS VSS VDD VDD CS4 sky130_fd_sc_hd__buf_2
xcnt_s5 AS5 VSS VSS VDD VDD CS5 sky130_fd_sc_hd__buf_2
xcnt_s6 AS6 VSS VSS VDD VDD CS6 sky130_fd_sc_hd__buf_2
xcnt_f0 AF0 VSS VSS VDD VDD CF0 sky130_fd_sc_hd__buf_2
xcnt_f1 AF1 VSS VSS VDD VDD CF1 sky130_fd_sc_hd__buf_2
xcnt_f2 AF2 VSS VSS VDD VDD CF2 sky130_fd_sc_hd__buf_2
xcnt_f3 AF3 VSS VSS VDD VDD CF3 sky130_fd_sc_hd__buf_2
xcnt_f4 AF4 VSS VSS VDD VDD CF4 sky130_fd_sc_hd__buf_2
xcnt_f5 AF5 VSS VSS VDD VDD CF5 sky130_fd_sc_hd__buf_2
xcnt_f6 AF6 VSS VSS VDD VDD CF6 sky130_fd_sc_hd__buf_2

* slow-first grants, loaded like the fast-first ones (one flip-flop D input)
xsf_load0 SF0 VSS VSS VDD VDD SFL0 sky130_fd_sc_hd__inv_1
xsf_load1 SF1 VSS VSS VDD VDD SFL1 sky130_fd_sc_hd__inv_1
xsf_load2 SF2 VSS VSS VDD VDD SFL2 sky130_fd_sc_hd__inv_1
xsf_load3 SF3 VSS VSS VDD VDD SFL3 sky130_fd_sc_hd__inv_1
xsf_load4 SF4 VSS VSS VDD VDD SFL4 sky130_fd_sc_hd__inv_1
xsf_load5 SF5 VSS VSS VDD VDD SFL5 sky130_fd_sc_hd__inv_1
xsf_load6 SF6 VSS VSS VDD VDD SFL6 sky130_fd_sc_hd__inv_1

.ends core
