* Schematic core, no extracted wiring

.subckt core EN_S EN_F VBN VDD VSS
xslow EN_S VBN S0 S1 S2 S3 S4 S5 S6 VDD VSS ring_slow
xfast EN_F F0 F1 F2 F3 F4 F5 F6 VDD VSS ring_fast
.ends core
