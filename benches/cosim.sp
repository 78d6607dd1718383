ovecim8 macro with the controller co-simulated in Icarus

* supplies
Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vdd}
Vbench vbench 0 {vdd}

* macro, with the levels above the drawn tree8
.include $ROOT/circuits/ovecim8.sp
Xdut clk we re ce wb2 addr0 addr1 addr2 addr3 d0 d1 d2 d3 d4 d5 d6 d7 x0 x1 x2 x3 x4 x5 x6 x7
+ x8 x9 x10 x11 x12 x13 x14 x15 q0 q1 q2 q3 q4 q5 q6 q7 macv0 macv1 macv2 macv3 macv4 macv5 macv6 vdd
+ vddc 0 ovecim8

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

* clock, 100 MHz with the first rising edge at 2 ns
Vclk clk_in 0 pulse(0 {vdd} 1.975n 50p 50p 4.95n 10n)
Xclk clk clk_in vbench 0 sg13g2_buf_2

* reset, released in the first cycle
* The buffers start from zero under uic and glitch high for a few picoseconds,
* so the wrapper counts its cycles from the reset, not from the first edge.
Vrst rst 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)

* sense the reset, the clock and the results
* Both thresholds sit at half the supply, because a level between them is
* unknown to Icarus and would clock the wrapper twice on every edge.
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Asense [rst clk macv6 macv5 macv4 macv3 macv2 macv1 macv0 q7 q6 q5 q4 q3 q2 q1 q0]
+ [rst_sense clk_sense macv6_sense macv5_sense macv4_sense macv3_sense macv2_sense macv1_sense macv0_sense
+ q7_sense q6_sense q5_sense q4_sense q3_sense q2_sense q1_sense q0_sense] sense

* controller and its command list, most significant bit first on each vector
* ngspice lowers the case of sim_args, so the wrapper is compiled to a
* lower-case name in the run folder before the transient.
.model controller d_cosim simulation="ivlng" sim_args=["ovecim_cosim.vvp"] delay=10p
Actrl [rst_sense clk_sense macv6_sense macv5_sense macv4_sense macv3_sense macv2_sense macv1_sense
+ macv0_sense q7_sense q6_sense q5_sense q4_sense q3_sense q2_sense q1_sense q0_sense]
+ [we_drive re_drive ce_drive wb2_drive addr3_drive addr2_drive addr1_drive addr0_drive
+ d7_drive d6_drive d5_drive d4_drive d3_drive d2_drive d1_drive d0_drive
+ x15_drive x14_drive x13_drive x12_drive x11_drive x10_drive x9_drive x8_drive
+ x7_drive x6_drive x5_drive x4_drive x3_drive x2_drive x1_drive x0_drive] controller

* drive the pins through buffers
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
Adrive [we_drive re_drive ce_drive wb2_drive addr3_drive addr2_drive addr1_drive addr0_drive
+ d7_drive d6_drive d5_drive d4_drive d3_drive d2_drive d1_drive d0_drive
+ x15_drive x14_drive x13_drive x12_drive x11_drive x10_drive x9_drive x8_drive
+ x7_drive x6_drive x5_drive x4_drive x3_drive x2_drive x1_drive x0_drive]
+ [we_in re_in ce_in wb2_in addr3_in addr2_in addr1_in addr0_in
+ d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in
+ x15_in x14_in x13_in x12_in x11_in x10_in x9_in x8_in
+ x7_in x6_in x5_in x4_in x3_in x2_in x1_in x0_in] drive
Xwe we we_in vbench 0 sg13g2_buf_2
Xre re re_in vbench 0 sg13g2_buf_2
Xce ce ce_in vbench 0 sg13g2_buf_2
Xwb2 wb2 wb2_in vbench 0 sg13g2_buf_2
Xaddr0 addr0 addr0_in vbench 0 sg13g2_buf_2
Xaddr1 addr1 addr1_in vbench 0 sg13g2_buf_2
Xaddr2 addr2 addr2_in vbench 0 sg13g2_buf_2
Xaddr3 addr3 addr3_in vbench 0 sg13g2_buf_2
Xd0 d0 d0_in vbench 0 sg13g2_buf_2
Xd1 d1 d1_in vbench 0 sg13g2_buf_2
Xd2 d2 d2_in vbench 0 sg13g2_buf_2
Xd3 d3 d3_in vbench 0 sg13g2_buf_2
Xd4 d4 d4_in vbench 0 sg13g2_buf_2
Xd5 d5 d5_in vbench 0 sg13g2_buf_2
Xd6 d6 d6_in vbench 0 sg13g2_buf_2
Xd7 d7 d7_in vbench 0 sg13g2_buf_2
Xx0 x0 x0_in vbench 0 sg13g2_buf_2
Xx1 x1 x1_in vbench 0 sg13g2_buf_2
Xx2 x2 x2_in vbench 0 sg13g2_buf_2
Xx3 x3 x3_in vbench 0 sg13g2_buf_2
Xx4 x4 x4_in vbench 0 sg13g2_buf_2
Xx5 x5 x5_in vbench 0 sg13g2_buf_2
Xx6 x6 x6_in vbench 0 sg13g2_buf_2
Xx7 x7 x7_in vbench 0 sg13g2_buf_2
Xx8 x8 x8_in vbench 0 sg13g2_buf_2
Xx9 x9 x9_in vbench 0 sg13g2_buf_2
Xx10 x10 x10_in vbench 0 sg13g2_buf_2
Xx11 x11 x11_in vbench 0 sg13g2_buf_2
Xx12 x12 x12_in vbench 0 sg13g2_buf_2
Xx13 x13 x13_in vbench 0 sg13g2_buf_2
Xx14 x14 x14_in vbench 0 sg13g2_buf_2
Xx15 x15 x15_in vbench 0 sg13g2_buf_2

* bitcell and mode-latch start states
.include $ROOT/benches/ctrl/cosim_states.inc

* Skip the operating point and start from the .ic states, and cap the step at
* 100 ps, as the macro bench does. Twenty-one cycles take about 12 minutes.
.option reltol=1e-3
.tran 50p 210n 0 100p uic

.control
* compile the wrapper and the controller
shell rm -f ovecim_cosim.vvp
shell iverilog -g2012 -s ovecim_cosim -I $ROOT/benches/ctrl -o ovecim_cosim.vvp $ROOT/benches/ctrl/ovecim_cosim.sv $ROOT/rtl/ovecim_ctrl.sv

* run and keep the pins for inspection
save v(clk) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(we) v(re) v(ce) v(wb2)
run
set wr_singlescale
set wr_vecnames
wrdata cosim.dat v(clk) v(macv0) v(macv1) v(macv2) v(macv3) v(macv4) v(macv5) v(macv6) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(we) v(re) v(ce) v(wb2)
.endc

.end
