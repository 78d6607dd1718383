* add6_14t six-bit ripple adder
.subckt add6_14t a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 s0 s1 s2 s3 s4 s5 s6 vddc vss

* ripple with carry-in tied low
X0 a0 b0 vss s0 c1 vddc vss fa14
X1 a1 b1 c1 s1 c2 vddc vss fa14
X2 a2 b2 c2 s2 c3 vddc vss fa14
X3 a3 b3 c3 s3 c4 vddc vss fa14
X4 a4 b4 c4 s4 c5 vddc vss fa14
X5 a5 b5 c5 s5 s6 vddc vss fa14

* Estimate each carry route as one fa14 pitch, 25 um at 0.2 fF/um. The drawn
* subtree's 14T carries, which span two more cells, extract at 20 fF.
Xwc1 c1 vss cparasitic c=5f
Xwc2 c2 vss cparasitic c=5f
Xwc3 c3 vss cparasitic c=5f
Xwc4 c4 vss cparasitic c=5f
Xwc5 c5 vss cparasitic c=5f
.ends add6_14t
