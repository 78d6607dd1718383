* Extraction excerpt for the model bench tests
.subckt other a b vddc vss
Cw0 a b 9f
.ends other

.subckt subtree4 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vddc vss
X0 vss u1 x3_x1_n2 vss sg13_lv_nmos w=0.6u l=0.13u
X6 x01_c1 x01_x1_hn u2 vddc sg13_lv_pmos w=1.2u l=0.13u
Cw0 s0 vss 2e-15
Cw1 s0 u0 1.5e-15
Cw2 u0 vddc 0.5f
Cw3 S3 vss 4.0e-15
.ends subtree4
