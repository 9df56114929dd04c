* a device line whose l lost its name
.subckt garbled A Z VDD VSS
XN0 Z A VSS VSS sg13_lv_nmos w=0.3u 0.13u ng=1
XP0 Z A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends
