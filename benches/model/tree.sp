model vectors through the HFMCs, both trees and the final adder

* corner, cells and kit cells, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
.include stdcell.spice
.include tree8_parts.inc

* power the drivers, HFMCs, and the trees with the final adder and buffers
Vbench bench 0 {vdd}
Vmul vmul 0 {vdd}
Vtree vtree 0 {vdd}

* Each slot sets GBL and GBLB to one vector while the LBLs and LBLBs are high,
* then drops those of the weights at 1 and raises them again, which resets the
* trees to 0. LBLB stays high in 1-bit slots. The model bench writes the slots
* of its chosen vectors into the run folder.
.include tree_stimulus.inc

* multiply in eight HFMCs
Xmul0 lbl0 lblb0 gbl0 gblb0 p0_0 p0_1 o0_0 o0_1 vmul 0 hfmc
Xmul1 lbl1 lblb1 gbl1 gblb1 p1_0 p1_1 o1_0 o1_1 vmul 0 hfmc
Xmul2 lbl2 lblb2 gbl2 gblb2 p2_0 p2_1 o2_0 o2_1 vmul 0 hfmc
Xmul3 lbl3 lblb3 gbl3 gblb3 p3_0 p3_1 o3_0 o3_1 vmul 0 hfmc
Xmul4 lbl4 lblb4 gbl4 gblb4 p4_0 p4_1 o4_0 o4_1 vmul 0 hfmc
Xmul5 lbl5 lblb5 gbl5 gblb5 p5_0 p5_1 o5_0 o5_1 vmul 0 hfmc
Xmul6 lbl6 lblb6 gbl6 gblb6 p6_0 p6_1 o6_0 o6_1 vmul 0 hfmc
Xmul7 lbl7 lblb7 gbl7 gblb7 p7_0 p7_1 o7_0 o7_1 vmul 0 hfmc

* sum Out0 in tree 0 and Out1 in tree 1
Xtree0 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ t0_0 t0_1 t0_2 t0_3 t0_4 vtree 0 tree8
Xtree1 o0_0 o0_1 o1_0 o1_1 o2_0 o2_1 o3_0 o3_1 o4_0 o4_1 o5_0 o5_1 o6_0 o6_1 o7_0 o7_1
+ t1_0 t1_1 t1_2 t1_3 t1_4 vtree 0 tree8
Xlevel3 t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 0 level3_routes

* form T0 + 2 T1 and buffer it, macv loaded by inv_1 inputs
Xfinal t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 f1 f2 f3 f4 f5 f6 vtree 0 add5_28t
Xroutes f1 f2 f3 f4 f5 f6 0 final_routes
Xbuffers t0_0 f1 f2 f3 f4 f5 f6 macv0 macv1 macv2 macv3 macv4 macv5 macv6 vtree 0 macv_buffers
Xload_macv0 load_macv0 macv0 bench 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 bench 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 bench 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 bench 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 bench 0 sg13g2_inv_1
Xload_macv5 load_macv5 macv5 bench 0 sg13g2_inv_1
Xload_macv6 load_macv6 macv6 bench 0 sg13g2_inv_1

* At the 50 ps step every vector at typical settles at most 11 ps (0.5%) later
* than at a 5 ps step, in 40% of the CPU time.
.tran 50p {tstop}

.control
save v(lbl0) v(lbl1) v(lbl2) v(lbl3) v(lbl4) v(lbl5) v(lbl6) v(lbl7) v(lblb0) v(lblb1) v(lblb2) v(lblb3) v(lblb4) v(lblb5) v(lblb6) v(lblb7) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6)
run
set wr_singlescale
set wr_vecnames
wrdata tree.dat v(lbl0) v(lbl1) v(lbl2) v(lbl3) v(lbl4) v(lbl5) v(lbl6) v(lbl7) v(lblb0) v(lblb1) v(lblb2) v(lblb3) v(lblb4) v(lblb5) v(lblb6) v(lblb7) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6)
.endc
.end
