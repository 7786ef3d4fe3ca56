* Coincidence detect

.subckt detect TS0 TS1 TS2 TS3 TS4 TS5 TS6 TF0 TF1 TF2 TF3 TF4 TF5 TF6 FF0 FF1 FF2 FF3 FF4 FF5 FF6 ARM CLR_N FIRE POS0 POS1 POS2 QARM CLOSED VDD VSS

* tie off fixed inputs
xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1 $ one tie for the seen flops and the idle OR inputs

* buffer the fast taps
* Every tap sees exactly one clkbuf_1 input, so the seven tap buffers in the core carry equal loads whatever each tap clocks here.
xtb0 TF0 VSS VSS VDD VDD tfb0 sky130_fd_sc_hd__clkbuf_1 $ smallest clock buffer, drives two or three clock pins with equal rise and fall
xtb1 TF1 VSS VSS VDD VDD tfb1 sky130_fd_sc_hd__clkbuf_1 $ as xtb0, also clocks the seen flop of D4
xtb2 TF2 VSS VSS VDD VDD tfb2 sky130_fd_sc_hd__clkbuf_1 $ as xtb0
xtb3 TF3 VSS VSS VDD VDD tfb3 sky130_fd_sc_hd__clkbuf_1 $ as xtb0, also clocks the seen flop of D6
xtb4 TF4 VSS VSS VDD VDD tfb4 sky130_fd_sc_hd__clkbuf_1 $ as xtb0
xtb5 TF5 VSS VSS VDD VDD tfb5 sky130_fd_sc_hd__clkbuf_1 $ as xtb0
xtb6 TF6 VSS VSS VDD VDD tfb6 sky130_fd_sc_hd__clkbuf_1 $ as xtb0

* force the first store of positions 4 and 6
* Taps 1 and 3 store positions 4 and 6 once before fast nodes 4 and 6 have risen, so that first store is forced to fast-first.
xseen4 tfb1 tie_hi CLR_N VSS VSS VDD VDD seen4 unseen4 sky130_fd_sc_hd__dfrbp_1 $ Q_N gives the unseen flag without an inverter
xseen6 tfb3 tie_hi CLR_N VSS VSS VDD VDD seen6 unseen6 sky130_fd_sc_hd__dfrbp_1 $ as xseen4

* balance the store clocks
* Taps 1 and 3 also clock the seen flops, so every other buffered tap carries the same clock pin.
* Unequal store-clock loads shift the decision thresholds apart, which can make the stored
* decisions non-monotonic near the grant-transfer point and fire a false coincidence.
xbal0 tfb0 tie_lo CLR_N VSS VSS VDD VDD bal_q0 bal_qn0 sky130_fd_sc_hd__dfrbp_1 $ load only, the same cell as xseen4
xbal2 tfb2 tie_lo CLR_N VSS VSS VDD VDD bal_q2 bal_qn2 sky130_fd_sc_hd__dfrbp_1 $ load only
xbal4 tfb4 tie_lo CLR_N VSS VSS VDD VDD bal_q4 bal_qn4 sky130_fd_sc_hd__dfrbp_1 $ load only
xbal5 tfb5 tie_lo CLR_N VSS VSS VDD VDD bal_q5 bal_qn5 sky130_fd_sc_hd__dfrbp_1 $ load only
xbal6 tfb6 tie_lo CLR_N VSS VSS VDD VDD bal_q6 bal_qn6 sky130_fd_sc_hd__dfrbp_1 $ load only

* sample the slow taps with the grants
* Each position stores the grant B_k and the slow tap TS_k on tap k+4, and G_k, the grant while slow
* tap k is high, is formed from the two stored bits. Past about half a lap of slow lead the fast input
* keeps the grant after the slow input falls, and the spread of that hand-over fired false coincidences
* on B alone, so a coincidence needs G_k, and the previous comparison is read from B_k-2. G_k and B_k
* come from one sample of the grant, because two flip-flops sampling a late grant disagreed and no
* coincidence fired at all (doc/failures/detect-split-grant-sample.md).
xq0 TS0 tie_lo VSS VSS VDD VDD sd0 sky130_fd_sc_hd__or2_1 $ the same cell as the grant's, so both bits of a position see one gate delay
xq1 TS1 tie_lo VSS VSS VDD VDD sd1 sky130_fd_sc_hd__or2_1 $ as xq0
xq2 TS2 tie_lo VSS VSS VDD VDD sd2 sky130_fd_sc_hd__or2_1 $ as xq0
xq3 TS3 tie_lo VSS VSS VDD VDD sd3 sky130_fd_sc_hd__or2_1 $ as xq0
xq4 TS4 unseen4 VSS VSS VDD VDD sd4 sky130_fd_sc_hd__or2_1 $ as xq0
xq5 TS5 tie_lo VSS VSS VDD VDD sd5 sky130_fd_sc_hd__or2_1 $ as xq0
xq6 TS6 unseen6 VSS VSS VDD VDD sd6 sky130_fd_sc_hd__or2_1 $ as xq0

* merge the first-store flags into the grants
xm0 FF0 tie_lo VSS VSS VDD VDD bd0 sky130_fd_sc_hd__or2_1 $ unit drive, one D pin of load
xm1 FF1 tie_lo VSS VSS VDD VDD bd1 sky130_fd_sc_hd__or2_1 $ as xm0
xm2 FF2 tie_lo VSS VSS VDD VDD bd2 sky130_fd_sc_hd__or2_1 $ as xm0
xm3 FF3 tie_lo VSS VSS VDD VDD bd3 sky130_fd_sc_hd__or2_1 $ as xm0
xm4 FF4 unseen4 VSS VSS VDD VDD bd4 sky130_fd_sc_hd__or2_1 $ as xm0
xm5 FF5 tie_lo VSS VSS VDD VDD bd5 sky130_fd_sc_hd__or2_1 $ as xm0
xm6 FF6 unseen6 VSS VSS VDD VDD bd6 sky130_fd_sc_hd__or2_1 $ as xm0

* store both bits, on tap k+4
xg0 tfb4 sd0 CLR_N VSS VSS VDD VDD sq0 sqn0 sky130_fd_sc_hd__dfsbp_1 $ set flop with both outputs, Q_N feeds its own coincidence gate directly
xg1 tfb5 sd1 CLR_N VSS VSS VDD VDD sq1 sqn1 sky130_fd_sc_hd__dfsbp_1 $ as xg0
xg2 tfb6 sd2 CLR_N VSS VSS VDD VDD sq2 sqn2 sky130_fd_sc_hd__dfsbp_1 $ as xg0
xg3 tfb0 sd3 CLR_N VSS VSS VDD VDD sq3 sqn3 sky130_fd_sc_hd__dfsbp_1 $ as xg0
xg4 tfb1 sd4 CLR_N VSS VSS VDD VDD sq4 sqn4 sky130_fd_sc_hd__dfsbp_1 $ as xg0
xg5 tfb2 sd5 CLR_N VSS VSS VDD VDD sq5 sqn5 sky130_fd_sc_hd__dfsbp_1 $ as xg0
xg6 tfb3 sd6 CLR_N VSS VSS VDD VDD sq6 sqn6 sky130_fd_sc_hd__dfsbp_1 $ as xg0
xb0 tfb4 bd0 CLR_N VSS VSS VDD VDD bq0 bqn0 sky130_fd_sc_hd__dfsbp_1 $ same cell as xg0, so both bits see the same clock and set timing
xb1 tfb5 bd1 CLR_N VSS VSS VDD VDD bq1 bqn1 sky130_fd_sc_hd__dfsbp_1 $ as xb0
xb2 tfb6 bd2 CLR_N VSS VSS VDD VDD bq2 bqn2 sky130_fd_sc_hd__dfsbp_1 $ as xb0
xb3 tfb0 bd3 CLR_N VSS VSS VDD VDD bq3 bqn3 sky130_fd_sc_hd__dfsbp_1 $ as xb0
xb4 tfb1 bd4 CLR_N VSS VSS VDD VDD bq4 bqn4 sky130_fd_sc_hd__dfsbp_1 $ as xb0
xb5 tfb2 bd5 CLR_N VSS VSS VDD VDD bq5 bqn5 sky130_fd_sc_hd__dfsbp_1 $ as xb0
xb6 tfb3 bd6 CLR_N VSS VSS VDD VDD bq6 bqn6 sky130_fd_sc_hd__dfsbp_1 $ as xb0

* form G_k and not B_k-2
xa0 bqn0 sqn0 bq5 VSS VSS VDD VDD cd0 sky130_fd_sc_hd__nor3_1 $ single stage on the critical path, one D pin of load
xa1 bqn1 sqn1 bq6 VSS VSS VDD VDD cd1 sky130_fd_sc_hd__nor3_1 $ as xa0
xa2 bqn2 sqn2 bq0 VSS VSS VDD VDD cd2 sky130_fd_sc_hd__nor3_1 $ as xa0
xa3 bqn3 sqn3 bq1 VSS VSS VDD VDD cd3 sky130_fd_sc_hd__nor3_1 $ as xa0
xa4 bqn4 sqn4 bq2 VSS VSS VDD VDD cd4 sky130_fd_sc_hd__nor3_1 $ as xa0
xa5 bqn5 sqn5 bq3 VSS VSS VDD VDD cd5 sky130_fd_sc_hd__nor3_1 $ as xa0
xa6 bqn6 sqn6 bq4 VSS VSS VDD VDD cd6 sky130_fd_sc_hd__nor3_1 $ as xa0

* gate the compare clocks with FIRE
* C_k samples on the falling edge of tap k+1, 15 fast stage delays after fast node k rose.
* Tap k+6 with a hold gate in the data path missed setup at ss_cold, and tap k+1 still comes before D_k-2 is overwritten.
* Once FIRE is high no compare clock can rise, so the set flop holds without a feedback term.
xcg0 tfb1 FIRE VSS VSS VDD VDD cclk0 sky130_fd_sc_hd__nor2_1 $ unit drive, one clock pin; its delay is common to the data path too
xcg1 tfb2 FIRE VSS VSS VDD VDD cclk1 sky130_fd_sc_hd__nor2_1 $ as xcg0
xcg2 tfb3 FIRE VSS VSS VDD VDD cclk2 sky130_fd_sc_hd__nor2_1 $ as xcg0
xcg3 tfb4 FIRE VSS VSS VDD VDD cclk3 sky130_fd_sc_hd__nor2_1 $ as xcg0
xcg4 tfb5 FIRE VSS VSS VDD VDD cclk4 sky130_fd_sc_hd__nor2_1 $ as xcg0
xcg5 tfb6 FIRE VSS VSS VDD VDD cclk5 sky130_fd_sc_hd__nor2_1 $ as xcg0
xcg6 tfb0 FIRE VSS VSS VDD VDD cclk6 sky130_fd_sc_hd__nor2_1 $ as xcg0

* register the coincidence
xc0 cclk0 cd0 CLR_N VSS VSS VDD VDD c0 sky130_fd_sc_hd__dfrtp_1 $ unit drive, loads are one OR input and one POS gate
xc1 cclk1 cd1 CLR_N VSS VSS VDD VDD c1 sky130_fd_sc_hd__dfrtp_1 $ as xc0
xc2 cclk2 cd2 CLR_N VSS VSS VDD VDD c2 sky130_fd_sc_hd__dfrtp_1 $ as xc0
xc3 cclk3 cd3 CLR_N VSS VSS VDD VDD c3 sky130_fd_sc_hd__dfrtp_1 $ as xc0
xc4 cclk4 cd4 CLR_N VSS VSS VDD VDD c4 sky130_fd_sc_hd__dfrtp_1 $ as xc0
xc5 cclk5 cd5 CLR_N VSS VSS VDD VDD c5 sky130_fd_sc_hd__dfrtp_1 $ as xc0
xc6 cclk6 cd6 CLR_N VSS VSS VDD VDD c6 sky130_fd_sc_hd__dfrtp_1 $ as xc0

* combine into FIRE
xfl c0 c1 c2 c3 VSS VSS VDD VDD fire_lo sky130_fd_sc_hd__nor4_1 $ two levels to FIRE, unit drive into one NAND input
xfh c4 c5 c6 VSS VSS VDD VDD fire_hi sky130_fd_sc_hd__nor3_1 $ as xfl
xfire fire_lo fire_hi VSS VSS VDD VDD FIRE sky130_fd_sc_hd__nand2_2 $ double drive for seven clock gates here, four in the lap counters and the control input

* encode POS
xp0 c1 c3 c5 VSS VSS VDD VDD POS0 sky130_fd_sc_hd__or3_1 $ static once FIRE is set, unit drive is enough
xp1 c2 c3 c6 VSS VSS VDD VDD POS1 sky130_fd_sc_hd__or3_1 $ as xp0
xp2 c4 c5 c6 VSS VSS VDD VDD POS2 sky130_fd_sc_hd__or3_1 $ as xp0

* stop the rings once the lap counters are gated
xqi CLOSED VSS VSS VDD VDD closed_n sky130_fd_sc_hd__inv_1 $ unit drive
xqa ARM closed_n VSS VSS VDD VDD qarm_pre sky130_fd_sc_hd__and2_1 $ unit drive
xqb qarm_pre VSS VSS VDD VDD QARM sky130_fd_sc_hd__buf_2 $ drives the qualifier input and its wire

.ends detect
