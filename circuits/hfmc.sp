* hfmc high-bit multiply cell
.subckt hfmc lbl lblb gbl gblb p0 p1 o1_0 o1_1 vddc vss

* product bit 0 of lbl
Xp1 n1 lbl vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series, so twice the 0.6u of an inverter
Xp2 p0 gbl n1 vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xn1 p0 lbl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width keeps the LBL load small
Xn2 p0 gbl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width

* product bit 1 of lbl
Xp3 n2 lbl vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp4 p1 gblb n2 vddc sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xn3 p1 lbl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width keeps the LBL load small
Xn4 p1 gblb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width

* products of lblb for the 2-bit weight mode, sized as the lbl products because they drive the second tree
Xp5 n3 lblb vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ as Xp1
Xp6 o1_0 gbl n3 vddc sg13_lv_pmos w=1.2u l=0.13u $ as Xp2
Xn5 o1_0 lblb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as Xn1
Xn6 o1_0 gbl vss vss sg13_lv_nmos w=0.3u l=0.13u $ as Xn2
Xp7 n4 lblb vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ as Xp3
Xp8 o1_1 gblb n4 vddc sg13_lv_pmos w=1.2u l=0.13u $ as Xp4
Xn7 o1_1 lblb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as Xn3
Xn8 o1_1 gblb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as Xn4
.ends hfmc
