* ota, extracted by Magic
.subckt ota inp inn outp outn vcm ibias vdd vss
X0 fold_p inp tail tail sg13_lv_pmos w=2u l=0.3u
Cw0 inp vss 1e-14
Cw1 inn vss 1e-14
Cw2 fold_p vss 3e-1.4
Cw3 fold_n vss 3e-14
Cw4 first_p vss 2e-14
Cw5 first_n vss 2e-14
Cw6 outp vss 3e-14
Cw7 outn vss 3e-14
Cw8 top_p vss 1.5e-14
Cw9 top_n vss 1.5e-14
Cw10 zero_p vss 1e-14
Cw11 zero_n vss 1e-14
Rfloat0 net_1_11_40_82 0 1e15
.ends ota
