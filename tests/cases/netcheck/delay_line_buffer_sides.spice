* delay_line with the clock buffer's sides exchanged

* Primitive subcircuits
.include ../../../netlist/bias_rppd.spice
.include ../../../netlist/tap_mux.spice
.include ../../../netlist/delay_cell.spice
.include ../../../netlist/cap_array.spice
.include ../../../netlist/cap_fine.spice
.include ../../../netlist/inv_pair_cc.spice

.subckt delay_line sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4
+ fine0 fine1 fine2 fine3 fine4 fine5 line osc vdd vss

* Bias and trim
Xbias trim0 trim1 trim2 trim3 trim4 vbn vbp vdd vss bias_rppd

* Tap decoder and line input gate, n0 is the line input
Xmux tap0 tap1 tap2 en0 en1 en2 en3 en4 en5 en6 sut loop run cal n0 vdd vss tap_mux

* Twelve stages, n12 is the tap node
Xstage1 n0 n1 vbn vbp vdd vss delay_cell
Xstage2 n1 n2 vbn vbp vdd vss delay_cell
Xstage3 n2 n3 vbn vbp vdd vss delay_cell
Xstage4 n3 n4 vbn vbp vdd vss delay_cell
Xstage5 n4 n5 vbn vbp vdd vss delay_cell
Xstage6 n5 n6 vbn vbp vdd vss delay_cell
Xstage7 n6 n7 vbn vbp vdd vss delay_cell
Xstage8 n7 n8 vbn vbp vdd vss delay_cell
Xstage9 n8 n9 vbn vbp vdd vss delay_cell
Xstage10 n9 n10 vbn vbp vdd vss delay_cell
Xstage11 n10 n11 vbn vbp vdd vss delay_cell
Xstage12 n11 n12 vbn vbp vdd vss delay_cell

* Tap pairs, pair k on n(k+1) and n(k+2)
Xtap0 n1 n2 en0 vss cap_array
Xtap1 n2 n3 en1 vss cap_array
Xtap2 n3 n4 en2 vss cap_array
Xtap3 n4 n5 en3 vss cap_array
Xtap4 n5 n6 en4 vss cap_array
Xtap5 n6 n7 en5 vss cap_array
Xtap6 n7 n8 en6 vss cap_array

* Fine pairs, bit b has 2^b pairs spread over node pairs (n(j+1), n(j+2))
Xfine5_0 n1 n2 fine5 vss cap_fine
Xfine5_1 n2 n3 fine5 vss cap_fine
Xfine5_2 n3 n4 fine5 vss cap_fine
Xfine5_3 n4 n5 fine5 vss cap_fine
Xfine5_4 n5 n6 fine5 vss cap_fine
Xfine5_5 n6 n7 fine5 vss cap_fine
Xfine5_6 n7 n8 fine5 vss cap_fine
Xfine5_7 n8 n9 fine5 vss cap_fine
Xfine5_8 n1 n2 fine5 vss cap_fine
Xfine5_9 n2 n3 fine5 vss cap_fine
Xfine5_10 n3 n4 fine5 vss cap_fine
Xfine5_11 n4 n5 fine5 vss cap_fine
Xfine5_12 n5 n6 fine5 vss cap_fine
Xfine5_13 n6 n7 fine5 vss cap_fine
Xfine5_14 n7 n8 fine5 vss cap_fine
Xfine5_15 n8 n9 fine5 vss cap_fine
Xfine5_16 n1 n2 fine5 vss cap_fine
Xfine5_17 n2 n3 fine5 vss cap_fine
Xfine5_18 n3 n4 fine5 vss cap_fine
Xfine5_19 n4 n5 fine5 vss cap_fine
Xfine5_20 n5 n6 fine5 vss cap_fine
Xfine5_21 n6 n7 fine5 vss cap_fine
Xfine5_22 n7 n8 fine5 vss cap_fine
Xfine5_23 n8 n9 fine5 vss cap_fine
Xfine5_24 n1 n2 fine5 vss cap_fine
Xfine5_25 n2 n3 fine5 vss cap_fine
Xfine5_26 n3 n4 fine5 vss cap_fine
Xfine5_27 n4 n5 fine5 vss cap_fine
Xfine5_28 n5 n6 fine5 vss cap_fine
Xfine5_29 n6 n7 fine5 vss cap_fine
Xfine5_30 n7 n8 fine5 vss cap_fine
Xfine5_31 n8 n9 fine5 vss cap_fine
Xfine4_0 n1 n2 fine4 vss cap_fine
Xfine4_1 n2 n3 fine4 vss cap_fine
Xfine4_2 n3 n4 fine4 vss cap_fine
Xfine4_3 n4 n5 fine4 vss cap_fine
Xfine4_4 n5 n6 fine4 vss cap_fine
Xfine4_5 n6 n7 fine4 vss cap_fine
Xfine4_6 n7 n8 fine4 vss cap_fine
Xfine4_7 n8 n9 fine4 vss cap_fine
Xfine4_8 n1 n2 fine4 vss cap_fine
Xfine4_9 n2 n3 fine4 vss cap_fine
Xfine4_10 n3 n4 fine4 vss cap_fine
Xfine4_11 n4 n5 fine4 vss cap_fine
Xfine4_12 n5 n6 fine4 vss cap_fine
Xfine4_13 n6 n7 fine4 vss cap_fine
Xfine4_14 n7 n8 fine4 vss cap_fine
Xfine4_15 n8 n9 fine4 vss cap_fine
Xfine3_0 n1 n2 fine3 vss cap_fine
Xfine3_1 n2 n3 fine3 vss cap_fine
Xfine3_2 n3 n4 fine3 vss cap_fine
Xfine3_3 n4 n5 fine3 vss cap_fine
Xfine3_4 n5 n6 fine3 vss cap_fine
Xfine3_5 n6 n7 fine3 vss cap_fine
Xfine3_6 n7 n8 fine3 vss cap_fine
Xfine3_7 n8 n9 fine3 vss cap_fine
Xfine2_0 n1 n2 fine2 vss cap_fine
Xfine2_1 n3 n4 fine2 vss cap_fine
Xfine2_2 n5 n6 fine2 vss cap_fine
Xfine2_3 n7 n8 fine2 vss cap_fine
Xfine1_0 n2 n3 fine1 vss cap_fine
Xfine1_1 n6 n7 fine1 vss cap_fine
Xfine0_0 n4 n5 fine0 vss cap_fine

* Clock buffer first inverter and cal inverter, both on the tap node
Xclock_buffer n12 loop n12 clock_b vdd vss inv_pair_cc

* Clock buffer second inverter and loop buffer
Xoutput_buffer clock_b line loop osc vdd vss inv_pair_cc
.ends delay_line
