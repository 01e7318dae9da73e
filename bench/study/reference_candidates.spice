* Reference candidates for bias_rppd

* mirror DAC, switches, bias diodes and decoupling of bias_rppd
.subckt bias_dac trim0 trim1 trim2 trim3 trim4 nref vbn vbp vdd vss
Xmirror_base mbase nref vss vss sg13_lv_nmos w=8u l=2u ng=2
Xmirror_base_pair mbase nref vss vss sg13_lv_nmos w=1.16u l=2u ng=1
Xmirror_0 m0 nref vss vss sg13_lv_nmos w=1.16u l=2u ng=1
Xmirror_1 m1 nref vss vss sg13_lv_nmos w=2.19u l=2u ng=1
Xmirror_2 m2 nref vss vss sg13_lv_nmos w=4u l=2u ng=1
Xmirror_3 m3 nref vss vss sg13_lv_nmos w=8u l=2u ng=2
Xmirror_4 m4 nref vss vss sg13_lv_nmos w=16u l=2u ng=4
Xswitch_base vbp vdd mbase vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Xswitch_0 vbp trim0 m0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xswitch_1 vbp trim1 m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xswitch_2 vbp trim2 m2 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xswitch_3 vbp trim3 m3 vss sg13_lv_nmos w=2u l=0.13u ng=1
Xswitch_4 vbp trim4 m4 vss sg13_lv_nmos w=4u l=0.13u ng=1
Xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.30u ng=1
Xmirror_p vbn vbp vdd vdd sg13_lv_pmos w=8u l=0.30u ng=2
Xdiode_n vbn vbn vss vss sg13_lv_nmos w=3u l=0.30u ng=1
Xdecouple_n vbn vss cap_cmim w=25u l=105.565u
Xdecouple_p vbp vdd cap_cmim w=25u l=104.155u
.ends bias_dac

* reference diode fed from outside, for the ideal current
.subckt bias_fed trim0 trim1 trim2 trim3 trim4 nref vbn vbp vdd vss
Xreference nref nref vss vss sg13_lv_nmos w=4u l=2u ng=1
Xdac trim0 trim1 trim2 trim3 trim4 nref vbn vbp vdd vss bias_dac
.ends bias_fed

* threshold-referenced core, I = V_GS(sense) / R
.subckt bias_vgs trim0 trim1 trim2 trim3 trim4 vbn vbp vdd vss rl=39u
Xsense gate_f x vss vss sg13_lv_nmos w=4u l=2u ng=1
Xfollow pgate gate_f x vss sg13_lv_nmos w=8u l=1u ng=2
Xresistor_1 x rmid vss rppd w=0.5u l={rl}
Xresistor_2 rmid vss vss rppd w=0.5u l={rl}
Xload_p pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xsource_p gate_f pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xout_p nref pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xreference nref nref vss vss sg13_lv_nmos w=4u l=2u ng=1
Xstart_pull start nref vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xstart_sense start nref vss vss sg13_lv_nmos w=2u l=1u ng=1
Xstart_kick pgate start vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xdac trim0 trim1 trim2 trim3 trim4 nref vbn vbp vdd vss bias_dac
.ends bias_vgs

* sum of a constant-gm core and a threshold-referenced core
.subckt bias_sum trim0 trim1 trim2 trim3 trim4 vbn vbp vdd vss rc=40u rl=48u
Xgm_reference gm_nref gm_nref vss vss sg13_lv_nmos w=4u l=2u ng=1
Xgm_wide gm_pgate gm_nref degen vss sg13_lv_nmos w=16u l=2u ng=2
Xgm_resistor_1 degen gm_rmid vss rppd w=0.5u l={rc}
Xgm_resistor_2 gm_rmid vss vss rppd w=0.5u l={rc}
Xgm_load_p gm_pgate gm_pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xgm_source_p gm_nref gm_pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xgm_out_p nref gm_pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xgm_start_pull gm_start gm_nref vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xgm_start_sense gm_start gm_nref vss vss sg13_lv_nmos w=8u l=1u ng=2
Xgm_start_kick gm_pgate gm_start vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xvt_sense vt_gate x vss vss sg13_lv_nmos w=4u l=2u ng=1
Xvt_follow vt_pgate vt_gate x vss sg13_lv_nmos w=8u l=1u ng=2
Xvt_resistor_1 x vt_rmid vss rppd w=0.5u l={rl}
Xvt_resistor_2 vt_rmid vss vss rppd w=0.5u l={rl}
Xvt_load_p vt_pgate vt_pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xvt_source_p vt_gate vt_pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xvt_out_p nref vt_pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1
Xvt_start_pull vt_start vt_gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xvt_start_sense vt_start vt_gate vss vss sg13_lv_nmos w=2u l=1u ng=1
Xvt_start_kick vt_pgate vt_start vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xreference nref nref vss vss sg13_lv_nmos w=4u l=2u ng=1
Xdac trim0 trim1 trim2 trim3 trim4 nref vbn vbp vdd vss bias_dac
.ends bias_sum
