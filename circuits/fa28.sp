* fa28 mirror full adder
.subckt fa28 a b ci s co vddc vss

* carry pull-down
Xn1 cob a n1 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series; as wide as the PMOS, because the rising carry ripples through the level and the 0.9 V stretch row needs it
Xn2 n1 b vss vss sg13_lv_nmos w=1.2u l=0.13u $ two in series
Xn3 cob ci n2 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series
Xn4 n2 a vss vss sg13_lv_nmos w=1.2u l=0.13u $ parallel pair in series with ci
Xn5 n2 b vss vss sg13_lv_nmos w=1.2u l=0.13u $ parallel pair in series with ci

* carry pull-up
Xp1 cob a p1 vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series at twice the PMOS inverter's 0.6u
Xp2 p1 b vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp3 cob ci p2 vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp4 p2 a vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ parallel pair in series with ci
Xp5 p2 b vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ parallel pair in series with ci

* sum pull-down, at half the widths of the 2-bit release (0.3 and 0.45 um against
* the carry pull-down's 1.2 um): the sum leaves the cell once, while the carry ripples through
* the level, so the sum gives up speed for the load that it puts on the level-1
* wires. The pull-up's two-stack stays at full width.
Xn6 sb cob n3 vss sg13_lv_nmos w=0.3u l=0.13u $ two in series at minimum width
Xn7 n3 a vss vss sg13_lv_nmos w=0.3u l=0.13u $ any-input group
Xn8 n3 b vss vss sg13_lv_nmos w=0.3u l=0.13u $ any-input group
Xn9 n3 ci vss vss sg13_lv_nmos w=0.3u l=0.13u $ any-input group
Xn10 sb a n4 vss sg13_lv_nmos w=0.45u l=0.13u $ three in series, so 1.5 times the minimum
Xn11 n4 b n5 vss sg13_lv_nmos w=0.45u l=0.13u $ three in series
Xn12 n5 ci vss vss sg13_lv_nmos w=0.45u l=0.13u $ three in series

* sum pull-up
Xp6 sb cob p3 vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series at full width: a sum that a late carry turns back to 0 falls through here, late at 0.9 V at half width
Xp7 p3 a vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ any-input group, as Xp6
Xp8 p3 b vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ any-input group, as Xp6
Xp9 p3 ci vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ any-input group, as Xp6
Xp10 sb a p4 vddc sg13_lv_pmos w=0.9u l=0.13u $ three in series, twice the NMOS
Xp11 p4 b p5 vddc sg13_lv_pmos w=0.9u l=0.13u $ three in series
Xp12 p5 ci vddc vddc sg13_lv_pmos w=0.9u l=0.13u $ three in series

* output inverters
Xn13 co cob vss vss sg13_lv_nmos w=1.2u l=0.13u $ drives the next carry stage over its drawn wire, 0.6u was late at slow
Xp13 co cob vddc vddc sg13_lv_pmos w=2.4u l=0.13u $ twice the NMOS for equal edges
Xn14 s sb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the next level's inputs over the drawn wire, half the carry inverter
Xp14 s sb vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for equal edges
.ends fa28
