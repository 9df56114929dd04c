* wikeep_dmux2_conv_1, extracted by Magic
.subckt wikeep_dmux2_conv_1 CLK RS0 RS1 D0 D1 Z VDD VSS
X0 dyn RS0 x0 VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=86.39999f ps=0.91u w=0.64u l=0.13u pre_layout=0
X1 x1 RS1 dyn VSS sg13_lv_nmos ad=86.39999f pd=0.91u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X2 foot D0 x0 VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=86.39999f ps=0.91u w=0.64u l=0.13u pre_layout=0
X3 x1 D1 foot VSS sg13_lv_nmos ad=86.39999f pd=0.91u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X4 VSS CLK foot VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X5 dyn CLK VDD VDD sg13_lv_pmos ad=0.158p pd=1.47u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X6 VDD kb dyn VDD sg13_lv_pmos ad=57f pd=0.68u as=0.158p ps=1.47u w=0.3u l=1u pre_layout=0
X7 kb dyn VSS VSS sg13_lv_nmos ad=0.1455p pd=1.57u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X8 kb dyn VDD VDD sg13_lv_pmos ad=0.1455p pd=1.57u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X9 Z dyn VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X10 VDD dyn Z VDD sg13_lv_pmos ad=0.374p pd=2.88u as=0.209p ps=1.48u w=1.1u l=0.13u pre_layout=0
Cw0 CLK D0 7.08e-18
Cw1 dyn kb 1.21e-17
Cw2 foot x0 4.73e-18
Cw3 Z VSS 2.35e-17
.ends wikeep_dmux2_conv_1
