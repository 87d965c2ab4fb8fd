* ota, extracted by hand with a garbled capacitor value
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outp zero_p vss rppd l=14u w=1u b=0
Cw0 body outp 0,2f
Rfloat0 body 0 1e15
.ends ota
