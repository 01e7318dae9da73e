* delay_cell current-starved inverting stage

.subckt delay_cell in out vbn vbp vdd vss
Xstarve_p np vbp vdd vdd sg13_lv_pmos w=32u l=0.30u ng=2
Xinput_p out in np vdd sg13_lv_pmos w=16u l=0.13u ng=2
Xinput_n out in nn vss sg13_lv_nmos w=8u l=0.13u ng=1
Xstarve_n nn vbn vss vss sg13_lv_nmos w=12u l=0.30u ng=1
Xload out vss cap_cmim w=5.4u l=5.4u
.ends delay_cell
