* ota, extracted by hand with a tied-off node that a transistor connects
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outp zero_p vss rppd l=14u w=1u b=0
X2 body inp vdd vdd sg13_lv_pmos w=1u l=1u
Cw0 body outp 0.2f
Rfloat0 body 0 1e15
.ends ota
