* add4_14t four-bit ripple adder
.subckt add4_14t a0 a1 a2 a3 b0 b1 b2 b3 s0 s1 s2 s3 s4 vddc vss

* ripple with carry-in tied low
X0 a0 b0 vss s0 c1 vddc vss fa14
X1 a1 b1 c1 s1 c2 vddc vss fa14
X2 a2 b2 c2 s2 c3 vddc vss fa14
X3 a3 b3 c3 s3 s4 vddc vss fa14
.ends add4_14t
