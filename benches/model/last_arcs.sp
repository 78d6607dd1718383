model full adder arcs of the last level and the macv buffers

* corner, cells and kit cells, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
.include stdcell.spice
.include tree8_parts.inc

* power the drivers, adder, buffers and loads
Vbench bench 0 {vdd}
Vadd vadd 0 {vdd}
Vbuf vbuf 0 {vdd}

* drive the words in slots, as the subtree outputs on their routes
.include last_arcs_stimulus.inc
Xwires a0 a1 a2 a3 b0 b1 b2 b3 0 word_wires

* add the two words
Xsum a0 a1 a2 a3 b0 b1 b2 b3 t0 t1 t2 t3 t4 vadd 0 add4_14t
Xroutes t0 t1 t2 t3 t4 0 sum_routes

* buffer every bit as tree8 does, into inv_1 loads
Xbuffers t0 t1 t2 t3 t4 macv0 macv1 macv2 macv3 macv4 vbuf 0 macv_buffers
Xload_macv0 load_macv0 macv0 bench 0 sg13g2_inv_1
Xload_macv1 load_macv1 macv1 bench 0 sg13g2_inv_1
Xload_macv2 load_macv2 macv2 bench 0 sg13g2_inv_1
Xload_macv3 load_macv3 macv3 bench 0 sg13g2_inv_1
Xload_macv4 load_macv4 macv4 bench 0 sg13g2_inv_1

.tran 5p {tstop}

.control
save v(a2) v(b2) v(xsum.c3) v(t0) v(t1) v(t2) v(t3) v(t4) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) vbuf#branch
run
set wr_singlescale
set wr_vecnames
wrdata last_arcs.dat v(a2) v(b2) v(xsum.c3) v(t0) v(t1) v(t2) v(t3) v(t4) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) i(vbuf)
.endc
.end
