ovecim8 energy bench, one supply a block

* bench supply
Vbench vbench 0 {vdd}

* macro on its block supplies, with the levels above the drawn tree8
.include $ROOT/benches/energy_macro.inc

* controller flip-flop inputs as loads
Xload_q0 load_q0 q0 vbench 0 sg13g2_inv_1
Xload_q1 load_q1 q1 vbench 0 sg13g2_inv_1
Xload_q2 load_q2 q2 vbench 0 sg13g2_inv_1
Xload_q3 load_q3 q3 vbench 0 sg13g2_inv_1
Xload_q4 load_q4 q4 vbench 0 sg13g2_inv_1
Xload_q5 load_q5 q5 vbench 0 sg13g2_inv_1
Xload_q6 load_q6 q6 vbench 0 sg13g2_inv_1
Xload_q7 load_q7 q7 vbench 0 sg13g2_inv_1
Xload_macv0 load_macv0 macv0 vbench 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 vbench 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 vbench 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 vbench 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 vbench 0 sg13g2_inv_1
Xload_macv5 load_macv5 macv5 vbench 0 sg13g2_inv_1
Xload_macv6 load_macv6 macv6 vbench 0 sg13g2_inv_1

* pins, clock and start states of the macro bench
.include $ROOT/benches/macro_stimulus.inc

* Same step and tolerance as the macro bench, with 60 ns more of clk stopped so
* that the leakage settles before the standby window.
.option reltol=1e-3
.tran 50p {tstop + 60n} uic

.control
save v(clk) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xch0.lbl) v(xdut.xch1.lbl) v(xdut.xch2.lbl) v(xdut.xch3.lbl) v(xdut.xch4.lbl) v(xdut.xch5.lbl) v(xdut.xch6.lbl) v(xdut.xch7.lbl) v(xdut.xch0.lblb) v(xdut.xch1.lblb) v(xdut.xch2.lblb) v(xdut.xch3.lblb) v(xdut.xch4.lblb) v(xdut.xch5.lblb) v(xdut.xch6.lblb) v(xdut.xch7.lblb) v(vdd_phase) vvdd_phase#branch vvdd_row#branch vvdd_io0#branch vvdd_io1#branch vvdd_io2#branch vvdd_io3#branch vvdd_io4#branch vvdd_io5#branch vvdd_io6#branch vvdd_io7#branch vvdd_ch0#branch vvdd_ch1#branch vvdd_ch2#branch vvdd_ch3#branch vvdd_ch4#branch vvdd_ch5#branch vvdd_ch6#branch vvdd_ch7#branch vvdd_tree0#branch vvdd_tree1#branch vvdd_final#branch vvdd_buf0#branch vvdd_buf1#branch vvdd_buf2#branch vvdd_buf3#branch vvdd_buf4#branch vvdd_buf5#branch vvdd_buf6#branch
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xch0.lbl) v(xdut.xch1.lbl) v(xdut.xch2.lbl) v(xdut.xch3.lbl) v(xdut.xch4.lbl) v(xdut.xch5.lbl) v(xdut.xch6.lbl) v(xdut.xch7.lbl) v(xdut.xch0.lblb) v(xdut.xch1.lblb) v(xdut.xch2.lblb) v(xdut.xch3.lblb) v(xdut.xch4.lblb) v(xdut.xch5.lblb) v(xdut.xch6.lblb) v(xdut.xch7.lblb) v(vdd_phase) i(vvdd_phase) i(vvdd_row) i(vvdd_io0) i(vvdd_io1) i(vvdd_io2) i(vvdd_io3) i(vvdd_io4) i(vvdd_io5) i(vvdd_io6) i(vvdd_io7) i(vvdd_ch0) i(vvdd_ch1) i(vvdd_ch2) i(vvdd_ch3) i(vvdd_ch4) i(vvdd_ch5) i(vvdd_ch6) i(vvdd_ch7) i(vvdd_tree0) i(vvdd_tree1) i(vvdd_final) i(vvdd_buf0) i(vvdd_buf1) i(vvdd_buf2) i(vvdd_buf3) i(vvdd_buf4) i(vvdd_buf5) i(vvdd_buf6)
.endc

.end
