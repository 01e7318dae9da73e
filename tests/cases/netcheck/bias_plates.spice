* bias capacitor with its plates exchanged

.subckt bias vdd vss nref vbn
Xresistor_1 vdd r1 vss rppd w=0.5u l=18u b=0
Xresistor_2 r1 nref vss rppd w=0.5u
+ l=18u
Xdecouple_n vss vbn cap_cmim w=25u l=105.565u
.ends bias
