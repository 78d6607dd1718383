one channel through its own periphery

* supplies
Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vdd}
Vbench vbench 0 {vdd}

* clock phases, row latches and drivers
Xphase clk pchb wlen vdd 0 phase_gen
Xrow addr0 addr1 addr2 addr3 we re ce wb2 pchb wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ hwl wm rm cm bm pch wlenb gpcb den denb rd rdb wml rml cml vdd 0 row_driver

* channel 0 as placed in ovecim8
Xio gbl gblb d0 x0 x1 q0 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd 0 gbl_io
Xch gbl gblb pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ macv0 macv1 macw0 macw1 vddc 0 channel

* The other seven channels load the shared lines. Each size is seven times one
* channel's gate load at 1.56 fF per um of gate width plus its 0.8 fF of wire.
Xload_wl0 wl0 0 cparasitic c=9f
Xload_wl1 wl1 0 cparasitic c=9f
Xload_wl2 wl2 0 cparasitic c=9f
Xload_wl3 wl3 0 cparasitic c=9f
Xload_wl4 wl4 0 cparasitic c=9f
Xload_wl5 wl5 0 cparasitic c=9f
Xload_wl6 wl6 0 cparasitic c=9f
Xload_wl7 wl7 0 cparasitic c=9f
Xload_wl8 wl8 0 cparasitic c=9f
Xload_wl9 wl9 0 cparasitic c=9f
Xload_wl10 wl10 0 cparasitic c=9f
Xload_wl11 wl11 0 cparasitic c=9f
Xload_wl12 wl12 0 cparasitic c=9f
Xload_wl13 wl13 0 cparasitic c=9f
Xload_wl14 wl14 0 cparasitic c=9f
Xload_wl15 wl15 0 cparasitic c=9f
Xload_rwl0 rwl0 0 cparasitic c=9f
Xload_rwl1 rwl1 0 cparasitic c=9f
Xload_rwl2 rwl2 0 cparasitic c=9f
Xload_rwl3 rwl3 0 cparasitic c=9f
Xload_rwl4 rwl4 0 cparasitic c=9f
Xload_rwl5 rwl5 0 cparasitic c=9f
Xload_rwl6 rwl6 0 cparasitic c=9f
Xload_rwl7 rwl7 0 cparasitic c=9f
Xload_rwl8 rwl8 0 cparasitic c=9f
Xload_rwl9 rwl9 0 cparasitic c=9f
Xload_rwl10 rwl10 0 cparasitic c=9f
Xload_rwl11 rwl11 0 cparasitic c=9f
Xload_rwl12 rwl12 0 cparasitic c=9f
Xload_rwl13 rwl13 0 cparasitic c=9f
Xload_rwl14 rwl14 0 cparasitic c=9f
Xload_rwl15 rwl15 0 cparasitic c=9f
Xload_hwl hwl 0 cparasitic c=49f
Xload_pchb pchb 0 cparasitic c=39f
Xload_pch pch 0 cparasitic c=9f
Xload_gpcb gpcb 0 cparasitic c=28f
Xload_wlen wlen 0 cparasitic c=12f
Xload_wlenb wlenb 0 cparasitic c=19f
Xload_den den 0 cparasitic c=36f
Xload_denb denb 0 cparasitic c=30f
Xload_rd rd 0 cparasitic c=15f
Xload_rdb rdb 0 cparasitic c=15f
Xload_wml wml 0 cparasitic c=51f
Xload_rml rml 0 cparasitic c=12f
Xload_cml cml 0 cparasitic c=51f

* tree and controller inputs as loads
Xtree macv0 macv1 0 0 s0 s1 s2 vddc 0 add2_14t
Xtree1 macw0 macw1 0 0 w0 w1 w2 vddc 0 add2_14t
Xload_q0 load_q0 q0 vbench 0 sg13g2_inv_1

* pins, clock and start states
.include $ROOT/benches/channel_stimulus.inc

* Start from the .ic states without an operating point, as the macro bench does.
* The 50 ps step reads LBL valid about 60 ps later than a 5 ps step at slow, on
* the safe side, and the pchb margin within 1.3 ps. A 100 ps step saved 10% but
* stopped with a time step too small in the arm latch at ss, 1.08 V, -20 C.
.option reltol=1e-3
.tran 50p {tstop} uic

.control
save v(clk) v(macv0) v(macv1) v(macw0) v(macw1) v(q0) v(xch.lbl) v(xch.lblb) v(vdd) vvdd#branch vvddc#branch
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save v(hwl) v(pchb) v(xphase.rep)
run
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(macv0) v(macv1) v(macw0) v(macw1) v(q0) v(xch.lbl) v(xch.lblb) v(vdd) i(vvdd) i(vvddc) v(pchb) v(xphase.rep) v(hwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.endc

.end
