local bitline keeper against the read current

* supplies
Vvddc vddc 0 {vdd}
Vbench vbench 0 {vdd}

* channel 0 in a compute, reading row 0
Xch gbl gblb pchb hwl
+ off wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ rwl off off off off off off off off off off off off off off off
+ p0 p1 o0 o1 vddc 0 channel
Xtree p0 p1 0 0 s0 s1 s2 vddc 0 add2_14t
Xtreeo o0 o1 0 0 so0 so1 so2 vddc 0 add2_14t

* One DC sweep of a path parameter runs every step in turn, each from the last,
* so the cells keep the states that the first steps write.
vpath path 0 0

* write q low in row 0 through its rwl gate and q high in rows 1 to 15 through
* their wl gates over [0,1.5), then raise both local lines
blbl lbl_force 0 v = {vdd} * pwl(v(path), 0, 0, 2, 0, 2.5, 1, 3, 1, 4, 0.5, 5, 0.5, 6, 1)
vmeter lbl_force xch.lbl 0
bwl wl_in 0 v = {vdd} * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 6, 0)

* Force LBLB through 1 S and release it at the supply over [2.5,2.8). When its
* keeper snaps in a DC sweep, the solver starts again from a fresh operating
* point and every written cell falls back to its metastable level.
blblb 0 xch.lblb i = pwl(v(path), 0, 1, 2.5, 1, 2.8, 0, 6, 0) * ({vdd} * pwl(v(path), 0, 0, 1.5, 0, 2, 1, 6, 1) - v(xch.lblb))

* sweep LBL down to half the supply with every wordline low over [3,4), raise
* rwl0 over [4,5), then sweep LBL back up with the row reading over [5,6]
brwl rwl_in 0 v = {vdd} * pwl(v(path), 0, 0, 0.5, 1, 1, 1, 1.5, 0, 4, 0, 4.5, 1, 6, 1)

* drivers
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xrwl rwl rwl_in vbench 0 sg13g2_buf_2
Xwl wl wl_in vbench 0 sg13g2_buf_2
Xpchb pchb high_in vbench 0 sg13g2_buf_2
Xhwl hwl low_in vbench 0 sg13g2_buf_2
Xgbl gbl high_in vbench 0 sg13g2_buf_2
Xgblb gblb high_in vbench 0 sg13g2_buf_2
Xoff off low_in vbench 0 sg13g2_buf_2

.control
set wr_singlescale
set wr_vecnames
dc vpath 0 6 0.005
wrdata keeper.dat v(xch.lbl) i(vmeter) v(rwl) v(xch.lblb) v(vddc) v(xch.xd0.x0.q)
+ v(xch.xd0.x1.q) v(xch.xd1.x0.q) v(xch.xd1.x1.q) v(xch.xd2.x0.q) v(xch.xd2.x1.q) v(xch.xd3.x0.q) v(xch.xd3.x1.q) v(xch.xd4.x0.q) v(xch.xd4.x1.q) v(xch.xd5.x0.q) v(xch.xd5.x1.q) v(xch.xd6.x0.q) v(xch.xd6.x1.q) v(xch.xd7.x0.q) v(xch.xd7.x1.q)
.endc
.end
