model vectors through the HFMCs and tree8

* corner, cells and kit cells, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
.include stdcell.spice
.include ../../circuits/tree8.sp

* power the drivers, HFMCs, and the tree with its buffers
Vbench bench 0 {vdd}
Vmul vmul 0 {vdd}
Vtree vtree 0 {vdd}

* Each slot sets GBL and GBLB to one vector while the LBLs are high, then
* drops the LBLs and raises them again, which resets the tree to 0.
.include tree_stimulus.inc

* multiply in eight HFMCs
Xmul0 lbl0 vmul gbl0 gblb0 p0_0 p0_1 o0_0 o0_1 vmul 0 hfmc
Xmul1 lbl1 vmul gbl1 gblb1 p1_0 p1_1 o1_0 o1_1 vmul 0 hfmc
Xmul2 lbl2 vmul gbl2 gblb2 p2_0 p2_1 o2_0 o2_1 vmul 0 hfmc
Xmul3 lbl3 vmul gbl3 gblb3 p3_0 p3_1 o3_0 o3_1 vmul 0 hfmc
Xmul4 lbl4 vmul gbl4 gblb4 p4_0 p4_1 o4_0 o4_1 vmul 0 hfmc
Xmul5 lbl5 vmul gbl5 gblb5 p5_0 p5_1 o5_0 o5_1 vmul 0 hfmc
Xmul6 lbl6 vmul gbl6 gblb6 p6_0 p6_1 o6_0 o6_1 vmul 0 hfmc
Xmul7 lbl7 vmul gbl7 gblb7 p7_0 p7_1 o7_0 o7_1 vmul 0 hfmc

* sum in the tree, macv loaded by inv_1 inputs
Xtree p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ macv0 macv1 macv2 macv3 macv4 vtree 0 tree8
Xload_macv0 load_macv0 macv0 bench 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 bench 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 bench 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 bench 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 bench 0 sg13g2_inv_1

* The 10 ps step keeps the eleven slots near 70 s on one thread. At typical the
* slowest vector moved by 2 ps (0.1%) against a 2 ps step, which took 300 s.
.tran 10p {tstop}

.control
save v(lbl0) v(lbl1) v(lbl2) v(lbl3) v(lbl4) v(lbl5) v(lbl6) v(lbl7) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4)
run
set wr_singlescale
set wr_vecnames
wrdata tree.dat v(lbl0) v(lbl1) v(lbl2) v(lbl3) v(lbl4) v(lbl5) v(lbl6) v(lbl7) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4)
.endc
.end
