* Start and stop qualifier

.subckt qualifier START STOP ARM FREE LAUNCH_S LAUNCH_F VDD VSS

* receive START
xrecv_s1 START VSS VSS VDD VDD start_n sky130_fd_sc_hd__inv_1 $ smallest input load on the 50 ohm line
xrecv_s2 start_n VSS VSS VDD VDD start_r sky130_fd_sc_hd__inv_2 $ drives the delay line and a flip-flop clock with a sharp edge

* receive STOP
xrecv_f1 STOP VSS VSS VDD VDD stop_n sky130_fd_sc_hd__inv_1 $ same cell as xrecv_s1
xrecv_f2 stop_n VSS VSS VDD VDD stop_r sky130_fd_sc_hd__inv_2 $ same cell as xrecv_s2

* mark edges seen since ARM rose
* The STOP side mark is unused. It is kept so that both receivers carry the same clock load.
xseen_s start_r ARM ARM VSS VSS VDD VDD start_seen sky130_fd_sc_hd__dfrtp_1 $ drive 1, its clock-to-Q sets the order threshold (Qualifier, Order threshold)
xseen_f stop_r ARM ARM VSS VSS VDD VDD stop_seen sky130_fd_sc_hd__dfrtp_1 $ load twin of xseen_s

* delay START
xdelay_s1 start_r VSS VSS VDD VDD start_d1 sky130_fd_sc_hd__buf_1 $ three buffers and the trim load set the order threshold (Qualifier, Order threshold)
xdelay_s2 start_d1 VSS VSS VDD VDD start_d2 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s3 start_d2 VSS VSS VDD VDD start_d sky130_fd_sc_hd__buf_1 $ as xdelay_s1

* trim the START delay
* An unused inverter input on the first buffer adds about 29 ps at tt. A fourth buffer would put the threshold below zero.
xtrim_s start_d1 VSS VSS VDD VDD trim_s sky130_fd_sc_hd__inv_1 $ load only, its output is left open (Qualifier, Order threshold)

* delay STOP
xdelay_f1 stop_r VSS VSS VDD VDD stop_d1 sky130_fd_sc_hd__buf_1 $ same cell as xdelay_s1
xdelay_f2 stop_d1 VSS VSS VDD VDD stop_d2 sky130_fd_sc_hd__buf_1 $ as xdelay_f1
xdelay_f3 stop_d2 VSS VSS VDD VDD stop_d sky130_fd_sc_hd__buf_1 $ as xdelay_f1

* trim the STOP delay
xtrim_f stop_d1 VSS VSS VDD VDD trim_f sky130_fd_sc_hd__inv_1 $ same cell as xtrim_s

* capture the launch edges
xhold_s start_d ARM ARM VSS VSS VDD VDD hold_s sky130_fd_sc_hd__dfrtp_1 $ same cell as xseen_s, so the STOP twin meets the same setup time
xhold_f stop_d start_seen ARM VSS VSS VDD VDD hold_f sky130_fd_sc_hd__dfrtp_1 $ same cell as xhold_s, samples the START mark and so arbitrates the order

* launch gates
xlaunch_s hold_s FREE VSS VSS VDD VDD LAUNCH_S sky130_fd_sc_hd__or2_2 $ drive 2 for the ring enable pin and its wire, about 10 fF
xlaunch_f hold_f FREE VSS VSS VDD VDD LAUNCH_F sky130_fd_sc_hd__or2_2 $ same cell as xlaunch_s

.ends qualifier
