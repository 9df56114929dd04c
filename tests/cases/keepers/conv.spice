* PK0 and the keeper inverter of an extracted conventional cell
.subckt conv CLK Z VDD VSS
X3 kb dyn VSS VSS sg13_lv_nmos ad=0.1455p pd=1.57u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X17 kb dyn VDD VDD sg13_lv_pmos ad=0.1455p pd=1.57u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X22 VDD kb dyn VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1145p ps=1.18u w=0.3u l=1u pre_layout=0
X40 dyn CLK VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1145p ps=1.18u w=0.8u l=0.13u pre_layout=0
.ends
