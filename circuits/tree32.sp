* tree32 32-channel sum tree with its macv buffers
.subckt tree32 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ p8_0 p8_1 p9_0 p9_1 p10_0 p10_1 p11_0 p11_1 p12_0 p12_1 p13_0 p13_1 p14_0 p14_1 p15_0 p15_1
+ p16_0 p16_1 p17_0 p17_1 p18_0 p18_1 p19_0 p19_1 p20_0 p20_1 p21_0 p21_1 p22_0 p22_1 p23_0 p23_1
+ p24_0 p24_1 p25_0 p25_1 p26_0 p26_1 p27_0 p27_1 p28_0 p28_1 p29_0 p29_1 p30_0 p30_1 p31_0 p31_1
+ macv0 macv1 macv2 macv3 macv4 macv5 macv6 vddc vss

* sum channels 0-7, 8-15, 16-23 and 24-31
Xtree0 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1
+ p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ t0_0 t0_1 t0_2 t0_3 t0_4 vddc vss tree8
Xtree1 p8_0 p8_1 p9_0 p9_1 p10_0 p10_1 p11_0 p11_1
+ p12_0 p12_1 p13_0 p13_1 p14_0 p14_1 p15_0 p15_1
+ t1_0 t1_1 t1_2 t1_3 t1_4 vddc vss tree8
Xtree2 p16_0 p16_1 p17_0 p17_1 p18_0 p18_1 p19_0 p19_1
+ p20_0 p20_1 p21_0 p21_1 p22_0 p22_1 p23_0 p23_1
+ t2_0 t2_1 t2_2 t2_3 t2_4 vddc vss tree8
Xtree3 p24_0 p24_1 p25_0 p25_1 p26_0 p26_1 p27_0 p27_1
+ p28_0 p28_1 p29_0 p29_1 p30_0 p30_1 p31_0 p31_1
+ t3_0 t3_1 t3_2 t3_3 t3_4 vddc vss tree8

* Estimate each level-3 route from a tree8 to its level-4 adder as 60 um at
* 0.2 fF/um: the adder sits between the two tree8 that it adds, about one
* tree8 height away. No layout backs this yet.
Xwt00 t0_0 vss cparasitic c=12f
Xwt01 t0_1 vss cparasitic c=12f
Xwt02 t0_2 vss cparasitic c=12f
Xwt03 t0_3 vss cparasitic c=12f
Xwt04 t0_4 vss cparasitic c=12f
Xwt10 t1_0 vss cparasitic c=12f
Xwt11 t1_1 vss cparasitic c=12f
Xwt12 t1_2 vss cparasitic c=12f
Xwt13 t1_3 vss cparasitic c=12f
Xwt14 t1_4 vss cparasitic c=12f
Xwt20 t2_0 vss cparasitic c=12f
Xwt21 t2_1 vss cparasitic c=12f
Xwt22 t2_2 vss cparasitic c=12f
Xwt23 t2_3 vss cparasitic c=12f
Xwt24 t2_4 vss cparasitic c=12f
Xwt30 t3_0 vss cparasitic c=12f
Xwt31 t3_1 vss cparasitic c=12f
Xwt32 t3_2 vss cparasitic c=12f
Xwt33 t3_3 vss cparasitic c=12f
Xwt34 t3_4 vss cparasitic c=12f

* add the tree8 sums in pairs with 28T cells
Xpair0 t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4
+ u0_0 u0_1 u0_2 u0_3 u0_4 u0_5 vddc vss add5x5_28t
Xpair1 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ u1_0 u1_1 u1_2 u1_3 u1_4 u1_5 vddc vss add5x5_28t

* Estimate each level-4 route to the last adder as 120 um at 0.2 fF/um,
* across two tree8 heights. No layout backs this yet.
Xwu00 u0_0 vss cparasitic c=24f
Xwu01 u0_1 vss cparasitic c=24f
Xwu02 u0_2 vss cparasitic c=24f
Xwu03 u0_3 vss cparasitic c=24f
Xwu04 u0_4 vss cparasitic c=24f
Xwu05 u0_5 vss cparasitic c=24f
Xwu10 u1_0 vss cparasitic c=24f
Xwu11 u1_1 vss cparasitic c=24f
Xwu12 u1_2 vss cparasitic c=24f
Xwu13 u1_3 vss cparasitic c=24f
Xwu14 u1_4 vss cparasitic c=24f
Xwu15 u1_5 vss cparasitic c=24f

* add both halves with 14T cells
Xlast u0_0 u0_1 u0_2 u0_3 u0_4 u0_5 u1_0 u1_1 u1_2 u1_3 u1_4 u1_5
+ s0 s1 s2 s3 s4 s5 s6 vddc vss add6_14t

* Estimate each route from the last adder to its buffer as 10 um at 0.2 fF/um.
* No layout backs this yet.
Xws0 s0 vss cparasitic c=2f
Xws1 s1 vss cparasitic c=2f
Xws2 s2 vss cparasitic c=2f
Xws3 s3 vss cparasitic c=2f
Xws4 s4 vss cparasitic c=2f
Xws5 s5 vss cparasitic c=2f
Xws6 s6 vss cparasitic c=2f

* buffer the seven bits
Xbuf0 s0 macv0 vddc vss macv_buf
Xbuf1 s1 macv1 vddc vss macv_buf
Xbuf2 s2 macv2 vddc vss macv_buf
Xbuf3 s3 macv3 vddc vss macv_buf
Xbuf4 s4 macv4 vddc vss macv_buf
Xbuf5 s5 macv5 vddc vss macv_buf
Xbuf6 s6 macv6 vddc vss macv_buf
.ends tree32
