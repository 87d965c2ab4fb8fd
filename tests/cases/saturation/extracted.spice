* ota, extracted by Magic
.subckt ota inp inn outp outn vcm ibias vdd vss
X0 fold_p inp tail tail sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X1 tail inp fold_p tail sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X2 tail tail tail tail sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X3 vdd vdd tail vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X4 vdd bias bias vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=1u pre_layout=0
X5 vss ibias fold_p vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=2u pre_layout=0
X6 fold_p zero_p cap_cmim l=19u w=19u
Cw0 fold_p tail 1.2e-16
Rfloat0 net_1_11_41_35 0 1e15
.ends ota
