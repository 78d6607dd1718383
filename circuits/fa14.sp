* fa14 full-swing GDI full adder
.subckt fa14 a b ci s co vddc vss

* invert a
Xp1 an a vddc vddc sg13_lv_pmos w=0.9u l=0.13u $ twice the NMOS for equal edges
Xn1 an a vss vss sg13_lv_nmos w=0.45u l=0.13u $ only the gate of Xp2 and the P side of Xp3 hang on it

* form xnor of a and b
Xn2 hn a b vss sg13_lv_nmos w=0.45u l=0.13u $ 1.5 times minimum: at minimum width the level-1 wires rose too slowly for the 0.9 V stretch row
Xp2 hn an b vddc sg13_lv_pmos w=0.9u l=0.13u $ completes the high of b, where a lone NMOS stops near 0.55 V at slow
Xp3 hn b an vddc sg13_lv_pmos w=0.9u l=0.13u $ GDI P side, inverts b while a is low
Xn3 hn b a vss sg13_lv_nmos w=0.45u l=0.13u $ GDI N side

* form xor
Xp4 h hn vddc vddc sg13_lv_pmos w=0.9u l=0.13u $ twice the NMOS for equal edges
Xn4 h hn vss vss sg13_lv_nmos w=0.45u l=0.13u $ drives three gates and the P side of Xp6

* form sum
Xn5 s hn ci vss sg13_lv_nmos w=0.45u l=0.13u $ as Xn2; passes ci while the xor is low
Xp5 s h ci vddc sg13_lv_pmos w=0.9u l=0.13u $ completes the high of ci
Xp6 s ci h vddc sg13_lv_pmos w=0.9u l=0.13u $ GDI P side, inverts ci while the xor is high
Xn6 s ci hn vss sg13_lv_nmos w=0.45u l=0.13u $ GDI N side

* select carry
Xp7 co h a vddc sg13_lv_pmos w=0.9u l=0.13u $ twice the NMOS, as Xp2; passes a while the xor is low
Xn7 co hn b vss sg13_lv_nmos w=0.45u l=0.13u $ passes b (equal to a) with a full low
Xn8 co h ci vss sg13_lv_nmos w=0.45u l=0.13u $ passes ci while the xor is high
Xp8 co hn ci vddc sg13_lv_pmos w=0.9u l=0.13u $ completes the high of ci
.ends fa14
