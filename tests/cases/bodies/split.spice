* ota, extracted by hand with two resistor bodies
.subckt other a b
Cw0 body_a vss 2f
.ends other
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outp zero_p vss rppd l=14u w=1u b=0
X2 cm_sense outn vss rhigh l=37u w=0.5u b=0
X3 outp inp vdd vdd sg13_lv_pmos w=1u l=1u
* body of X1
Cw0 body_a vss 2f
Cw1 body_a outp 0.4f
Cw2 body_a zero_p 0.2f
* body of X2
Cw3 body_b vss 4f
Cw4 body_b outn 0.3f
Cw5 body_b cm_sense 0.1f
Cw6 outp outn 1f
Cw7 body_a body_b 0.8f
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
.ends ota
