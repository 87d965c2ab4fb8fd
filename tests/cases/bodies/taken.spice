* ota, extracted by hand with both bodies nearest the nulling resistor
.subckt ota inp inn outp outn vcm ibias vdd vss
X1 outn zero_n vss rppd l=14u w=1u b=0
X2 cm_sense outn vss rhigh l=37u w=0.5u b=0
Cw0 nulling_body outn 0.2f
Cw1 nulling_body zero_n 0.1f
Cw2 nulling_body cm_sense 0.03f
Cw3 sense_body outn 0.13f
Cw4 sense_body zero_n 0.12f
Cw5 sense_body cm_sense 0.07f
Cw6 nulling_body vss 2.5f
Cw7 sense_body vss 5f
Rfloat0 nulling_body 0 1e15
Rfloat1 sense_body 0 1e15
.ends ota
