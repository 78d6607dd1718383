* add2_28t two-bit ripple adder of 28T cells
.subckt add2_28t a0 a1 b0 b1 s0 s1 s2 vddc vss

* ripple with carry-in tied low
X0 a0 b0 vss s0 c1 vddc vss fa28
X1 a1 b1 c1 s1 s2 vddc vss fa28
.ends add2_28t
