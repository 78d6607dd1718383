* add2_14t two-bit ripple adder
.subckt add2_14t a0 a1 b0 b1 s0 s1 s2 vddc vss

* ripple with carry-in tied low
X0 a0 b0 vss s0 c1 vddc vss fa14
X1 a1 b1 c1 s1 s2 vddc vss fa14
.ends add2_14t
