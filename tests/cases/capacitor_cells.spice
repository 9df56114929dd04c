* Pure capacitors in the port order of a domino cell's clock, output and supplies

* Z is charged from VDD while CLK is low and emptied into VSS while CLK is high
.subckt wikeep_capswitch CLK Z VDD VSS
S1 VDD Z VSS CLK charge
S2 Z VSS CLK VSS empty
C1 Z VSS 34f
.model charge sw vt={-vdd/2} vh=0 ron=1k roff=1e15
.model empty sw vt={vdd/2} vh=0 ron=1k roff=1e15
.ends

* the clock pin is a capacitor to VSS, and Z is held at VSS
.subckt wikeep_clockcap CLK Z VDD VSS
C1 CLK VSS 20f
R1 Z VSS 1k
.ends
