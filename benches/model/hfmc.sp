model HFMC delay and energies

* corner, cells and kit cells, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
.include stdcell.spice
.include tree8_parts.inc

* power the drivers, HFMCs, subtree and load
Vbench bench 0 {vdd}
Vmul vmul 0 {vdd}
Vtree vtree 0 {vdd}
Vload vload 0 {vdd}

* fall every LBL at 1 ns with all products at 3
Vlbl lbl_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vlow low_in 0 0
Xdrive_lbl0 lbl0 lbl_in bench 0 sg13g2_buf_2
Xwire_lbl0 lbl0 0 cparasitic c=25f
Xdrive_gbl0 gbl0 low_in bench 0 sg13g2_buf_2
Xwire_gbl0 gbl0 0 cparasitic c=40f
Xdrive_gblb0 gblb0 low_in bench 0 sg13g2_buf_2
Xwire_gblb0 gblb0 0 cparasitic c=40f
Xdrive_lbl1 lbl1 lbl_in bench 0 sg13g2_buf_2
Xwire_lbl1 lbl1 0 cparasitic c=25f
Xdrive_gbl1 gbl1 low_in bench 0 sg13g2_buf_2
Xwire_gbl1 gbl1 0 cparasitic c=40f
Xdrive_gblb1 gblb1 low_in bench 0 sg13g2_buf_2
Xwire_gblb1 gblb1 0 cparasitic c=40f
Xdrive_lbl2 lbl2 lbl_in bench 0 sg13g2_buf_2
Xwire_lbl2 lbl2 0 cparasitic c=25f
Xdrive_gbl2 gbl2 low_in bench 0 sg13g2_buf_2
Xwire_gbl2 gbl2 0 cparasitic c=40f
Xdrive_gblb2 gblb2 low_in bench 0 sg13g2_buf_2
Xwire_gblb2 gblb2 0 cparasitic c=40f
Xdrive_lbl3 lbl3 lbl_in bench 0 sg13g2_buf_2
Xwire_lbl3 lbl3 0 cparasitic c=25f
Xdrive_gbl3 gbl3 low_in bench 0 sg13g2_buf_2
Xwire_gbl3 gbl3 0 cparasitic c=40f
Xdrive_gblb3 gblb3 low_in bench 0 sg13g2_buf_2
Xwire_gblb3 gblb3 0 cparasitic c=40f

* multiply in four HFMCs
Xmul0 lbl0 vmul gbl0 gblb0 p0_0 p0_1 o0_0 o0_1 vmul 0 hfmc
Xmul1 lbl1 vmul gbl1 gblb1 p1_0 p1_1 o1_0 o1_1 vmul 0 hfmc
Xmul2 lbl2 vmul gbl2 gblb2 p2_0 p2_1 o2_0 o2_1 vmul 0 hfmc
Xmul3 lbl3 vmul gbl3 gblb3 p3_0 p3_1 o3_0 o3_1 vmul 0 hfmc

* sum in the subtree
Xsub p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vtree 0 subtree4

* load the subtree with its routes and the last adder
Xroutes s0 s1 s2 s3 0 subtree_routes
Xdrive_low low low_in bench 0 sg13g2_buf_2
Xnext s0 s1 s2 s3 low low low low n0 n1 n2 n3 n4 vload 0 add4_14t

.tran 2p 6n

.control
save v(lbl0) v(p0_0) v(p0_1) v(p1_0) v(p1_1) v(p2_0) v(p2_1) v(p3_0) v(p3_1) v(xsub.u0) v(xsub.u1) v(xsub.u2) v(xsub.x01_c1) v(xsub.v0) v(xsub.v1) v(xsub.v2) v(xsub.x23_c1) v(s0) v(s1) v(s2) v(s3) v(xsub.x3_c1) v(xsub.x3_c2) vmul#branch vtree#branch
run
set wr_singlescale
set wr_vecnames
wrdata hfmc.dat v(lbl0) v(p0_0) v(p0_1) v(p1_0) v(p1_1) v(p2_0) v(p2_1) v(p3_0) v(p3_1) v(xsub.u0) v(xsub.u1) v(xsub.u2) v(xsub.x01_c1) v(xsub.v0) v(xsub.v1) v(xsub.v2) v(xsub.x23_c1) v(s0) v(s1) v(s2) v(s3) v(xsub.x3_c1) v(xsub.x3_c2) i(vmul) i(vtree)
.endc
.end
