* Start and stop qualifier

* order mutex
* Each side is an OAI21 of its one-shot and its line end against the other side's latch node. The side
* that rises first pulls its node low and holds it until both its inputs are low, so a STOP that
* lost keeps its claim until its edge has left the line.
.subckt qualifier_mutex SA SB FA FB S_FIRST F_FIRST VDD VSS

* START side, LS low grants START
xns_x LS LF ms VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VT keeps its gain near mid-supply at ss_cold (Qualifier, Order decision)
xns_a ms SA VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the regenerative width, a light load on the one-shot and the line end
xns_b ms SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xns_a
xps_a ps_mid SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only, series pair
xps_b LS SB ps_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xps_a
xps_x LS LF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT at its shortest length, the PMOS gain at ss_cold
xps_y LS LF VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ standard VT at 0.15 um, the PMOS gain at ss_hot
cls LS VSS 1f $ wire estimate

* STOP side, LF low grants STOP
xnf_x LF LS mf VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xns_x
xnf_a mf FA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT turns on earlier in the edge, so a tie goes to STOP
xnf_b mf FB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xns_b, the same load on both line ends
xpf_a pf_mid FA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xps_a
xpf_b LF FB pf_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xps_b
xpf_x LF LS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xps_x
xpf_y LF LS VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ mirror of xps_y
clf LF VSS 1f $ wire estimate

* balance the line ends
* The series PMOS on each line end takes a charge that follows its own side's latch node, which
* differs between the sides once the mutex has decided. Each line end also carries a PMOS gate
* on the other side's node, so both see the same load in every state.
xbs LF SB LF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of xpf_b
xbf LS FB LS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of xps_b

* filters, both grants low while LS and LF sit together
xfs_p S_FIRST LS LF VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low VT lets the grant rise sooner after the latch splits, drives one gate input
xfs_n S_FIRST LS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the grant low
xff_p F_FIRST LF LS VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of xfs_p
xff_n F_FIRST LF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xfs_n

.ends qualifier_mutex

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
xdelay_s1 shot_s VSS VSS VDD VDD start_d1 sky130_fd_sc_hd__buf_1 $ seven buffers outlast the mutex 0.01 ps past its threshold at every corner (Qualifier, Order decision)
xdelay_s2 start_d1 VSS VSS VDD VDD start_d2 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s3 start_d2 VSS VSS VDD VDD start_d3 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s4 start_d3 VSS VSS VDD VDD start_d4 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s5 start_d4 VSS VSS VDD VDD start_d5 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s6 start_d5 VSS VSS VDD VDD start_d6 sky130_fd_sc_hd__buf_1 $ as xdelay_s1
xdelay_s7 start_d6 VSS VSS VDD VDD start_d sky130_fd_sc_hd__buf_1 $ as xdelay_s1

* delay STOP
xdelay_f1 shot_f VSS VSS VDD VDD stop_d1 sky130_fd_sc_hd__buf_1 $ same cell as xdelay_s1
xdelay_f2 stop_d1 VSS VSS VDD VDD stop_d2 sky130_fd_sc_hd__buf_1 $ same cell as xdelay_s2
xdelay_f3 stop_d2 VSS VSS VDD VDD stop_d3 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f4 stop_d3 VSS VSS VDD VDD stop_d4 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f5 stop_d4 VSS VSS VDD VDD stop_d5 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f6 stop_d5 VSS VSS VDD VDD stop_d6 sky130_fd_sc_hd__buf_1 $ as xdelay_f2
xdelay_f7 stop_d6 VSS VSS VDD VDD stop_d sky130_fd_sc_hd__buf_1 $ as xdelay_f2

* decide the order
* The START claim reaches the mutex through an RC, so STOP must follow START by the RC delay and the
* low-VT lead of the STOP inputs to lose the mutex to it. The line end times the launch, and the
* grant only opens the gate ahead of it.
xskew shot_s claim_s VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ about 8 kohm into the mutex input, for a threshold of 20 to 35 ps
xorder claim_s start_d shot_f stop_d start_first stop_first VDD VSS qualifier_mutex

* re-arm the STOP one-shot after a rejected edge
* A STOP that lost clears its own one-shot once the edge is at the end of the line, so the next STOP
* edge is taken. Each STOP clock edge that meets the armed converter before START is taken and
* rejected this way, about 286 fJ an edge at tt (Qualifier).
xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1 $ fixed inputs of the START twins
xrearm_f stop_d stop_first ARM VSS VSS VDD VDD arm_f sky130_fd_sc_hd__a21boi_0 $ ARM and not (end of line and lost), one reset pin
xrearm_s start_d tie_lo ARM VSS VSS VDD VDD arm_s sky130_fd_sc_hd__a21boi_0 $ load twin of xrearm_f, gives ARM

* launch gates
xlaunch_s start_d tie_hi ARM FREE VSS VSS VDD VDD LAUNCH_S sky130_fd_sc_hd__a31o_2 $ drive 2 for the ring enable, the control clock pin and their wire
xlaunch_f stop_d start_first ARM FREE VSS VSS VDD VDD LAUNCH_F sky130_fd_sc_hd__a31o_2 $ same cell as xlaunch_s, blocks a STOP that lost

.ends qualifier
