* tap_mux tap decoder and line input gate

.subckt tap_mux tap0 tap1 tap2 en0 en1 en2 en3 en4 en5 en6 sut loop run cal line_in vdd vss

* Tap input inverters
Xtap0_n tap0_b tap0 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
Xtap0_p tap0_b tap0 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Xtap1_n tap1_b tap1 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
Xtap1_p tap1_b tap1 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Xtap2_n tap2_b tap2 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
Xtap2_p tap2_b tap2 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1

* en0, NAND3 of the inverted taps
Xen0_n2 en0 tap2_b en0_x vss sg13_lv_nmos w=3.0u l=0.13u ng=1
Xen0_n1 en0_x tap1_b en0_y vss sg13_lv_nmos w=3.0u l=0.13u ng=1
Xen0_n0 en0_y tap0_b vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
Xen0_p2 en0 tap2_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xen0_p1 en0 tap1_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xen0_p0 en0 tap0_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* en1, NAND2
Xen1_n2 en1 tap2_b en1_x vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen1_n1 en1_x tap1_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen1_p2 en1 tap2_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xen1_p1 en1 tap1_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* en2, OAI21
Xen2_n2 en2 tap2_b en2_x vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen2_n1 en2_x tap1_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen2_n0 en2_x tap0_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen2_p2 en2 tap2_b vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
Xen2_p1 en2 tap1_b en2_y vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
Xen2_p0 en2_y tap0_b vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1

* en3, inverter
Xen3_n en3 tap2_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xen3_p en3 tap2_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* en4, AOI21
Xen4_n2 en4 tap2_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen4_n1 en4 tap1_b en4_x vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen4_n0 en4_x tap0_b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1
Xen4_p1 en4 tap1_b en4_y vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
Xen4_p0 en4 tap0_b en4_y vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
Xen4_p2 en4_y tap2_b vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1

* en5, NOR2
Xen5_n2 en5 tap2_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xen5_n1 en5 tap1_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xen5_p2 en5 tap2_b en5_y vdd sg13_lv_pmos w=4.0u l=0.13u ng=1
Xen5_p1 en5_y tap1_b vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1

* en6, NOR3
Xen6_n2 en6 tap2_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xen6_n1 en6 tap1_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xen6_n0 en6 tap0_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xen6_p2 en6 tap2_b en6_y vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Xen6_p1 en6_y tap1_b en6_z vdd sg13_lv_pmos w=6.0u l=0.13u ng=1
Xen6_p0 en6_z tap0_b vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1

* Run inverter
Xrun_n run_b run vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xrun_p run_b run vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* Path selects, pick_sut = run and not cal, pick_loop = run and cal
Xpick_sut_n1 pick_sut run_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xpick_sut_n2 pick_sut cal vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xpick_sut_p1 pick_sut run_b pick_sut_y vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xpick_sut_p2 pick_sut_y cal vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xpick_loop_n1 pick_loop run_b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xpick_loop_n2 pick_loop pick_sut vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xpick_loop_p1 pick_loop run_b pick_loop_y vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
Xpick_loop_p2 pick_loop_y pick_sut vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* Select gate, select_b = not (run and (cal ? loop : sut)), sut and loop branches mirrored
Xsut_n select_b sut sut_x vss sg13_lv_nmos w=6.0u l=0.13u ng=1
Xsut_pass_n sut_x pick_sut vss vss sg13_lv_nmos w=6.0u l=0.13u ng=1
Xloop_n select_b loop loop_x vss sg13_lv_nmos w=6.0u l=0.13u ng=1
Xloop_pass_n loop_x pick_loop vss vss sg13_lv_nmos w=6.0u l=0.13u ng=1
Xsut_p select_b sut sut_y vdd sg13_lv_pmos w=12.0u l=0.13u ng=1
Xsut_pass_p sut_y pick_loop vdd vdd sg13_lv_pmos w=12.0u l=0.13u ng=1
Xloop_p select_b loop loop_y vdd sg13_lv_pmos w=12.0u l=0.13u ng=1
Xloop_pass_p loop_y pick_sut vdd vdd sg13_lv_pmos w=12.0u l=0.13u ng=1
Xhold_p select_b run vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* Line driver
Xdrive_n line_in select_b vss vss sg13_lv_nmos w=8.0u l=0.13u ng=1
Xdrive_p line_in select_b vdd vdd sg13_lv_pmos w=14.0u l=0.13u ng=1
.ends tap_mux
