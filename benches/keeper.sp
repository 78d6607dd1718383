local bitline keeper against the read current

* supplies
Vvddc vddc 0 {vdd}
Vbench vbench 0 {vdd}

* channel 0 in a compute, reading row 0 on LBL or row 1 on LBLB
Xch gbl gblb pchb hwl
+ off wl1 wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ rwl off rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx rwlx
+ p0 p1 o0 o1 vddc 0 channel
Xtree p0 p1 0 0 s0 s1 s2 vddc 0 add2_14t
Xtreeo o0 o1 0 0 so0 so1 so2 vddc 0 add2_14t

* One DC sweep of a path parameter runs every step in turn, each from the last,
* so the cells keep the states that the first steps write. A cell or keeper
* that snaps later in a sweep makes the solver start again from a fresh operating
* point, where every cell sits at its metastable level, so each side gets its
* own sweep that writes its states from that level.
vpath path 0 0
vside side 0 0

* LBL side (side 0): write q low in row 0 through its rwl gate and q high in
* rows 1 to 15 through their wl gates over [0,1.5), sweep LBL down to half the
* supply with every wordline low over [3,4), raise rwl0 over [4,5), then sweep
* LBL back up with the row reading over [5,6]
* LBLB side (side 1): write qb low in row 1 through its wl gate and q low in
* the other rows through their rwl gates over [0,1.5), then sweep LBLB in the
* same way with wl1 reading
* Each line is forced through 1 S. In the LBL sweep LBLB is released at the
* supply over [2.5,2.8), so that its keeper alone holds it against the leakage
* of its cells. LBL stays forced in the LBLB sweep, because its release made
* the solver start again from a fresh operating point at ff, 1.08 V, 85 C.
blbl 0 lbl_force i = 1
+ * ({vdd} * ((1 - v(side)) * pwl(v(path), 0, 0, 2, 0, 2.5, 1, 3, 1, 4, 0.5, 5, 0.5, 6, 1)
+ + v(side) * pwl(v(path), 0, 0, 2, 0, 2.5, 1, 6, 1)) - v(lbl_force))
vmeter lbl_force xch.lbl 0
blblb 0 lblb_force i = (1 - (1 - v(side)) * pwl(v(path), 0, 0, 2.5, 0, 2.8, 1, 6, 1))
+ * ({vdd} * ((1 - v(side)) * pwl(v(path), 0, 0, 1.5, 0, 2, 1, 6, 1)
+ + v(side) * pwl(v(path), 0, 0, 1.5, 0, 2, 1, 3, 1, 4, 0.5, 5, 0.5, 6, 1)) - v(lblb_force))
vmeterb lblb_force xch.lblb 0
brwl rwl_in 0 v = {vdd} * ((1 - v(side)) * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 4, 0, 4.5, 1, 6, 1)
+ + v(side) * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 6, 0))
bwl wl_in 0 v = {vdd} * (1 - v(side)) * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 6, 0)
brwlx rwlx_in 0 v = {vdd} * v(side) * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 6, 0)
bwl1 wl1_in 0 v = {vdd} * ((1 - v(side)) * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 6, 0)
+ + v(side) * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 4, 0, 4.5, 1, 6, 1))

* drivers
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xrwl rwl rwl_in vbench 0 sg13g2_buf_2
Xwl wl wl_in vbench 0 sg13g2_buf_2
Xrwlx rwlx rwlx_in vbench 0 sg13g2_buf_2
Xwl1 wl1 wl1_in vbench 0 sg13g2_buf_2
Xpchb pchb high_in vbench 0 sg13g2_buf_2
Xhwl hwl low_in vbench 0 sg13g2_buf_2
Xgbl gbl high_in vbench 0 sg13g2_buf_2
Xgblb gblb high_in vbench 0 sg13g2_buf_2
Xoff off low_in vbench 0 sg13g2_buf_2

.control
set wr_singlescale
set wr_vecnames
dc vpath 0 6 0.005
wrdata keeper.dat v(xch.lbl) i(vmeter) v(rwl) v(xch.lblb) i(vmeterb) v(wl1) v(vddc) v(xch.xd0.x0.q)
+ v(xch.xd0.x1.q) v(xch.xd1.x0.q) v(xch.xd1.x1.q) v(xch.xd2.x0.q) v(xch.xd2.x1.q) v(xch.xd3.x0.q) v(xch.xd3.x1.q) v(xch.xd4.x0.q) v(xch.xd4.x1.q) v(xch.xd5.x0.q) v(xch.xd5.x1.q) v(xch.xd6.x0.q) v(xch.xd6.x1.q) v(xch.xd7.x0.q) v(xch.xd7.x1.q)
alter vside dc = 1
dc vpath 0 6 0.005
wrdata keeper_lblb.dat v(xch.lbl) i(vmeter) v(rwl) v(xch.lblb) i(vmeterb) v(wl1) v(vddc) v(xch.xd0.x0.q)
+ v(xch.xd0.x1.q) v(xch.xd1.x0.q) v(xch.xd1.x1.q) v(xch.xd2.x0.q) v(xch.xd2.x1.q) v(xch.xd3.x0.q) v(xch.xd3.x1.q) v(xch.xd4.x0.q) v(xch.xd4.x1.q) v(xch.xd5.x0.q) v(xch.xd5.x1.q) v(xch.xd6.x0.q) v(xch.xd6.x1.q) v(xch.xd7.x0.q) v(xch.xd7.x1.q)
.endc
.end
