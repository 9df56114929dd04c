* PK2 with its w and l missing
.subckt cond CLK CLKD_N Z VDD VSS
X22 VDD kb dyn VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1145p ps=1.18u w=0.15u l=1u pre_layout=0
X23 dyn kg VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1145p ps=1.18u pre_layout=0
X40 dyn CLK VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1145p ps=1.18u w=0.8u l=0.13u pre_layout=0
.ends
