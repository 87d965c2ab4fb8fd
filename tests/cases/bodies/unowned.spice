* ota, extracted by hand with a floating node beside no resistor
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outp zero_p vss rppd l=14u w=1u b=0
Cw0 island vss 1f
Cw1 island inp 0.1f
Rfloat0 island 0 1e15
.ends ota
