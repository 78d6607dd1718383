* add5_28t final adder of the two sum trees
* MACV = T0 + 2 T1: macv0 is T0 bit 0, and macv[6:1] = T0[4:1] + T1[4:0].
* a is T0[4:1] (0 to 12 in use), b is T1[4:0] (0 to 24), s is macv[6:1].
.subckt add5_28t a0 a1 a2 a3 b0 b1 b2 b3 b4 s0 s1 s2 s3 s4 s5 vddc vss

* ripple with carry-in tied low, a 28T stage between the two 14T tree outputs
X0 a0 b0 vss s0 c1 vddc vss fa28
X1 a1 b1 c1 s1 c2 vddc vss fa28
X2 a2 b2 c2 s2 c3 vddc vss fa28
X3 a3 b3 c3 s3 c4 vddc vss fa28
X4 vss b4 c4 s4 s5 vddc vss fa28
.ends add5_28t
