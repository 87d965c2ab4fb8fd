* ota, extracted by hand with one body between two resistors
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outp zero_p vss rppd l=14u w=1u b=0
X2 outn zero_n vss rppd l=14u w=1u b=0
Cw0 body vss 2f
Cw1 body outp 0.3f
Cw2 body zero_p 0.2f
Cw3 body outn 0.1f
Cw4 body zero_n 0.2f
Rfloat0 body 0 1e15
.ends ota
