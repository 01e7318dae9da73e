* Delay line column load, every unit off

* One node-pair column of delay_line at fine code 0: its tap pair, eight
* fine pairs (the block's mean is 7.875) and the strap wiring that the
* extracted block adds beyond the cells' own, taken from node n4 of the
* extracted delay_line with the 5.4 um stage load
.subckt column_load a b vss
xtap a b vss vss cap_array
xfine_1 a b vss vss cap_fine
xfine_2 a b vss vss cap_fine
xfine_3 a b vss vss cap_fine
xfine_4 a b vss vss cap_fine
xfine_5 a b vss vss cap_fine
xfine_6 a b vss vss cap_fine
xfine_7 a b vss vss cap_fine
xfine_8 a b vss vss cap_fine
Cstrap a b 4.2f
Cwire_a a vss 3.8f
Cwire_b b vss 3.8f
.ends column_load
