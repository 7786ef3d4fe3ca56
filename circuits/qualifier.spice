* Start and stop qualifier

.subckt qualifier START STOP ARM FREE LAUNCH_S LAUNCH_F VDD VSS

* receive START
xrecv_s1 START VSS VSS VDD VDD start_n sky130_fd_sc_hd__inv_1 $ smallest input load on the 50 ohm line
xrecv_s2 start_n VSS VSS VDD VDD start_r sky130_fd_sc_hd__inv_2 $ sharp edge into the one-shot clock

* receive STOP
xrecv_f1 STOP VSS VSS VDD VDD stop_n sky130_fd_sc_hd__inv_1 $ same cell as xrecv_s1
xrecv_f2 stop_n VSS VSS VDD VDD stop_r sky130_fd_sc_hd__inv_2 $ same cell as xrecv_s2

* one-shots
* Each received edge reaches one flop and nothing else. A runt either sets it to a full level, which
* then marks and launches, or leaves it clear, so the mark and the launch can never disagree.
xshot_s start_r ARM arm_s VSS VSS VDD VDD shot_s sky130_fd_sc_hd__dfrtp_1 $ regenerating latch pair, held until its clear
xshot_f stop_r ARM arm_f VSS VSS VDD VDD shot_f sky130_fd_sc_hd__dfrtp_1 $ same cell as xshot_s

* delay START
xdelay_s1 shot_s VSS VSS VDD VDD start_d1 sky130_fd_sc_hd__buf_1 $ six buffers outlast the order flop at ss_cold (Qualifier, Order decision)
xdelay_s2 start_d1 VSS VSS VDD VDD start_d2 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s3 start_d2 VSS VSS VDD VDD start_d3 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s4 start_d3 VSS VSS VDD VDD start_d4 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s5 start_d4 VSS VSS VDD VDD start_d5 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s6 start_d5 VSS VSS VDD VDD start_d sky130_fd_sc_hd__buf_1 $ as xdelay_s1

* delay STOP
xdelay_f1 shot_f VSS VSS VDD VDD stop_d1 sky130_fd_sc_hd__buf_1 $ same cell as xdelay_s1
xdelay_f2 stop_d1 VSS VSS VDD VDD stop_d2 sky130_fd_sc_hd__buf_1 $ same cell as xdelay_s2
xdelay_f3 stop_d2 VSS VSS VDD VDD stop_d3 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f4 stop_d3 VSS VSS VDD VDD stop_d4 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f5 stop_d4 VSS VSS VDD VDD stop_d5 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f6 stop_d5 VSS VSS VDD VDD stop_d sky130_fd_sc_hd__buf_1 $ as xdelay_f2

* decide the order
* The order flop samples the START one-shot on the STOP one-shot, so the threshold is its setup time.
* It drives only the launch gate and the re-arm, and it settles while the edge runs down the line.
xorder shot_f shot_s ARM VSS VSS VDD VDD accept accept_n sky130_fd_sc_hd__dfrbp_1 $ setup puts the threshold between 0 and 70 ps, Q_N saves an inverter in the re-arm (Qualifier, Order decision)
xtwin shot_s shot_f ARM VSS VSS VDD VDD twin twin_n sky130_fd_sc_hd__dfrbp_1 $ load twin of xorder, outputs unused

* re-arm the STOP one-shot after a rejected edge
* A STOP that came first clears its own one-shot once the edge is at the end of the line, so the
* next STOP edge is taken.
xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1 $ low input of the START twin
xrearm_f stop_d accept_n ARM VSS VSS VDD VDD arm_f sky130_fd_sc_hd__a21boi_0 $ ARM and not (end of line and rejected), one reset pin
xrearm_s start_d tie_lo ARM VSS VSS VDD VDD arm_s sky130_fd_sc_hd__a21boi_0 $ load twin of xrearm_f, gives ARM

* launch gates
xlaunch_s start_d ARM FREE VSS VSS VDD VDD LAUNCH_S sky130_fd_sc_hd__a21o_2 $ drive 2 for the ring enable, the control clock pin and their wire
xlaunch_f stop_d accept FREE VSS VSS VDD VDD LAUNCH_F sky130_fd_sc_hd__a21o_2 $ same cell as xlaunch_s, blocks a rejected STOP

.ends qualifier
