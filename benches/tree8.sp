tree8 sum tree with buffered product drivers

* blocks that the tree8 configuration does not list
.include $ROOT/circuits/macv_buf.sp

* power the drivers, and the tree with its loads
Vbench bench 0 {vdd}
Vddc vddc 0 {vdd}

* Drive the products of five vectors, 8 ns each. The products stay at 0 for
* the first 4 ns, as in the model bench's tree deck, because the drawn tree
* takes more than 2 ns to reset at slow, and then hold the vector for 4 ns, the
* tree's 2.7 ns budget at slow with room to spare. Each word is read 50 ps
* before the products move again.
*   channel  0 1 2 3 4 5 6 7  sum
*            3 3 3 3 3 3 3 3   24  all ones
*            1 3 1 2 3 1 2 3   16  7 + 9 carries through all of add4_14t
*            3 3 3 2 1 0 3 1   16  11 + 5 carries through all of add4_14t
*            3 0 2 3 1 3 2 1   15  3 + 5 carries through all of the first add3_28t
*            0 1 3 1 2 3 0 3   13  5 + 3 carries through all of the second add3_28t
* Every add2_14t carries from bit 0 to its top bit in one of them (1 + 3 or 3 + 1).
Vp0_0 p0_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Xdrive_p0_0 p0_0 p0_0_pwl bench 0 sg13g2_buf_2
Vp0_1 p0_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Xdrive_p0_1 p0_1 p0_1_pwl bench 0 sg13g2_buf_2
Vp1_0 p1_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p1_0 p1_0 p1_0_pwl bench 0 sg13g2_buf_2
Vp1_1 p1_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0)
Xdrive_p1_1 p1_1 p1_1_pwl bench 0 sg13g2_buf_2
Vp2_0 p2_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p2_0 p2_0 p2_0_pwl bench 0 sg13g2_buf_2
Vp2_1 p2_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p2_1 p2_1 p2_1_pwl bench 0 sg13g2_buf_2
Vp3_0 p3_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p3_0 p3_0 p3_0_pwl bench 0 sg13g2_buf_2
Vp3_1 p3_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Xdrive_p3_1 p3_1 p3_1_pwl bench 0 sg13g2_buf_2
Vp4_0 p4_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Xdrive_p4_0 p4_0 p4_0_pwl bench 0 sg13g2_buf_2
Vp4_1 p4_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p4_1 p4_1 p4_1_pwl bench 0 sg13g2_buf_2
Vp5_0 p5_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p5_0 p5_0 p5_0_pwl bench 0 sg13g2_buf_2
Vp5_1 p5_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p5_1 p5_1 p5_1_pwl bench 0 sg13g2_buf_2
Vp6_0 p6_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0)
Xdrive_p6_0 p6_0 p6_0_pwl bench 0 sg13g2_buf_2
Vp6_1 p6_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
Xdrive_p6_1 p6_1 p6_1_pwl bench 0 sg13g2_buf_2
Vp7_0 p7_0_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p7_0 p7_0 p7_0_pwl bench 0 sg13g2_buf_2
Vp7_1 p7_1_pwl 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 36n 0 36.05n {vdd} 40n {vdd} 40.05n 0)
Xdrive_p7_1 p7_1 p7_1_pwl bench 0 sg13g2_buf_2

* sum the eight channels
Xtree p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 p4_0 p4_1 p5_0 p5_1 p6_0 p6_1 p7_0 p7_1 t0 t1 t2 t3 t4 vddc 0 tree8

* load each output as a macv buffer on its level-3 route
Xwire_t0 t0 0 cparasitic c=8f
Xbuf_t0 t0 macv0 vddc 0 macv_buf
Xwire_t1 t1 0 cparasitic c=8f
Xbuf_t1 t1 macv1 vddc 0 macv_buf
Xwire_t2 t2 0 cparasitic c=8f
Xbuf_t2 t2 macv2 vddc 0 macv_buf
Xwire_t3 t3 0 cparasitic c=8f
Xbuf_t3 t3 macv3 vddc 0 macv_buf
Xwire_t4 t4 0 cparasitic c=8f
Xbuf_t4 t4 macv4 vddc 0 macv_buf

* Start from uic, because the first reset settles every node and its word is
* read like the others. The 50 ps step at a reltol of 1e-3 reads each delay at
* most 41 ps late against a 5 ps step at 1e-4, at every corner, for about a fifth
* of the CPU.
.tran 50p 40n uic

.control
save v(vddc) v(p0_0) v(p0_1) v(p1_0) v(p1_1) v(p2_0) v(p2_1) v(p3_0) v(p3_1) v(p4_0) v(p4_1) v(p5_0) v(p5_1) v(p6_0) v(p6_1) v(p7_0) v(p7_1) v(t0) v(t1) v(t2) v(t3) v(t4)
option reltol=1e-3
run

* write the levels for the measurement
set wr_singlescale
set wr_vecnames
wrdata tree8.dat v(vddc) v(p0_0) v(p0_1) v(p1_0) v(p1_1) v(p2_0) v(p2_1) v(p3_0) v(p3_1) v(p4_0) v(p4_1) v(p5_0) v(p5_1) v(p6_0) v(p6_1) v(p7_0) v(p7_1) v(t0) v(t1) v(t2) v(t3) v(t4)
.endc
.end
