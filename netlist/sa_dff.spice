* sa_dff sense-amplifier flip-flop

.subckt sa_dff d db clk q qb vdd vss
Xtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2
Xinput_d side_d d tail vss sg13_lv_nmos w=2u l=0.13u ng=1
Xinput_db side_db db tail vss sg13_lv_nmos w=2u l=0.13u ng=1
Xcross_n_d latch_d latch_db side_d vss sg13_lv_nmos w=2u l=0.13u ng=1
Xcross_n_db latch_db latch_d side_db vss sg13_lv_nmos w=2u l=0.13u ng=1
Xbridge side_d clk side_db vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xcross_p_d latch_d latch_db vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xcross_p_db latch_db latch_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xprecharge_d latch_d clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xprecharge_db latch_db clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xprecharge_side_d side_d clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xprecharge_side_db side_db clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xinverter_d_p set latch_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xinverter_d_n set latch_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xinverter_db_p reset latch_db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xinverter_db_n reset latch_db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xpull_q q reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xkeep_q_n q qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xpull_qb qb set vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xkeep_qb_n qb q vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xpush_q q latch_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpush_qb qb latch_db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xkeep_q_p q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xkeep_qb_p qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends sa_dff
