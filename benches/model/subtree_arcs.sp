model full adder arcs of the first and second levels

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

* Every LBL stays low after 0.5 ns, so each product rises when its GBL or GBLB
* driver falls. The slots of the stimulus launch one arc after another.
.include subtree_arcs_stimulus.inc

* multiply in four HFMCs
Xmul0 lbl0 vmul gbl0 gblb0 p0_0 p0_1 o0_0 o0_1 vmul 0 hfmc
Xmul1 lbl1 vmul gbl1 gblb1 p1_0 p1_1 o1_0 o1_1 vmul 0 hfmc
Xmul2 lbl2 vmul gbl2 gblb2 p2_0 p2_1 o2_0 o2_1 vmul 0 hfmc
Xmul3 lbl3 vmul gbl3 gblb3 p3_0 p3_1 o3_0 o3_1 vmul 0 hfmc

* sum in the subtree
Xsub p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vtree 0 subtree4

* load the subtree with its routes and the last adder
Xroutes s0 s1 s2 s3 0 subtree_routes
Vlow low_in 0 0
Xdrive_low low low_in bench 0 sg13g2_buf_2
Xnext s0 s1 s2 s3 low low low low n0 n1 n2 n3 n4 vload 0 add4_14t

.tran 5p {tstop}

.control
save v(p0_0) v(p1_0) v(xsub.u0) v(xsub.u1) v(xsub.u2) v(xsub.v0) v(xsub.x01_c1) v(xsub.x3_c1) v(xsub.x3_c2) v(s0) v(s1)
run
set wr_singlescale
set wr_vecnames
wrdata subtree_arcs.dat v(p0_0) v(p1_0) v(xsub.u0) v(xsub.u1) v(xsub.u2) v(xsub.v0) v(xsub.x01_c1) v(xsub.x3_c1) v(xsub.x3_c2) v(s0) v(s1)
.endc
.end
