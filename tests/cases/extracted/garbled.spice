* a split stage's netlist as Magic writes it, its second device line cut short
.subckt stage CLK Z VDD VSS
X0 VDD Z a_50_96# VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.5u
X1 a_50_96# CLK VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p
X2 a_224_96# CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u
.ends
