* subtree4_28t four-channel adder subtree of 28T cells only
.subckt subtree4_28t p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vddc vss

* add channel pairs
X01 p0_0 p0_1 p1_0 p1_1 u0 u1 u2 vddc vss add2_28t
X23 p2_0 p2_1 p3_0 p3_1 v0 v1 v2 vddc vss add2_28t

* add the pair sums
X3 u0 u1 u2 v0 v1 v2 s0 s1 s2 s3 vddc vss add3_28t
.ends subtree4_28t
