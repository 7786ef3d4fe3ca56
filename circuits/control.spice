* Conversion control

.subckt control CLK RST_N FIRE LAUNCH ARM CLR_N DONE READY VALID VDD VSS

* buffer the clock
xck CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__clkbuf_2 $ one small load on the CLK line, drives eleven clock pins with little skew

* synchronise FIRE and LAUNCH
* The clear also resets both synchronisers, so READY never waits for a stale LAUNCH or FIRE to drain.
xf1 clkb FIRE CLR_N VSS VSS VDD VDD fire_1 sky130_fd_sc_hd__dfrtp_1 $ first stage, a full 5 ns cycle to resolve
xf2 clkb fire_1 CLR_N VSS VSS VDD VDD fire_s sky130_fd_sc_hd__dfrtp_1 $ second stage, unit drive into three gates
xl1 clkb LAUNCH CLR_N VSS VSS VDD VDD launch_1 sky130_fd_sc_hd__dfrtp_1 $ as xf1
xl2 clkb launch_1 CLR_N VSS VSS VDD VDD launch_s sky130_fd_sc_hd__dfrtp_1 $ as xf2

* count six cycles after launch
* The count runs only while launch_s is high and bit 2 is sticky, so the timeout stays asserted until the clear.
xt0x t0 launch_s VSS VSS VDD VDD t0_d sky130_fd_sc_hd__xor2_1 $ unit drive, 5 ns cycle
xt1a launch_s t0 VSS VSS VDD VDD t1_carry sky130_fd_sc_hd__and2_1 $ unit drive
xt1x t1 t1_carry VSS VSS VDD VDD t1_d sky130_fd_sc_hd__xor2_1 $ unit drive
xt2a launch_s t0 t1 t2 VSS VSS VDD VDD t2_d sky130_fd_sc_hd__a31o_1 $ sets bit 2 on the carry and holds it
xt0 clkb t0_d CLR_N VSS VSS VDD VDD t0 sky130_fd_sc_hd__dfrtp_1 $ unit drive, cleared with the synchronisers
xt1 clkb t1_d CLR_N VSS VSS VDD VDD t1 sky130_fd_sc_hd__dfrtp_1 $ as xt0
xt2 clkb t2_d CLR_N VSS VSS VDD VDD t2 sky130_fd_sc_hd__dfrtp_1 $ as xt0
xto t2 t1 VSS VSS VDD VDD timeout sky130_fd_sc_hd__and2_1 $ count of six or more

* assert DONE for one cycle on FIRE or timeout
xdd fire_s timeout done_n VSS VSS VDD VDD done_d sky130_fd_sc_hd__o21a_1 $ one cell for the request and the one-cycle limit
xdone clkb done_d RST_N VSS VSS VDD VDD DONE done_n sky130_fd_sc_hd__dfrbp_1 $ Q_N feeds the clear and the DONE limit without an inverter

* capture VALID with DONE
xvm VALID fire_s done_d VSS VSS VDD VDD valid_d sky130_fd_sc_hd__mux2_1 $ loads fire_s on the DONE edge, holds otherwise
xvalid clkb valid_d RST_N VSS VSS VDD VDD VALID sky130_fd_sc_hd__dfrtp_1 $ reset by RST_N only, so VALID holds through the clear

* clear and re-arm in the cycle after DONE
xclr clkb done_n RST_N VSS VSS VDD VDD clr_q sky130_fd_sc_hd__dfrtp_1 $ one flop gives ARM and CLR_N, low together in reset and in the clear cycle
xbc clr_q VSS VSS VDD VDD CLR_N sky130_fd_sc_hd__buf_4 $ drives about 50 reset pins across detect, laps and control
xba clr_q VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2 $ drives the detect AND gate and its wire

* register READY while armed and idle
xrn launch_s fire_s DONE VSS VSS VDD VDD ready_d sky130_fd_sc_hd__nor3_1 $ unit drive, one D pin
xready clkb ready_d RST_N VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1 $ unit drive, output port

.ends control
