local bitline write fight

* supplies
Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vdd}
Vbench vbench 0 {vdd}

* write a 1 on channel a into row 0, which holds a 0 (q high), so the fight is on LBL
Xioa gbla gblba high low low qa pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd 0 gbl_io
Xcha gbla gblba pchb hwl
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ rwlw wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ pa0 pa1 oa0 oa1 vddc 0 channel

* write a 0 on channel b into row 0, which holds a 1 (qb high), so the fight is on LBLB
Xiob gblb gblbb low low low qb pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd 0 gbl_io
Xchb gblb gblbb pchb hwl
+ wlw wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ pb0 pb1 ob0 ob1 vddc 0 channel

* Hold the old low node of each written cell at ground, and open only the pass
* gate on the side of the fight. The cell then cannot flip, and its pull-up
* pushes its full current into the low line, which bounds the fight before a
* real flip from above.
Vholda xcha.xd0.x0.qb 0 0
Vholdb xchb.xd0.x0.q 0 0

* latch the write and drive the gbl_io controls and hwl from the row driver
Xrow low low low low high low low low pchb wlen
+ rdwl0 rdwl1 rdwl2 rdwl3 rdwl4 rdwl5 rdwl6 rdwl7 rdwl8 rdwl9 rdwl10 rdwl11 rdwl12 rdwl13 rdwl14 rdwl15
+ rdrwl0 rdrwl1 rdrwl2 rdrwl3 rdrwl4 rdrwl5 rdrwl6 rdrwl7 rdrwl8 rdrwl9 rdrwl10 rdrwl11 rdrwl12 rdrwl13 rdrwl14 rdrwl15
+ hwl wm rm cm bm pch wlenb gpcb den denb rd rdb wml rml cml vdd 0 row_driver

* tree and controller inputs as loads
Xtreea pa0 pa1 0 0 sa0 sa1 sa2 vddc 0 add2_14t
Xtreeb pb0 pb1 0 0 sb0 sb1 sb2 vddc 0 add2_14t
Xtreeoa oa0 oa1 0 0 soa0 soa1 soa2 vddc 0 add2_14t
Xtreeob ob0 ob1 0 0 sob0 sob1 sob2 vddc 0 add2_14t
Xload_qa load_qa qa vbench 0 sg13g2_inv_1
Xload_qb load_qb qb vbench 0 sg13g2_inv_1

* precharge and latch d, then raise wlen with the wordline and hwl
Vpchb pchb_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xpchb pchb pchb_in vbench 0 sg13g2_buf_2
Vwrite write_in 0 pwl(0 0 1.3n 0 1.35n {vdd})
Xwlen wlen write_in vbench 0 sg13g2_buf_2
Xwlw wlw write_in vbench 0 sg13g2_buf_2
Xrwlw rwlw write_in vbench 0 sg13g2_buf_2

* static pins
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Xhigh high high_in vbench 0 sg13g2_buf_2
Xlow low low_in vbench 0 sg13g2_buf_2
Xwloff wloff low_in vbench 0 sg13g2_buf_2

* Every other cell leaks into the low line, the worse case for the fight.
.ic v(xcha.xd0.x0.q)={vdd}
.ic v(xcha.xd0.x1.q)={vdd} v(xcha.xd0.x1.qb)=0
.ic v(xcha.xd1.x0.q)={vdd} v(xcha.xd1.x0.qb)=0
.ic v(xcha.xd1.x1.q)={vdd} v(xcha.xd1.x1.qb)=0
.ic v(xcha.xd2.x0.q)={vdd} v(xcha.xd2.x0.qb)=0
.ic v(xcha.xd2.x1.q)={vdd} v(xcha.xd2.x1.qb)=0
.ic v(xcha.xd3.x0.q)={vdd} v(xcha.xd3.x0.qb)=0
.ic v(xcha.xd3.x1.q)={vdd} v(xcha.xd3.x1.qb)=0
.ic v(xcha.xd4.x0.q)={vdd} v(xcha.xd4.x0.qb)=0
.ic v(xcha.xd4.x1.q)={vdd} v(xcha.xd4.x1.qb)=0
.ic v(xcha.xd5.x0.q)={vdd} v(xcha.xd5.x0.qb)=0
.ic v(xcha.xd5.x1.q)={vdd} v(xcha.xd5.x1.qb)=0
.ic v(xcha.xd6.x0.q)={vdd} v(xcha.xd6.x0.qb)=0
.ic v(xcha.xd6.x1.q)={vdd} v(xcha.xd6.x1.qb)=0
.ic v(xcha.xd7.x0.q)={vdd} v(xcha.xd7.x0.qb)=0
.ic v(xcha.xd7.x1.q)={vdd} v(xcha.xd7.x1.qb)=0
.ic v(xchb.xd0.x0.qb)={vdd}
.ic v(xchb.xd0.x1.q)=0 v(xchb.xd0.x1.qb)={vdd}
.ic v(xchb.xd1.x0.q)=0 v(xchb.xd1.x0.qb)={vdd}
.ic v(xchb.xd1.x1.q)=0 v(xchb.xd1.x1.qb)={vdd}
.ic v(xchb.xd2.x0.q)=0 v(xchb.xd2.x0.qb)={vdd}
.ic v(xchb.xd2.x1.q)=0 v(xchb.xd2.x1.qb)={vdd}
.ic v(xchb.xd3.x0.q)=0 v(xchb.xd3.x0.qb)={vdd}
.ic v(xchb.xd3.x1.q)=0 v(xchb.xd3.x1.qb)={vdd}
.ic v(xchb.xd4.x0.q)=0 v(xchb.xd4.x0.qb)={vdd}
.ic v(xchb.xd4.x1.q)=0 v(xchb.xd4.x1.qb)={vdd}
.ic v(xchb.xd5.x0.q)=0 v(xchb.xd5.x0.qb)={vdd}
.ic v(xchb.xd5.x1.q)=0 v(xchb.xd5.x1.qb)={vdd}
.ic v(xchb.xd6.x0.q)=0 v(xchb.xd6.x0.qb)={vdd}
.ic v(xchb.xd6.x1.q)=0 v(xchb.xd6.x1.qb)={vdd}
.ic v(xchb.xd7.x0.q)=0 v(xchb.xd7.x0.qb)={vdd}
.ic v(xchb.xd7.x1.q)=0 v(xchb.xd7.x1.qb)={vdd}
.ic v(xioa.ql)=0 v(xiob.ql)=0 v(wm)=0 v(rm)=0 v(cm)=0

* The settled level read the same at sf with the default reltol of 1e-4.
.option reltol=1e-3
.tran 50p 4n

.control
save v(xcha.lbl) v(xcha.lblb) v(xchb.lbl) v(xchb.lblb) v(xcha.xd0.x0.q) v(xchb.xd0.x0.qb) v(gbla) v(gblbb) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata fight.dat v(xcha.lbl) v(xcha.lblb) v(xchb.lbl) v(xchb.lblb) v(xcha.xd0.x0.q) v(xchb.xd0.x0.qb) v(gbla) v(gblbb) v(vdd)
.endc

.end
