* Conversion control

.subckt control CLK RST_N FREE FIRE LAUNCH_S LAUNCH_F ARM CLR_N DONE READY VALID VDD VSS

* buffer the clock
xck CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__clkbuf_2 $ one small load on the CLK line, drives thirteen clock pins with little skew

* hold the registers in reset while FREE is high
* FREE raises both launches whatever ARM is, and the detect would find a coincidence within a relative
* lap of the free-running rings. FREE therefore resets the control as RST_N does, so ARM and CLR_N hold
* the detect and the lap counters clear and DONE, VALID and READY stay low.
xfree FREE RST_N VSS VSS VDD VDD reset_n sky130_fd_sc_hd__and2b_1 $ RST_N and not FREE, unit drive into four reset pins

* synchronise FIRE
* The clear also resets every synchroniser, so READY never waits for a stale launch or FIRE to drain.
xf1 clkb FIRE CLR_N VSS VSS VDD VDD fire_1 sky130_fd_sc_hd__dfrtp_1 $ first stage, a full 5 ns cycle to resolve
xf2 clkb fire_1 CLR_N VSS VSS VDD VDD fire_s sky130_fd_sc_hd__dfrtp_1 $ second stage, unit drive into three gates

* catch both launches
* Each launch is caught on its own rising edge, because FIRE drops both enables as little as 2 ns
* after STOP, too short for a CLK sample. Both launch nets see one clock pin so that t_0 stays balanced.
xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1 $ D of both catch flops
xcs LAUNCH_S tie_hi CLR_N VSS VSS VDD VDD caught_s sky130_fd_sc_hd__dfrtp_1 $ one clock pin on the slow enable, the twin of xcf
xcf LAUNCH_F tie_hi CLR_N VSS VSS VDD VDD caught_f sky130_fd_sc_hd__dfrtp_1 $ same cell as xcs

* synchronise both launches
xl1 clkb caught_s CLR_N VSS VSS VDD VDD sync_s1 sky130_fd_sc_hd__dfrtp_1 $ as xf1
xl2 clkb sync_s1 CLR_N VSS VSS VDD VDD sync_s sky130_fd_sc_hd__dfrtp_1 $ as xf2
xm1 clkb caught_f CLR_N VSS VSS VDD VDD sync_f1 sky130_fd_sc_hd__dfrtp_1 $ as xf1
xm2 clkb sync_f1 CLR_N VSS VSS VDD VDD sync_f sky130_fd_sc_hd__dfrtp_1 $ as xf2, one gate input

* count eleven cycles after launch
* A conversion on the drawn core can take about 40 ns to catch up at ss_cold (T_S T_F / (T_S - T_F)),
* so the timeout must wait for that, the FIRE synchroniser and a 5 ns interval. Eleven cycles still
* bring READY back within 80 ns of a START that never gets a STOP (doc/failures/control-timeout.md).
* The count stops at eleven, so the timeout stays asserted until the clear.
xten timeout sync_s VSS VSS VDD VDD count_en sky130_fd_sc_hd__and2b_1 $ counts while launched and not yet timed out
xt0x t0 count_en VSS VSS VDD VDD t0_d sky130_fd_sc_hd__xor2_1 $ unit drive, 5 ns cycle
xt1a count_en t0 VSS VSS VDD VDD t1_carry sky130_fd_sc_hd__and2_1 $ unit drive
xt1x t1 t1_carry VSS VSS VDD VDD t1_d sky130_fd_sc_hd__xor2_1 $ unit drive
xt2a t1_carry t1 VSS VSS VDD VDD t2_carry sky130_fd_sc_hd__and2_1 $ unit drive
xt2x t2 t2_carry VSS VSS VDD VDD t2_d sky130_fd_sc_hd__xor2_1 $ unit drive
xt3a t2_carry t2 t3 VSS VSS VDD VDD t3_d sky130_fd_sc_hd__a21o_1 $ sets bit 3 on the carry and holds it
xt0 clkb t0_d CLR_N VSS VSS VDD VDD t0 sky130_fd_sc_hd__dfrtp_1 $ unit drive, cleared with the synchronisers
xt1 clkb t1_d CLR_N VSS VSS VDD VDD t1 sky130_fd_sc_hd__dfrtp_1 $ as xt0
xt2 clkb t2_d CLR_N VSS VSS VDD VDD t2 sky130_fd_sc_hd__dfrtp_1 $ as xt0
xt3 clkb t3_d CLR_N VSS VSS VDD VDD t3 sky130_fd_sc_hd__dfrtp_1 $ as xt0
xto t3 t1 t0 VSS VSS VDD VDD timeout sky130_fd_sc_hd__and3_1 $ count of eleven

* assert DONE for one cycle on FIRE or timeout
xdd fire_s timeout done_n VSS VSS VDD VDD done_d sky130_fd_sc_hd__o21a_1 $ one cell for the request and the one-cycle limit
xdone clkb done_d reset_n VSS VSS VDD VDD DONE done_n sky130_fd_sc_hd__dfrbp_1 $ Q_N feeds the clear and the DONE limit without an inverter

* capture VALID with DONE
* VALID needs FIRE and both launches, so a ring launched alone never gives a result.
xgood fire_s sync_s sync_f VSS VSS VDD VDD good sky130_fd_sc_hd__and3_1 $ unit drive, one mux input
xvm VALID good done_d VSS VSS VDD VDD valid_d sky130_fd_sc_hd__mux2_1 $ loads good on the DONE edge, holds otherwise
xvalid clkb valid_d reset_n VSS VSS VDD VDD VALID sky130_fd_sc_hd__dfrtp_1 $ reset by RST_N and FREE only, so VALID holds through the clear

* clear and re-arm in the cycle after DONE
xclr clkb done_n reset_n VSS VSS VDD VDD clr_q sky130_fd_sc_hd__dfrtp_1 $ one flop gives ARM and CLR_N, low together in reset, in FREE and in the clear cycle
xbc clr_q VSS VSS VDD VDD CLR_N sky130_fd_sc_hd__buf_4 $ drives about 50 reset pins across detect, laps and control
xba clr_q VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2 $ drives the detect AND gate and its wire

* register READY while armed and idle
xrn sync_s fire_s DONE VSS VSS VDD VDD ready_d sky130_fd_sc_hd__nor3_1 $ unit drive, one D pin
xready clkb ready_d reset_n VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1 $ unit drive, output port

.ends control
