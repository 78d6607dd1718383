subtree with HFMC drivers

* blocks that the drawn subtree's configuration does not list
.include $ROOT/circuits/hfmc.sp
.include $ROOT/circuits/add4_14t.sp
.include $ROOT/circuits/fa14.sp
.include $ROOT/circuits/fa28.sp
.include $ROOT/circuits/add3_28t.sp
.include $ROOT/circuits/add2_28t.sp
.include $ROOT/circuits/subtree4_28t.sp

.param twin = 0
.param twin_on = {twin}
.csparam twin_run = {twin_on}

* power the drivers, HFMCs, loads and subtree
* The subtree's HFMCs are the only load on vddc, so the twin run can count them.
Vbench bench 0 {vdd}
Vddc vddc 0 {vdd}
Vload vload 0 {vdd}
Vtree vtree 0 {vdd}

* drive channel 0
Vlbl0 lbl0_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 16.5n {vdd} 16.55n 0 20n 0 20.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_lbl0 lbl0 lbl0_pwl bench 0 sg13g2_buf_2
Vgbl0 gbl0_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 26.5n {vdd} 26.55n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd})
Xdrive_gbl0 gbl0 gbl0_pwl bench 0 sg13g2_buf_2
Vgblb0 gblb0_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 26.5n {vdd} 26.55n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_gblb0 gblb0 gblb0_pwl bench 0 sg13g2_buf_2
Xwire_lbl0 lbl0 0 cparasitic c=25f
Xwire_gbl0 gbl0 0 cparasitic c=40f
Xwire_gblb0 gblb0 0 cparasitic c=40f
Xmul0 lbl0 vddc gbl0 gblb0 p0_0 p0_1 o0_0 o0_1 vddc 0 hfmc

* drive channel 1
Vlbl1 lbl1_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 16.5n {vdd} 16.55n 0 20n 0 20.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 26.5n {vdd} 26.55n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_lbl1 lbl1 lbl1_pwl bench 0 sg13g2_buf_2
Vgbl1 gbl1_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 26.5n {vdd} 26.55n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd})
Xdrive_gbl1 gbl1 gbl1_pwl bench 0 sg13g2_buf_2
Vgblb1 gblb1_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_gblb1 gblb1 gblb1_pwl bench 0 sg13g2_buf_2
Xwire_lbl1 lbl1 0 cparasitic c=25f
Xwire_gbl1 gbl1 0 cparasitic c=40f
Xwire_gblb1 gblb1 0 cparasitic c=40f
Xmul1 lbl1 vddc gbl1 gblb1 p1_0 p1_1 o1_0 o1_1 vddc 0 hfmc

* drive channel 2
Vlbl2 lbl2_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 16.5n {vdd} 16.55n 0 20n 0 20.05n {vdd} 26.5n {vdd} 26.55n 0 30n 0 30.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_lbl2 lbl2 lbl2_pwl bench 0 sg13g2_buf_2
Vgbl2 gbl2_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_gbl2 gbl2 gbl2_pwl bench 0 sg13g2_buf_2
Vgblb2 gblb2_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 26.5n {vdd} 26.55n 0 30n 0 30.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_gblb2 gblb2 gblb2_pwl bench 0 sg13g2_buf_2
Xwire_lbl2 lbl2 0 cparasitic c=25f
Xwire_gbl2 gbl2 0 cparasitic c=40f
Xwire_gblb2 gblb2 0 cparasitic c=40f
Xmul2 lbl2 vddc gbl2 gblb2 p2_0 p2_1 o2_0 o2_1 vddc 0 hfmc

* drive channel 3
Vlbl3 lbl3_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 16.5n {vdd} 16.55n 0 20n 0 20.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd})
Xdrive_lbl3 lbl3 lbl3_pwl bench 0 sg13g2_buf_2
Vgbl3 gbl3_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_gbl3 gbl3 gbl3_pwl bench 0 sg13g2_buf_2
Vgblb3 gblb3_pwl 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5n 0 5.05n {vdd} 6.5n {vdd} 6.55n 0 10n 0 10.05n {vdd} 11.5n {vdd} 11.55n 0 15n 0 15.05n {vdd} 21.5n {vdd} 21.55n 0 25n 0 25.05n {vdd} 31.5n {vdd} 31.55n 0 35n 0 35.05n {vdd} 36.5n {vdd} 36.55n 0 40n 0 40.05n {vdd})
Xdrive_gblb3 gblb3 gblb3_pwl bench 0 sg13g2_buf_2
Xwire_lbl3 lbl3 0 cparasitic c=25f
Xwire_gbl3 gbl3 0 cparasitic c=40f
Xwire_gblb3 gblb3 0 cparasitic c=40f
Xmul3 lbl3 vddc gbl3 gblb3 p3_0 p3_1 o3_0 o3_1 vddc 0 hfmc

* sum with the interleaved subtree into its next level
Xsub p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vtree 0 subtree4
Xlow low 0 vload 0 sg13g2_buf_2
Xnext s0 s1 s2 s3 low low low low n0 n1 n2 n3 n4 vload 0 add4_14t

* sum with the all-28T twin on its own HFMCs and supplies
* The twin is a schematic with no wire loads until it is drawn, while the
* subtree is extracted, so the comparison favours the twin for now.
.if (twin_on == 1)
Vtwin vtwin 0 {vdd}
Vtwin_hfmc vtwin_hfmc 0 {vdd}
Xtwin_mul0 lbl0 vtwin_hfmc gbl0 gblb0 tp0_0 tp0_1 to0_0 to0_1 vtwin_hfmc 0 hfmc
Xtwin_mul1 lbl1 vtwin_hfmc gbl1 gblb1 tp1_0 tp1_1 to1_0 to1_1 vtwin_hfmc 0 hfmc
Xtwin_mul2 lbl2 vtwin_hfmc gbl2 gblb2 tp2_0 tp2_1 to2_0 to2_1 vtwin_hfmc 0 hfmc
Xtwin_mul3 lbl3 vtwin_hfmc gbl3 gblb3 tp3_0 tp3_1 to3_0 to3_1 vtwin_hfmc 0 hfmc
Xtwin tp0_0 tp0_1 tp1_0 tp1_1 tp2_0 tp2_1 tp3_0 tp3_1 t0 t1 t2 t3 vtwin 0 subtree4_28t
Xtwin_next t0 t1 t2 t3 low low low low tn0 tn1 tn2 tn3 tn4 vload 0 add4_14t
.endif

* Start from the precharge levels without an operating point, which converges only
* through ngspice's transient fallback here. The first 1.5 ns settle every node.
* The 50 ps step reads every figure within 10 ps or 0.03% of a 5 ps run.
.tran 50p 40n uic

.control
save v(vddc) v(lbl0) v(gbl0) v(gblb0) v(lbl1) v(gbl1) v(gblb1) v(lbl2) v(gbl2) v(gblb2) v(lbl3) v(gbl3) v(gblb3) v(p0_0) v(p0_1) v(p1_0) v(p1_1) v(p2_0) v(p2_1) v(p3_0) v(p3_1) v(xsub.u0) v(xsub.u1) v(xsub.u2) v(xsub.v0) v(xsub.v1) v(xsub.v2) v(s0) v(s1) v(s2) v(s3) i(vtree)
if twin_run = 1
  save v(t0) v(t1) v(t2) v(t3) i(vtwin) i(vtwin_hfmc) i(vddc)
end

* Loosen reltol to 1e-3 except in the twin run, whose supply power then reads 3% low.
if twin_run = 0
  option reltol=1e-3
end
run

* write the levels for the measurement
set wr_singlescale
set wr_vecnames
wrdata subtree.dat v(vddc) v(lbl0) v(gbl0) v(gblb0) v(lbl1) v(gbl1) v(gblb1) v(lbl2) v(gbl2) v(gblb2) v(lbl3) v(gbl3) v(gblb3) v(p0_0) v(p0_1) v(p1_0) v(p1_1) v(p2_0) v(p2_1) v(p3_0) v(p3_1) v(xsub.u0) v(xsub.u1) v(xsub.u2) v(xsub.v0) v(xsub.v1) v(xsub.v2) v(s0) v(s1) v(s2) v(s3) i(vtree)
if twin_run = 1
  wrdata twin.dat v(vddc) v(t0) v(t1) v(t2) v(t3) i(vtree) i(vddc) i(vtwin) i(vtwin_hfmc)
end
.endc
.end
