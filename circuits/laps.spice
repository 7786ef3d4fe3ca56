* Lap counters

.subckt laps TS0 TF0 FIRE CLR_N CLOSED NS_R0 NS_R1 NS_R2 NS_R3 NS_R4 NS_R5 NS_F0 NS_F1 NS_F2 NS_F3 NS_F4 NS_F5 NF_R0 NF_R1 NF_R2 NF_R3 NF_R4 NF_R5 NF_F0 NF_F1 NF_F2 NF_F3 NF_F4 NF_F5 VDD VSS

* gate the count clocks with FIRE
* Each gate is a latch, transparent while its clock is low, and an AND gate, so FIRE never cuts a
* count pulse short. An AND or NOR gate alone did, and a pulse cut under the flop's minimum width lost
* a count 1.6 comparisons before FIRE (doc/failures/laps-truncated-count.md).
xfn FIRE VSS VSS VDD VDD fire_n sky130_fd_sc_hd__inv_1 $ unit drive into four latch D pins
xis TS0 VSS VSS VDD VDD ts0_n sky130_fd_sc_hd__inv_1 $ unit drive, one latch and one gate input
xif TF0 VSS VSS VDD VDD tf0_n sky130_fd_sc_hd__inv_1 $ as xis
xlsr fire_n TS0 VSS VSS VDD VDD open_sr sky130_fd_sc_hd__dlxtn_1 $ holds FIRE while TS0 is high, its output also tells that the gate has closed
xlsf fire_n ts0_n VSS VSS VDD VDD open_sf sky130_fd_sc_hd__dlxtn_1 $ as xlsr, for the falling edges
xlfr fire_n TF0 VSS VSS VDD VDD open_fr sky130_fd_sc_hd__dlxtn_1 $ as xlsr
xlff fire_n tf0_n VSS VSS VDD VDD open_ff sky130_fd_sc_hd__dlxtn_1 $ as xlsf
xgsr TS0 open_sr VSS VSS VDD VDD clk_sr sky130_fd_sc_hd__and2_1 $ passes rising TS0 edges while its latch is open, one clock pin of load
xgsf ts0_n open_sf VSS VSS VDD VDD clk_sf sky130_fd_sc_hd__and2_1 $ passes falling TS0 edges
xgfr TF0 open_fr VSS VSS VDD VDD clk_fr sky130_fd_sc_hd__and2_1 $ passes rising TF0 edges
xgff tf0_n open_ff VSS VSS VDD VDD clk_ff sky130_fd_sc_hd__and2_1 $ passes falling TF0 edges

* tell when every gate has closed
* A latch closes only in its clock's low phase, up to half a lap after FIRE. The rings must run until
* then, because a ring stopped earlier cut a node-0 phase short and the narrow pulse was counted
* (doc/failures/laps-stop-pulse.md).
xclosed open_sr open_sf open_fr open_ff VSS VSS VDD VDD CLOSED sky130_fd_sc_hd__nor4_1 $ unit drive into the ring-stop gate

* count slow-ring rising edges
xsr0 clk_sr sr_n0 CLR_N VSS VSS VDD VDD NS_R0 sr_n0 sky130_fd_sc_hd__dfrbp_1 $ toggles every lap, Q_N closes the toggle loop without an inverter; clock-to-Q plus setup is set against T_F at ss_cold
xsr1 sr_n0 sr_n1 CLR_N VSS VSS VDD VDD NS_R1 sr_n1 sky130_fd_sc_hd__dfrbp_1 $ ripple stage, half the rate of the one before
xsr2 sr_n1 sr_n2 CLR_N VSS VSS VDD VDD NS_R2 sr_n2 sky130_fd_sc_hd__dfrbp_1 $ as xsr1
xsr3 sr_n2 sr_n3 CLR_N VSS VSS VDD VDD NS_R3 sr_n3 sky130_fd_sc_hd__dfrbp_1 $ as xsr1
xsr4 sr_n3 sr_n4 CLR_N VSS VSS VDD VDD NS_R4 sr_n4 sky130_fd_sc_hd__dfrbp_1 $ as xsr1
xsr5 sr_n4 sr_n5 CLR_N VSS VSS VDD VDD NS_R5 sr_n5 sky130_fd_sc_hd__dfrbp_1 $ as xsr1

* count slow-ring falling edges
xsf0 clk_sf sf_n0 CLR_N VSS VSS VDD VDD NS_F0 sf_n0 sky130_fd_sc_hd__dfrbp_1 $ as xsr0
xsf1 sf_n0 sf_n1 CLR_N VSS VSS VDD VDD NS_F1 sf_n1 sky130_fd_sc_hd__dfrbp_1 $ ripple stage, half the rate of the one before
xsf2 sf_n1 sf_n2 CLR_N VSS VSS VDD VDD NS_F2 sf_n2 sky130_fd_sc_hd__dfrbp_1 $ as xsf1
xsf3 sf_n2 sf_n3 CLR_N VSS VSS VDD VDD NS_F3 sf_n3 sky130_fd_sc_hd__dfrbp_1 $ as xsf1
xsf4 sf_n3 sf_n4 CLR_N VSS VSS VDD VDD NS_F4 sf_n4 sky130_fd_sc_hd__dfrbp_1 $ as xsf1
xsf5 sf_n4 sf_n5 CLR_N VSS VSS VDD VDD NS_F5 sf_n5 sky130_fd_sc_hd__dfrbp_1 $ as xsf1

* count fast-ring rising edges
xfr0 clk_fr fr_n0 CLR_N VSS VSS VDD VDD NF_R0 fr_n0 sky130_fd_sc_hd__dfrbp_1 $ toggles every fast lap, the tightest loop in the block; margin against T_F from laps_counter at ss_cold and ff_cold
xfr1 fr_n0 fr_n1 CLR_N VSS VSS VDD VDD NF_R1 fr_n1 sky130_fd_sc_hd__dfrbp_1 $ ripple stage, half the rate of the one before
xfr2 fr_n1 fr_n2 CLR_N VSS VSS VDD VDD NF_R2 fr_n2 sky130_fd_sc_hd__dfrbp_1 $ as xfr1
xfr3 fr_n2 fr_n3 CLR_N VSS VSS VDD VDD NF_R3 fr_n3 sky130_fd_sc_hd__dfrbp_1 $ as xfr1
xfr4 fr_n3 fr_n4 CLR_N VSS VSS VDD VDD NF_R4 fr_n4 sky130_fd_sc_hd__dfrbp_1 $ as xfr1
xfr5 fr_n4 fr_n5 CLR_N VSS VSS VDD VDD NF_R5 fr_n5 sky130_fd_sc_hd__dfrbp_1 $ as xfr1

* count fast-ring falling edges
xff0 clk_ff ff_n0 CLR_N VSS VSS VDD VDD NF_F0 ff_n0 sky130_fd_sc_hd__dfrbp_1 $ toggles every fast lap, the tightest loop in the block; margin against T_F from laps_counter at ss_cold and ff_cold
xff1 ff_n0 ff_n1 CLR_N VSS VSS VDD VDD NF_F1 ff_n1 sky130_fd_sc_hd__dfrbp_1 $ ripple stage, half the rate of the one before
xff2 ff_n1 ff_n2 CLR_N VSS VSS VDD VDD NF_F2 ff_n2 sky130_fd_sc_hd__dfrbp_1 $ as xff1
xff3 ff_n2 ff_n3 CLR_N VSS VSS VDD VDD NF_F3 ff_n3 sky130_fd_sc_hd__dfrbp_1 $ as xff1
xff4 ff_n3 ff_n4 CLR_N VSS VSS VDD VDD NF_F4 ff_n4 sky130_fd_sc_hd__dfrbp_1 $ as xff1
xff5 ff_n4 ff_n5 CLR_N VSS VSS VDD VDD NF_F5 ff_n5 sky130_fd_sc_hd__dfrbp_1 $ as xff1

.ends laps
