* Trim DAC, 5-bit res_high_po string

* eight string units in series
.subckt trim_dac_unit8 A B VSS
xr0 A u1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; same unit as every other string resistor, so the tap ratios hold at every corner
xr1 u1 u2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xr2 u2 u3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xr3 u3 u4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xr4 u4 u5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xr5 u5 u6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xr6 u6 u7 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xr7 u7 B VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
.ends trim_dac_unit8

.subckt trim_dac T0 T1 T2 T3 T4 VBN VDD VSS

* VDD down to tap 0, 20 units
xtop0 VDD top0 VSS trim_dac_unit8 ; code 0 at VBN/VDD 0.94, LSB 14 ps at ss_hot (doc/tables/dac_taps.csv)
xtop1 top0 top1 VSS trim_dac_unit8 ; eight string units
xru1 top1 top2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; unit, 1.41 x 1 um, string current about 11 uA at tt
xru2 top2 top3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru3 top3 top4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru4 top4 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit

* tap segments, one unit where the LSB moves fastest
xru5 tap0 tap0_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 35 units to tap 1 (doc/tables/dac_taps.csv)
xru6 tap0_1 tap0_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru7 tap0_2 tap0_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru8 tap0_3 tap0_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru9 tap0_4 tap0_5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru10 tap0_5 tap0_6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru11 tap0_6 tap0_7 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru12 tap0_7 tap0_8 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru13 tap0_8 tap0_9 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru14 tap0_9 tap0_10 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru15 tap0_10 tap0_11 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru16 tap0_11 tap0_12 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru17 tap0_12 tap0_13 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru18 tap0_13 tap0_14 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru19 tap0_14 tap0_15 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru20 tap0_15 tap0_16 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru21 tap0_16 tap0_17 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru22 tap0_17 tap0_18 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru23 tap0_18 tap0_19 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru24 tap0_19 tap0_20 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru25 tap0_20 tap0_21 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru26 tap0_21 tap0_22 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru27 tap0_22 tap0_23 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru28 tap0_23 tap0_24 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru29 tap0_24 tap0_25 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru30 tap0_25 tap0_26 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru31 tap0_26 tap0_27 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru32 tap0_27 tap0_28 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru33 tap0_28 tap0_29 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru34 tap0_29 tap0_30 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru35 tap0_30 tap0_31 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru36 tap0_31 tap0_32 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru37 tap0_32 tap0_33 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru38 tap0_33 tap0_34 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru39 tap0_34 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru40 tap1 tap1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 20 units to tap 2 (doc/tables/dac_taps.csv)
xru41 tap1_1 tap1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru42 tap1_2 tap1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru43 tap1_3 tap1_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru44 tap1_4 tap1_5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru45 tap1_5 tap1_6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru46 tap1_6 tap1_7 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru47 tap1_7 tap1_8 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru48 tap1_8 tap1_9 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru49 tap1_9 tap1_10 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru50 tap1_10 tap1_11 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru51 tap1_11 tap1_12 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru52 tap1_12 tap1_13 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru53 tap1_13 tap1_14 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru54 tap1_14 tap1_15 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru55 tap1_15 tap1_16 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru56 tap1_16 tap1_17 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru57 tap1_17 tap1_18 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru58 tap1_18 tap1_19 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru59 tap1_19 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru60 tap2 tap2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 14 units to tap 3 (doc/tables/dac_taps.csv)
xru61 tap2_1 tap2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru62 tap2_2 tap2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru63 tap2_3 tap2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru64 tap2_4 tap2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru65 tap2_5 tap2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru66 tap2_6 tap2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru67 tap2_7 tap2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru68 tap2_8 tap2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru69 tap2_9 tap2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru70 tap2_10 tap2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru71 tap2_11 tap2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru72 tap2_12 tap2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru73 tap2_13 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru74 tap3 tap3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 9 units to tap 4 (doc/tables/dac_taps.csv)
xru75 tap3_1 tap3_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru76 tap3_2 tap3_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru77 tap3_3 tap3_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru78 tap3_4 tap3_5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru79 tap3_5 tap3_6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru80 tap3_6 tap3_7 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru81 tap3_7 tap3_8 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru82 tap3_8 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru83 tap4 tap4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 6 units to tap 5 (doc/tables/dac_taps.csv)
xru84 tap4_1 tap4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru85 tap4_2 tap4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru86 tap4_3 tap4_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru87 tap4_4 tap4_5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru88 tap4_5 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru89 tap5 tap5_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 5 units to tap 6 (doc/tables/dac_taps.csv)
xru90 tap5_1 tap5_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru91 tap5_2 tap5_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru92 tap5_3 tap5_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru93 tap5_4 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru94 tap6 tap6_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 4 units to tap 7 (doc/tables/dac_taps.csv)
xru95 tap6_1 tap6_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru96 tap6_2 tap6_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru97 tap6_3 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru98 tap7 tap7_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 3 units to tap 8 (doc/tables/dac_taps.csv)
xru99 tap7_1 tap7_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru100 tap7_2 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru101 tap8 tap8_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 3 units to tap 9 (doc/tables/dac_taps.csv)
xru102 tap8_1 tap8_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru103 tap8_2 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru104 tap9 tap9_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 10 (doc/tables/dac_taps.csv)
xru105 tap9_1 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru106 tap10 tap10_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 6 units to tap 11 (doc/tables/dac_taps.csv)
xru107 tap10_1 tap10_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru108 tap10_2 tap10_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru109 tap10_3 tap10_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru110 tap10_4 tap10_5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru111 tap10_5 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru112 tap11 tap11_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 5 units to tap 12 (doc/tables/dac_taps.csv)
xru113 tap11_1 tap11_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru114 tap11_2 tap11_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru115 tap11_3 tap11_4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru116 tap11_4 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru117 tap12 tap12_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 4 units to tap 13 (doc/tables/dac_taps.csv)
xru118 tap12_1 tap12_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru119 tap12_2 tap12_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru120 tap12_3 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru121 tap13 tap13_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 3 units to tap 14 (doc/tables/dac_taps.csv)
xru122 tap13_1 tap13_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru123 tap13_2 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru124 tap14 tap14_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 3 units to tap 15 (doc/tables/dac_taps.csv)
xru125 tap14_1 tap14_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru126 tap14_2 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru127 tap15 tap15_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 16 (doc/tables/dac_taps.csv)
xru128 tap15_1 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru129 tap16 tap16_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 4 units to tap 17 (doc/tables/dac_taps.csv)
xru130 tap16_1 tap16_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru131 tap16_2 tap16_3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru132 tap16_3 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru133 tap17 tap17_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 3 units to tap 18 (doc/tables/dac_taps.csv)
xru134 tap17_1 tap17_2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru135 tap17_2 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru136 tap18 tap18_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 19 (doc/tables/dac_taps.csv)
xru137 tap18_1 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru138 tap19 tap19_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 20 (doc/tables/dac_taps.csv)
xru139 tap19_1 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru140 tap20 tap20_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 21 (doc/tables/dac_taps.csv)
xru141 tap20_1 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru142 tap21 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 22 (doc/tables/dac_taps.csv)
xru143 tap22 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 23 (doc/tables/dac_taps.csv)
xru144 tap23 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 24 (doc/tables/dac_taps.csv)
xru145 tap24 tap24_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 25 (doc/tables/dac_taps.csv)
xru146 tap24_1 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru147 tap25 tap25_1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 2 units to tap 26 (doc/tables/dac_taps.csv)
xru148 tap25_1 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru149 tap26 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 27 (doc/tables/dac_taps.csv)
xru150 tap27 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 28 (doc/tables/dac_taps.csv)
xru151 tap28 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 29 (doc/tables/dac_taps.csv)
xru152 tap29 tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 30 (doc/tables/dac_taps.csv)
xru153 tap30 tap31 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; 1 unit to tap 31 (doc/tables/dac_taps.csv)

* tap 31 down to VSS, 151 units
xru154 tap31 bot0 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; sets the lowest VBN/VDD, 0.47 (doc/tables/dac_taps.csv)
xru155 bot0 bot1 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru156 bot1 bot2 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru157 bot2 bot3 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru158 bot3 bot4 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru159 bot4 bot5 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xru160 bot5 bot6 VSS sky130_fd_pr__res_high_po w=1.41 l=1 ; string unit
xbot0 bot6 bot7 VSS trim_dac_unit8 ; eight string units
xbot1 bot7 bot8 VSS trim_dac_unit8 ; eight string units
xbot2 bot8 bot9 VSS trim_dac_unit8 ; eight string units
xbot3 bot9 bot10 VSS trim_dac_unit8 ; eight string units
xbot4 bot10 bot11 VSS trim_dac_unit8 ; eight string units
xbot5 bot11 bot12 VSS trim_dac_unit8 ; eight string units
xbot6 bot12 bot13 VSS trim_dac_unit8 ; eight string units
xbot7 bot13 bot14 VSS trim_dac_unit8 ; eight string units
xbot8 bot14 bot15 VSS trim_dac_unit8 ; eight string units
xbot9 bot15 bot16 VSS trim_dac_unit8 ; eight string units
xbot10 bot16 bot17 VSS trim_dac_unit8 ; eight string units
xbot11 bot17 bot18 VSS trim_dac_unit8 ; eight string units
xbot12 bot18 bot19 VSS trim_dac_unit8 ; eight string units
xbot13 bot19 bot20 VSS trim_dac_unit8 ; eight string units
xbot14 bot20 bot21 VSS trim_dac_unit8 ; eight string units
xbot15 bot21 bot22 VSS trim_dac_unit8 ; eight string units
xbot16 bot22 bot23 VSS trim_dac_unit8 ; eight string units
xbot17 bot23 VSS VSS trim_dac_unit8 ; eight string units

* invert the code bits
xpi0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static select line, minimum drive is enough
xni0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device
xpi1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter on a static line
xni1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter on a static line
xpi2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter on a static line
xni2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter on a static line
xpi3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter on a static line
xni3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter on a static line
xpi4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter on a static line
xni4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter on a static line

* select one tap, T0 first
xn0_0a m0_0 TB0 tap0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; wide enough that the switch path adds about 50 kohm to the string at ss_hot (benches/blocks/dac_noise.sp), settling under 1 us
xp0_0a m0_0 T0 tap0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; PMOS half passes the taps above VDD - Vth
xn0_0b m0_0 T0 tap1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_0b m0_0 TB0 tap1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_1a m0_1 TB0 tap2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_1a m0_1 T0 tap2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_1b m0_1 T0 tap3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_1b m0_1 TB0 tap3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_2a m0_2 TB0 tap4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_2a m0_2 T0 tap4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_2b m0_2 T0 tap5 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_2b m0_2 TB0 tap5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_3a m0_3 TB0 tap6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_3a m0_3 T0 tap6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_3b m0_3 T0 tap7 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_3b m0_3 TB0 tap7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_4a m0_4 TB0 tap8 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_4a m0_4 T0 tap8 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_4b m0_4 T0 tap9 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_4b m0_4 TB0 tap9 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_5a m0_5 TB0 tap10 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_5a m0_5 T0 tap10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_5b m0_5 T0 tap11 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_5b m0_5 TB0 tap11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_6a m0_6 TB0 tap12 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_6a m0_6 T0 tap12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_6b m0_6 T0 tap13 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_6b m0_6 TB0 tap13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_7a m0_7 TB0 tap14 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_7a m0_7 T0 tap14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_7b m0_7 T0 tap15 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_7b m0_7 TB0 tap15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_8a m0_8 TB0 tap16 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_8a m0_8 T0 tap16 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_8b m0_8 T0 tap17 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_8b m0_8 TB0 tap17 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_9a m0_9 TB0 tap18 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_9a m0_9 T0 tap18 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_9b m0_9 T0 tap19 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_9b m0_9 TB0 tap19 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_10a m0_10 TB0 tap20 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_10a m0_10 T0 tap20 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_10b m0_10 T0 tap21 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_10b m0_10 TB0 tap21 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_11a m0_11 TB0 tap22 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_11a m0_11 T0 tap22 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_11b m0_11 T0 tap23 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_11b m0_11 TB0 tap23 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_12a m0_12 TB0 tap24 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_12a m0_12 T0 tap24 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_12b m0_12 T0 tap25 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_12b m0_12 TB0 tap25 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_13a m0_13 TB0 tap26 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_13a m0_13 T0 tap26 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_13b m0_13 T0 tap27 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_13b m0_13 TB0 tap27 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_14a m0_14 TB0 tap28 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_14a m0_14 T0 tap28 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_14b m0_14 T0 tap29 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_14b m0_14 TB0 tap29 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_15a m0_15 TB0 tap30 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_15a m0_15 T0 tap30 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn0_15b m0_15 T0 tap31 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp0_15b m0_15 TB0 tap31 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a

xn1_0a m1_0 TB1 m0_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_0a m1_0 T1 m0_0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_0b m1_0 T1 m0_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_0b m1_0 TB1 m0_1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_1a m1_1 TB1 m0_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_1a m1_1 T1 m0_2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_1b m1_1 T1 m0_3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_1b m1_1 TB1 m0_3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_2a m1_2 TB1 m0_4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_2a m1_2 T1 m0_4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_2b m1_2 T1 m0_5 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_2b m1_2 TB1 m0_5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_3a m1_3 TB1 m0_6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_3a m1_3 T1 m0_6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_3b m1_3 T1 m0_7 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_3b m1_3 TB1 m0_7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_4a m1_4 TB1 m0_8 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_4a m1_4 T1 m0_8 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_4b m1_4 T1 m0_9 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_4b m1_4 TB1 m0_9 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_5a m1_5 TB1 m0_10 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_5a m1_5 T1 m0_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_5b m1_5 T1 m0_11 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_5b m1_5 TB1 m0_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_6a m1_6 TB1 m0_12 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_6a m1_6 T1 m0_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_6b m1_6 T1 m0_13 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_6b m1_6 TB1 m0_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_7a m1_7 TB1 m0_14 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_7a m1_7 T1 m0_14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn1_7b m1_7 T1 m0_15 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp1_7b m1_7 TB1 m0_15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a

xn2_0a m2_0 TB2 m1_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_0a m2_0 T2 m1_0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_0b m2_0 T2 m1_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_0b m2_0 TB2 m1_1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_1a m2_1 TB2 m1_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_1a m2_1 T2 m1_2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_1b m2_1 T2 m1_3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_1b m2_1 TB2 m1_3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_2a m2_2 TB2 m1_4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_2a m2_2 T2 m1_4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_2b m2_2 T2 m1_5 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_2b m2_2 TB2 m1_5 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_3a m2_3 TB2 m1_6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_3a m2_3 T2 m1_6 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn2_3b m2_3 T2 m1_7 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp2_3b m2_3 TB2 m1_7 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a

xn3_0a m3_0 TB3 m2_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp3_0a m3_0 T3 m2_0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn3_0b m3_0 T3 m2_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp3_0b m3_0 TB3 m2_1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn3_1a m3_1 TB3 m2_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp3_1a m3_1 T3 m2_2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn3_1b m3_1 T3 m2_3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp3_1b m3_1 TB3 m2_3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a

xn4_0a VBN TB4 m3_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp4_0a VBN T4 m3_0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xn4_0b VBN T4 m3_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a
xp4_0b VBN TB4 m3_1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; select switch, as xn0_0a

* decoupling
xc0 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; two 25 x 25 um plates give 2.5 pF, kT/C 45 uV rms at 85 C
xc1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 2.2 pF at the low capacitance corner, still over 2 pF

.ends trim_dac
