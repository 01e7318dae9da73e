* bias capacitor 65 nm short

.subckt bias vdd vss nref vbn
Xresistor_1 vdd r1 vss rppd w=0.5u l=18u b=0
Xresistor_2 r1 nref vss rppd w=0.5u
+ l=18u
Xdecouple_n vbn vss cap_cmim w=25u l=105.5u
.ends bias
