model full adder arcs of the last level and the final adder, and the macv buffers

* corner, cells and kit cells, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
.include stdcell.spice
.include tree8_parts.inc

* power the drivers, adders, buffers and loads
Vbench bench 0 {vdd}
Vadd vadd 0 {vdd}
Vfinal vfinal 0 {vdd}
Vbuf vbuf 0 {vdd}

* drive the words of both trees in slots, as the subtree outputs on their routes
.include last_arcs_stimulus.inc
Xwires a0 a1 a2 a3 b0 b1 b2 b3 c0 c1 c2 c3 d0 d1 d2 d3 0 word_wires

* add the words of each tree, T0 from a and b, T1 from c and d
Xsum0 a0 a1 a2 a3 b0 b1 b2 b3 t0_0 t0_1 t0_2 t0_3 t0_4 vadd 0 add4_drawn
Xsum1 c0 c1 c2 c3 d0 d1 d2 d3 t1_0 t1_1 t1_2 t1_3 t1_4 vadd 0 add4_drawn
Xlevel3 t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 0 level3_routes

* form T0 + 2 T1 as ovecim8 does
Xfinal t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 f1 f2 f3 f4 f5 f6 vfinal 0 add5_28t
Xroutes f1 f2 f3 f4 f5 f6 0 final_routes

* buffer every bit as ovecim8 does, into inv_1 loads
Xbuffers t0_0 f1 f2 f3 f4 f5 f6 macv0 macv1 macv2 macv3 macv4 macv5 macv6 vbuf 0 macv_buffers
Xload_macv0 load_macv0 macv0 bench 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 bench 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 bench 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 bench 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 bench 0 sg13g2_inv_1
Xload_macv5 load_macv5 macv5 bench 0 sg13g2_inv_1
Xload_macv6 load_macv6 macv6 bench 0 sg13g2_inv_1

.tran 5p {tstop}

.control
save v(a2) v(b2) v(xsum0.c3) v(t0_0) v(t0_1) v(t0_2) v(t0_3) v(t0_4) v(t1_0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(xfinal.c1) v(xfinal.c2) v(xfinal.c3) v(xfinal.c4) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) vbuf#branch vfinal#branch
run
set wr_singlescale
set wr_vecnames
wrdata last_arcs.dat v(a2) v(b2) v(xsum0.c3) v(t0_0) v(t0_1) v(t0_2) v(t0_3) v(t0_4) v(t1_0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(xfinal.c1) v(xfinal.c2) v(xfinal.c3) v(xfinal.c4) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) i(vbuf) i(vfinal)
.endc
.end
