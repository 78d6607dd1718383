* fa14 full-swing pass-gate full adder
.subckt fa14 a b ci s co vddc vss

* invert the inputs
Xp1 bn b vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for equal edges
Xn1 bn b vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the wired bn node of two pass gates
Xp10 an a vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for equal edges
Xn10 an a vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives two pass gate controls over their wire

* form xnor of a and b
Xp2 hn a bn vddc sg13_lv_pmos w=1.2u l=0.13u $ passes bn while a is low, twice the first size for the wired hn
Xn11 hn an bn vss sg13_lv_nmos w=0.6u l=0.13u $ completes the low of bn, a lone PMOS left hn near 0.2 V
Xn2 hn a b vss sg13_lv_nmos w=0.6u l=0.13u $ passes b while a is high
Xp11 hn an b vddc sg13_lv_pmos w=1.2u l=0.13u $ completes the high of b, a lone NMOS left hn near 0.55 V at slow and h undecided

* form xor
Xp3 h hn vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for equal edges
Xn3 h hn vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the sum and carry pass gates, at 0.3u the carry settled 0.75 ns late after drawing

* invert the carry in
Xp12 cib ci vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for equal edges
Xn12 cib ci vss vss sg13_lv_nmos w=0.6u l=0.13u $ switches the sum gates over their wire once the carry settles

* form inverted sum
Xp4 sb ci hn vddc sg13_lv_pmos w=1.2u l=0.13u $ passes xnor while ci is low
Xn13 sb cib hn vss sg13_lv_nmos w=0.6u l=0.13u $ completes the low of the xnor
Xn4 sb ci h vss sg13_lv_nmos w=0.6u l=0.13u $ passes xor while ci is high
Xp13 sb cib h vddc sg13_lv_pmos w=1.2u l=0.13u $ completes the high of the xor, which a lone NMOS left below the inverter threshold at slow

* restore sum
Xp5 s sb vddc vddc sg13_lv_pmos w=1.8u l=0.13u $ drives the next level over up to 30 fF of drawn wire
Xn5 s sb vss vss sg13_lv_nmos w=0.9u l=0.13u $ half the PMOS

* select carry
Xp6 co h a vddc sg13_lv_pmos w=1.2u l=0.13u $ passes a while the xor is low, into a carry wire of about 30 fF
Xn6 co hn b vss sg13_lv_nmos w=0.6u l=0.13u $ passes b (equal to a) with a full low, completing the gate of Xp6
Xn7 co h ci vss sg13_lv_nmos w=0.6u l=0.13u $ passes ci while the xor is high
Xp7 co hn ci vddc sg13_lv_pmos w=1.2u l=0.13u $ passes ci with a full high, completing the gate of Xn7
.ends fa14
