ovecim8 macro bench

* supplies
Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vdd}
Vbench vbench 0 {vdd}
Vload vload 0 {vdd}

* macro, with the levels above the drawn tree8
.include $ROOT/circuits/ovecim8.sp
Xdut clk we re ce wb2 addr0 addr1 addr2 addr3 d0 d1 d2 d3 d4 d5 d6 d7 x0 x1 x2 x3 x4 x5 x6 x7
+ x8 x9 x10 x11 x12 x13 x14 x15 q0 q1 q2 q3 q4 q5 q6 q7 macv0 macv1 macv2 macv3 macv4 macv5 macv6 vdd
+ vddc 0 ovecim8

* controller flip-flop inputs as loads
Xload_q0 load_q0 q0 vload 0 sg13g2_inv_1
Xload_q1 load_q1 q1 vload 0 sg13g2_inv_1
Xload_q2 load_q2 q2 vload 0 sg13g2_inv_1
Xload_q3 load_q3 q3 vload 0 sg13g2_inv_1
Xload_q4 load_q4 q4 vload 0 sg13g2_inv_1
Xload_q5 load_q5 q5 vload 0 sg13g2_inv_1
Xload_q6 load_q6 q6 vload 0 sg13g2_inv_1
Xload_q7 load_q7 q7 vload 0 sg13g2_inv_1
Xload_macv0 load_macv0 macv0 vload 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 vload 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 vload 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 vload 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 vload 0 sg13g2_inv_1
Xload_macv5 load_macv5 macv5 vload 0 sg13g2_inv_1
Xload_macv6 load_macv6 macv6 vload 0 sg13g2_inv_1

* pins, clock and start states
.include $ROOT/benches/macro_stimulus.inc

* Skip the operating point, which took longer than 60 ns of transient, and start
* from the .ic states. The 100 ps maximum step reads every delay within 50 ps
* and the energy within 1% of a 5 ps run; the delays are read by interpolation.
.option reltol=1e-3
.tran 50p {tstop} 0 100p uic

.control
save v(clk) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xch0.lbl) v(xdut.xch1.lbl) v(xdut.xch2.lbl) v(xdut.xch3.lbl) v(xdut.xch4.lbl) v(xdut.xch5.lbl) v(xdut.xch6.lbl) v(xdut.xch7.lbl) v(xdut.xch0.lblb) v(xdut.xch1.lblb) v(xdut.xch2.lblb) v(xdut.xch3.lblb) v(xdut.xch4.lblb) v(xdut.xch5.lblb) v(xdut.xch6.lblb) v(xdut.xch7.lblb) v(vdd) vvdd#branch vvddc#branch vbench#branch
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.hwl) v(xdut.pchb) v(xdut.xphase.rep)
run
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xch0.lbl) v(xdut.xch1.lbl) v(xdut.xch2.lbl) v(xdut.xch3.lbl) v(xdut.xch4.lbl) v(xdut.xch5.lbl) v(xdut.xch6.lbl) v(xdut.xch7.lbl) v(xdut.xch0.lblb) v(xdut.xch1.lblb) v(xdut.xch2.lblb) v(xdut.xch3.lblb) v(xdut.xch4.lblb) v(xdut.xch5.lblb) v(xdut.xch6.lblb) v(xdut.xch7.lblb) v(vdd) i(vvdd) i(vvddc) i(vbench)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.hwl) v(xdut.pchb) v(xdut.xphase.rep)
.endc

.end
