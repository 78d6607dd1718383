* add5x5_28t five-bit ripple adder of two five-bit words
.subckt add5x5_28t a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 s0 s1 s2 s3 s4 s5 vddc vss

* ripple with carry-in tied low
X0 a0 b0 vss s0 c1 vddc vss fa28
X1 a1 b1 c1 s1 c2 vddc vss fa28
X2 a2 b2 c2 s2 c3 vddc vss fa28
X3 a3 b3 c3 s3 c4 vddc vss fa28
X4 a4 b4 c4 s4 s5 vddc vss fa28

* Estimate each carry route as one fa28 pitch, 45 um at 0.2 fF/um. The drawn
* subtree's 28T carries, which span two more cells, extract at 19 and 24 fF.
Xwc1 c1 vss cparasitic c=9f
Xwc2 c2 vss cparasitic c=9f
Xwc3 c3 vss cparasitic c=9f
Xwc4 c4 vss cparasitic c=9f
.ends add5x5_28t
