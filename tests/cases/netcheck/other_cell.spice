* a netlist without the cell asked for

.subckt inverter in out vdd vss
Xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inverter
