* a split stage's netlist with an element that is no transistor
.subckt stage CLK Z VDD VSS
X0 VDD Z a_50_96# VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.5u
R0 a_50_96# Z 10
.ends
