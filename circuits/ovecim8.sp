* ovecim8 eight-channel CIM macro
.subckt ovecim8 clk we re ce wb2 addr0 addr1 addr2 addr3 d0 d1 d2 d3 d4 d5 d6 d7
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ q0 q1 q2 q3 q4 q5 q6 q7 macv0 macv1 macv2 macv3 macv4 macv5 macv6 vdd vddc vss

* clock phases
Xphase clk pchb wlen vdd vss phase_gen

* row latches, decoder and wordline drivers
Xrow addr0 addr1 addr2 addr3 we re ce wb2 pchb wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ hwl wm rm cm bm pch wlenb gpcb den denb rd rdb wml rml cml vdd vss row_driver

* global bitline drivers and read sense
Xio0 gbl0 gblb0 d0 x0 x1 q0 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio1 gbl1 gblb1 d1 x2 x3 q1 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio2 gbl2 gblb2 d2 x4 x5 q2 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio3 gbl3 gblb3 d3 x6 x7 q3 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio4 gbl4 gblb4 d4 x8 x9 q4 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio5 gbl5 gblb5 d5 x10 x11 q5 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio6 gbl6 gblb6 d6 x12 x13 q6 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io
Xio7 gbl7 gblb7 d7 x14 x15 q7 pchb pch gpcb wlen wlenb den denb rd rdb wml rml cml vdd vss gbl_io

* lines from the row driver to every gbl_io, 32 um each
Xwpch pch vss cparasitic c=6.4f
Xwwlenb wlenb vss cparasitic c=6.4f
Xwden den vss cparasitic c=6.4f
Xwdenb denb vss cparasitic c=6.4f
Xwrd rd vss cparasitic c=6.4f
Xwrdb rdb vss cparasitic c=6.4f
Xwgpcb gpcb vss cparasitic c=6.4f
Xwwml wml vss cparasitic c=6.4f
Xwrml rml vss cparasitic c=6.4f
Xwcml cml vss cparasitic c=6.4f

* channels
Xch0 gbl0 gblb0 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p0_0 p0_1 o0_0 o0_1 vddc vss channel
Xch1 gbl1 gblb1 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p1_0 p1_1 o1_0 o1_1 vddc vss channel
Xch2 gbl2 gblb2 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p2_0 p2_1 o2_0 o2_1 vddc vss channel
Xch3 gbl3 gblb3 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p3_0 p3_1 o3_0 o3_1 vddc vss channel
Xch4 gbl4 gblb4 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p4_0 p4_1 o4_0 o4_1 vddc vss channel
Xch5 gbl5 gblb5 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p5_0 p5_1 o5_0 o5_1 vddc vss channel
Xch6 gbl6 gblb6 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p6_0 p6_1 o6_0 o6_1 vddc vss channel
Xch7 gbl7 gblb7 pchb hwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ p7_0 p7_1 o7_0 o7_1 vddc vss channel

* sum trees of the products of the even row (T0) and the odd row (T1)
Xtree0 p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1
+ p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1
+ t0_0 t0_1 t0_2 t0_3 t0_4 vddc vss tree8
Xtree1 o0_0 o0_1 o1_0 o1_1 o2_0 o2_1 o3_0 o3_1
+ o4_0 o4_1 o5_0 o5_1 o6_0 o6_1 o7_0 o7_1
+ t1_0 t1_1 t1_2 t1_3 t1_4 vddc vss tree8

* Estimate each level-3 route from a tree to the final adder as 40 um at
* 0.2 fF/um. No layout backs this yet.
Xwt00 t0_0 vss cparasitic c=8f
Xwt01 t0_1 vss cparasitic c=8f
Xwt02 t0_2 vss cparasitic c=8f
Xwt03 t0_3 vss cparasitic c=8f
Xwt04 t0_4 vss cparasitic c=8f
Xwt10 t1_0 vss cparasitic c=8f
Xwt11 t1_1 vss cparasitic c=8f
Xwt12 t1_2 vss cparasitic c=8f
Xwt13 t1_3 vss cparasitic c=8f
Xwt14 t1_4 vss cparasitic c=8f

* MACV = T0 + 2 T1: bit 0 is T0 bit 0, bits 1 to 6 the 5-bit sum
Xfinal t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 f1 f2 f3 f4 f5 f6 vddc vss add5_28t

* Estimate each route from the final adder to its buffer as 10 um at 0.2 fF/um.
* No layout backs this yet.
Xwf1 f1 vss cparasitic c=2f
Xwf2 f2 vss cparasitic c=2f
Xwf3 f3 vss cparasitic c=2f
Xwf4 f4 vss cparasitic c=2f
Xwf5 f5 vss cparasitic c=2f
Xwf6 f6 vss cparasitic c=2f

* buffer the seven bits, bit 0 from T0 bit 0
Xbuf0 t0_0 macv0 vddc vss macv_buf
Xbuf1 f1 macv1 vddc vss macv_buf
Xbuf2 f2 macv2 vddc vss macv_buf
Xbuf3 f3 macv3 vddc vss macv_buf
Xbuf4 f4 macv4 vddc vss macv_buf
Xbuf5 f5 macv5 vddc vss macv_buf
Xbuf6 f6 macv6 vddc vss macv_buf
.ends ovecim8
