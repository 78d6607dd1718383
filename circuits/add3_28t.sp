* add3_28t three-bit ripple adder
.subckt add3_28t a0 a1 a2 b0 b1 b2 s0 s1 s2 s3 vddc vss

* ripple with carry-in tied low
X0 a0 b0 vss s0 c1 vddc vss fa28
X1 a1 b1 c1 s1 c2 vddc vss fa28
X2 a2 b2 c2 s2 s3 vddc vss fa28
.ends add3_28t
