* tree8 eight-channel sum tree, placed once for each product bit of the weight
.subckt tree8 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ t0 t1 t2 t3 t4 vddc vss

* sum channels 0-3 and 4-7
Xlow p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 a0 a1 a2 a3 vddc vss subtree4
Xhigh p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1 b0 b1 b2 b3 vddc vss subtree4

* add the two subtree sums
Xsum a0 a1 a2 a3 b0 b1 b2 b3 t0 t1 t2 t3 t4 vddc vss add4_14t
.ends tree8
