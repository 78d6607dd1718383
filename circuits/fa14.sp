* fa14 full-swing GDI full adder
.subckt fa14 a b ci s co vddc vss

* invert b
Xp1 bn b vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
Xn1 bn b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width, drives two diffusion inputs

* form xnor of a and b
Xp2 hn a bn vddc sg13_lv_pmos w=0.6u l=0.13u $ GDI P side, passes bn while a is low
Xn2 hn a b vss sg13_lv_nmos w=0.3u l=0.13u $ GDI N side, passes b while a is high

* restore xor
Xp3 h hn vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
Xn3 h hn vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the GDI swing before the sum and carry gates

* form inverted sum
Xp4 sb ci hn vddc sg13_lv_pmos w=0.6u l=0.13u $ GDI P side, passes xnor while ci is low
Xn4 sb ci h vss sg13_lv_nmos w=0.3u l=0.13u $ GDI N side, passes xor while ci is high

* restore sum
Xp5 s sb vddc vddc sg13_lv_pmos w=0.9u l=0.13u $ drives the next level and its wire, the restoring stage of the full-swing cell
Xn5 s sb vss vss sg13_lv_nmos w=0.45u l=0.13u $ half the PMOS

* select carry
Xp6 co h a vddc sg13_lv_pmos w=0.6u l=0.13u $ passes a while the xor is low
Xn6 co hn b vss sg13_lv_nmos w=0.3u l=0.13u $ passes b (equal to a) with a full low, completing the gate of Xp6
Xn7 co h ci vss sg13_lv_nmos w=0.3u l=0.13u $ passes ci while the xor is high
Xp7 co hn ci vddc sg13_lv_pmos w=0.6u l=0.13u $ passes ci with a full high, completing the gate of Xn7
.ends fa14
