32-channel tree vectors through the HFMCs

* corner, cells and kit cells, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
.include stdcell.spice
.include ../../circuits/tree32.sp

* power the drivers, HFMCs, and the tree with its buffers
Vbench bench 0 {vdd}
Vmul vmul 0 {vdd}
Vtree vtree 0 {vdd}

* Each slot sets GBL and GBLB to one vector while the LBLs are high, then drops
* every LBL and raises it again, which resets the tree to 0. LBLB stays high.
* The model bench writes the slots of its chosen vectors into the run folder.
.include tree32_stimulus.inc

* multiply in 32 HFMCs
Xmul0 lbl0 vmul gbl0 gblb0 p0_0 p0_1 o0_0 o0_1 vmul 0 hfmc
Xmul1 lbl1 vmul gbl1 gblb1 p1_0 p1_1 o1_0 o1_1 vmul 0 hfmc
Xmul2 lbl2 vmul gbl2 gblb2 p2_0 p2_1 o2_0 o2_1 vmul 0 hfmc
Xmul3 lbl3 vmul gbl3 gblb3 p3_0 p3_1 o3_0 o3_1 vmul 0 hfmc
Xmul4 lbl4 vmul gbl4 gblb4 p4_0 p4_1 o4_0 o4_1 vmul 0 hfmc
Xmul5 lbl5 vmul gbl5 gblb5 p5_0 p5_1 o5_0 o5_1 vmul 0 hfmc
Xmul6 lbl6 vmul gbl6 gblb6 p6_0 p6_1 o6_0 o6_1 vmul 0 hfmc
Xmul7 lbl7 vmul gbl7 gblb7 p7_0 p7_1 o7_0 o7_1 vmul 0 hfmc
Xmul8 lbl8 vmul gbl8 gblb8 p8_0 p8_1 o8_0 o8_1 vmul 0 hfmc
Xmul9 lbl9 vmul gbl9 gblb9 p9_0 p9_1 o9_0 o9_1 vmul 0 hfmc
Xmul10 lbl10 vmul gbl10 gblb10 p10_0 p10_1 o10_0 o10_1 vmul 0 hfmc
Xmul11 lbl11 vmul gbl11 gblb11 p11_0 p11_1 o11_0 o11_1 vmul 0 hfmc
Xmul12 lbl12 vmul gbl12 gblb12 p12_0 p12_1 o12_0 o12_1 vmul 0 hfmc
Xmul13 lbl13 vmul gbl13 gblb13 p13_0 p13_1 o13_0 o13_1 vmul 0 hfmc
Xmul14 lbl14 vmul gbl14 gblb14 p14_0 p14_1 o14_0 o14_1 vmul 0 hfmc
Xmul15 lbl15 vmul gbl15 gblb15 p15_0 p15_1 o15_0 o15_1 vmul 0 hfmc
Xmul16 lbl16 vmul gbl16 gblb16 p16_0 p16_1 o16_0 o16_1 vmul 0 hfmc
Xmul17 lbl17 vmul gbl17 gblb17 p17_0 p17_1 o17_0 o17_1 vmul 0 hfmc
Xmul18 lbl18 vmul gbl18 gblb18 p18_0 p18_1 o18_0 o18_1 vmul 0 hfmc
Xmul19 lbl19 vmul gbl19 gblb19 p19_0 p19_1 o19_0 o19_1 vmul 0 hfmc
Xmul20 lbl20 vmul gbl20 gblb20 p20_0 p20_1 o20_0 o20_1 vmul 0 hfmc
Xmul21 lbl21 vmul gbl21 gblb21 p21_0 p21_1 o21_0 o21_1 vmul 0 hfmc
Xmul22 lbl22 vmul gbl22 gblb22 p22_0 p22_1 o22_0 o22_1 vmul 0 hfmc
Xmul23 lbl23 vmul gbl23 gblb23 p23_0 p23_1 o23_0 o23_1 vmul 0 hfmc
Xmul24 lbl24 vmul gbl24 gblb24 p24_0 p24_1 o24_0 o24_1 vmul 0 hfmc
Xmul25 lbl25 vmul gbl25 gblb25 p25_0 p25_1 o25_0 o25_1 vmul 0 hfmc
Xmul26 lbl26 vmul gbl26 gblb26 p26_0 p26_1 o26_0 o26_1 vmul 0 hfmc
Xmul27 lbl27 vmul gbl27 gblb27 p27_0 p27_1 o27_0 o27_1 vmul 0 hfmc
Xmul28 lbl28 vmul gbl28 gblb28 p28_0 p28_1 o28_0 o28_1 vmul 0 hfmc
Xmul29 lbl29 vmul gbl29 gblb29 p29_0 p29_1 o29_0 o29_1 vmul 0 hfmc
Xmul30 lbl30 vmul gbl30 gblb30 p30_0 p30_1 o30_0 o30_1 vmul 0 hfmc
Xmul31 lbl31 vmul gbl31 gblb31 p31_0 p31_1 o31_0 o31_1 vmul 0 hfmc

* sum in tree32, macv loaded by inv_1 inputs
Xtree p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ p8_0 p8_1 p9_0 p9_1 p10_0 p10_1 p11_0 p11_1 p12_0 p12_1 p13_0 p13_1 p14_0 p14_1 p15_0 p15_1
+ p16_0 p16_1 p17_0 p17_1 p18_0 p18_1 p19_0 p19_1 p20_0 p20_1 p21_0 p21_1 p22_0 p22_1 p23_0 p23_1
+ p24_0 p24_1 p25_0 p25_1 p26_0 p26_1 p27_0 p27_1 p28_0 p28_1 p29_0 p29_1 p30_0 p30_1 p31_0 p31_1
+ macv0 macv1 macv2 macv3 macv4 macv5 macv6 vtree 0 tree32
Xload_macv0 load_macv0 macv0 bench 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 bench 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 bench 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 bench 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 bench 0 sg13g2_inv_1
Xload_macv5 load_macv5 macv5 bench 0 sg13g2_inv_1
Xload_macv6 load_macv6 macv6 bench 0 sg13g2_inv_1

* At slow the 20 ps step reads every vector's delay within 11 ps of a 5 ps run
* (the slowest 11 ps late) in 38% of its CPU time, where 50 ps reads up to 28 ps
* off and 100 ps takes no less CPU than 50 ps.
.tran 20p {tstop}

.control
save v(lbl0) v(lbl1) v(lbl2) v(lbl3) v(lbl4) v(lbl5) v(lbl6) v(lbl7) v(lbl8) v(lbl9) v(lbl10) v(lbl11) v(lbl12) v(lbl13) v(lbl14) v(lbl15) v(lbl16) v(lbl17) v(lbl18) v(lbl19) v(lbl20) v(lbl21) v(lbl22) v(lbl23) v(lbl24) v(lbl25) v(lbl26) v(lbl27) v(lbl28) v(lbl29) v(lbl30) v(lbl31) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6)
run
set wr_singlescale
set wr_vecnames
wrdata tree32.dat v(lbl0) v(lbl1) v(lbl2) v(lbl3) v(lbl4) v(lbl5) v(lbl6) v(lbl7) v(lbl8) v(lbl9) v(lbl10) v(lbl11) v(lbl12) v(lbl13) v(lbl14) v(lbl15) v(lbl16) v(lbl17) v(lbl18) v(lbl19) v(lbl20) v(lbl21) v(lbl22) v(lbl23) v(lbl24) v(lbl25) v(lbl26) v(lbl27) v(lbl28) v(lbl29) v(lbl30) v(lbl31) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6)
.endc
.end
