* ota, extracted by hand with two floating nodes and one resistor
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outp zero_p vss rppd l=14u w=1u b=0
Cw0 body_a outp 0.2f
Cw1 body_b zero_p 0.2f
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
.ends ota
