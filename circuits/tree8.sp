* tree8 eight-channel adder tree
.subckt tree8 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ macv0 macv1 macv2 macv3 macv4 vddc vss

* sum channels 0-3 and 4-7
Xlow p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 a0 a1 a2 a3 vddc vss subtree4
Xhigh p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1 b0 b1 b2 b3 vddc vss subtree4

* estimate level-2 routes at 20 um each
Xwa0 a0 vss cparasitic c=4f
Xwa1 a1 vss cparasitic c=4f
Xwa2 a2 vss cparasitic c=4f
Xwa3 a3 vss cparasitic c=4f
Xwb0 b0 vss cparasitic c=4f
Xwb1 b1 vss cparasitic c=4f
Xwb2 b2 vss cparasitic c=4f
Xwb3 b3 vss cparasitic c=4f

* add the two subtree sums
Xsum a0 a1 a2 a3 b0 b1 b2 b3 t0 t1 t2 t3 t4 vddc vss add4_14t

* estimate routes to the buffers at 10 um each
Xwt0 t0 vss cparasitic c=2f
Xwt1 t1 vss cparasitic c=2f
Xwt2 t2 vss cparasitic c=2f
Xwt3 t3 vss cparasitic c=2f
Xwt4 t4 vss cparasitic c=2f

* buffer bit 0
Xn10 m0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width keeps the sum output load small
Xp10 m0 t0 vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
Xn20 macv0 m0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ about 7 fF of inv_1 gate and 20 um of wire, a fanout of three
Xp20 macv0 m0 vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS, as in the first stage

* buffer bit 1
Xn11 m1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
Xp11 m1 t1 vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ as bit 0
Xn21 macv1 m1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as bit 0
Xp21 macv1 m1 vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ as bit 0

* buffer bit 2
Xn12 m2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
Xp12 m2 t2 vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ as bit 0
Xn22 macv2 m2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as bit 0
Xp22 macv2 m2 vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ as bit 0

* buffer bit 3
Xn13 m3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
Xp13 m3 t3 vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ as bit 0
Xn23 macv3 m3 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as bit 0
Xp23 macv3 m3 vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ as bit 0

* buffer bit 4
Xn14 m4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
Xp14 m4 t4 vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ as bit 0
Xn24 macv4 m4 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as bit 0
Xp24 macv4 m4 vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ as bit 0
.ends tree8
