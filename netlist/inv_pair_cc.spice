* inv_pair_cc common-centroid inverter pair

.subckt inv_pair_cc in_a out_a in_b out_b vdd vss
Xnmos_a out_a in_a vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xpmos_a out_a in_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
Xnmos_b out_b in_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xpmos_b out_b in_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* end dummies, every terminal on its rail
Xdummy_n_1 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xdummy_n_2 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xdummy_p_1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xdummy_p_2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends inv_pair_cc
