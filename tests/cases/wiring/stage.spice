* mdac, in the form of signoff's extraction
.subckt mdac vinp vinn voutp voutn vrefp vrefn vcm vcmi ibias ps psb pse pseb rs rsb pa pab pae paeb pr prb pre preb dp dpb dz dzb dn dnb vdd vss
X0 inner_p outer_p cap_cmim w=5.92u l=5.92u
X1 inner_n outer_n cap_cmim w=5.92u l=5.92u
X2 summing_p pae inner_p vss sg13_lv_nmos w=4u l=0.13u ng=2
X3 summing_n pae inner_n vss sg13_lv_nmos w=4u l=0.13u ng=2
Cw0 summing_p vss 1.2e-14
Cw1 summing_n vss 1.1e-14
Cw2 summing_p summing_n 2e-15
Cw3 summing_p inner_p 1e-15
Cw4 inner_p vss 4e-15
Cw5 inner_n vss 6e-15
Cw6 outer_p vss 7e-15
Cw7 outer_n vss 8e-15
Cw8 outer_n ps 5e-16
Cw9 voutp vss 2e-14
Cw10 voutn vss 1.8e-14
Cw11 voutp voutn 1e-15
Cw12 fold_p vss 3e-14
Rfloat0 net_1_11_40_82 0 1e15
.ends mdac
