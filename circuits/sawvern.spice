* Sawvern top level

.subckt sawvern START STOP CLK RST_N FREE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ NS_R0 NS_R1 NS_R2 NS_R3 NS_R4 NS_R5 NS_F0 NS_F1 NS_F2 NS_F3 NS_F4 NS_F5
+ NF_R0 NF_R1 NF_R2 NF_R3 NF_R4 NF_R5 NF_F0 NF_F1 NF_F2 NF_F3 NF_F4 NF_F5
+ POS0 POS1 POS2 DONE READY VALID VDD VSS

xqualifier START STOP QARM FREE LAUNCH_S LAUNCH_F VDD VSS qualifier
xdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBN VDD VSS trim_dac
xcore LAUNCH_S LAUNCH_F VBN CS0 CF0 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TF0 TF1 TF2 TF3 TF4 TF5 TF6 FF0 FF1 FF2 FF3 FF4 FF5 FF6 VDD VSS core
xdetect TS0 TS1 TS2 TS3 TS4 TS5 TS6 TF0 TF1 TF2 TF3 TF4 TF5 TF6 FF0 FF1 FF2 FF3 FF4 FF5 FF6 ARM CLR_N FIRE POS0 POS1 POS2 QARM CLOSED VDD VSS detect
xlaps CS0 CF0 FIRE CLR_N CLOSED
+ NS_R0 NS_R1 NS_R2 NS_R3 NS_R4 NS_R5 NS_F0 NS_F1 NS_F2 NS_F3 NS_F4 NS_F5
+ NF_R0 NF_R1 NF_R2 NF_R3 NF_R4 NF_R5 NF_F0 NF_F1 NF_F2 NF_F3 NF_F4 NF_F5 VDD VSS laps
xcontrol CLK RST_N FREE FIRE LAUNCH_S LAUNCH_F ARM CLR_N DONE READY VALID VDD VSS control

.ends sawvern
