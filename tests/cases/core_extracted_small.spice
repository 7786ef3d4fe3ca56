* Small extracted core for the node-capacitance reader

* capacitor outside the core, which the reader must leave out
.subckt other A VSS
C1 s0 VSS 100f
.ends other

.subckt core EN_S EN_F VBN VDD VSS
Cw0 s0 VSS 10f
Cw1 VSS f0 9e-15
Cw2 as0 VSS 8f
Cw3 af0 VDD 0.006p
Cw4 s1 VSS 11f
Cw5 VSS f1 9e-15
Cw6 as1 VSS 8f
Cw7 af1 VDD 0.006p
Cw8 s2 VSS 12f
Cw9 VSS f2 9e-15
Cw10 as2 VSS 8f
Cw11 af2 VDD 0.006p
Cw12 s3 VSS 13f
Cw13 VSS f3 9e-15
Cw14 as3 VSS 8f
Cw15 af3 VDD 0.006p
Cw16 s4 VSS 14f
Cw17 VSS f4 9e-15
Cw18 as4 VSS 8f
Cw19 af4 VDD 0.006p
Cw20 s5 VSS 15f
Cw21 VSS f5 9e-15
Cw22 as5 VSS 8f
Cw23 af5 VDD 0.006p
Cw24 s6 VSS 16f
Cw25 VSS f6 9e-15
Cw26 as6 VSS 8f
Cw27 af6 VDD 0.006p
Cw28 s1 f1 0.7f
.ends core
