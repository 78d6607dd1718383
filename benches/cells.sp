cells truth tables

* power the cells and the bench
Vddc vddc 0 {vdd}
Vbench bench 0 {vdd}

* drive the inputs
Vfa_a fa_a_pwl 0 pwl(0 0 8.5n 0 8.55n {vdd})
Xdrive_fa_a fa_a fa_a_pwl bench 0 sg13g2_buf_2
Vfa_b fa_b_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd})
Xdrive_fa_b fa_b fa_b_pwl bench 0 sg13g2_buf_2
Vfa_ci fa_ci_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0 10.5n 0 10.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd})
Xdrive_fa_ci fa_ci fa_ci_pwl bench 0 sg13g2_buf_2
Vadd2_a0 add2_a0_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0 10.5n 0 10.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0 18.5n 0 18.55n {vdd} 20.5n {vdd} 20.55n 0 22.5n 0 22.55n {vdd} 24.5n {vdd} 24.55n 0 26.5n 0 26.55n {vdd} 28.5n {vdd} 28.55n 0 30.5n 0 30.55n {vdd})
Xdrive_add2_a0 add2_a0 add2_a0_pwl bench 0 sg13g2_buf_2
Vadd2_b0 add2_b0_pwl 0 pwl(0 0 8.5n 0 8.55n {vdd} 16.5n {vdd} 16.55n 0 24.5n 0 24.55n {vdd})
Xdrive_add2_b0 add2_b0 add2_b0_pwl bench 0 sg13g2_buf_2
Vadd2_a1 add2_a1_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0 20.5n 0 20.55n {vdd} 24.5n {vdd} 24.55n 0 28.5n 0 28.55n {vdd})
Xdrive_add2_a1 add2_a1 add2_a1_pwl bench 0 sg13g2_buf_2
Vadd2_b1 add2_b1_pwl 0 pwl(0 0 16.5n 0 16.55n {vdd})
Xdrive_add2_b1 add2_b1 add2_b1_pwl bench 0 sg13g2_buf_2
Vadd3_a0 add3_a0_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0 10.5n 0 10.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0 18.5n 0 18.55n {vdd} 20.5n {vdd} 20.55n 0 22.5n 0 22.55n {vdd} 24.5n {vdd} 24.55n 0 26.5n 0 26.55n {vdd} 28.5n {vdd} 28.55n 0 30.5n 0 30.55n {vdd})
Xdrive_add3_a0 add3_a0 add3_a0_pwl bench 0 sg13g2_buf_2
Vadd3_a1 add3_a1_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0 20.5n 0 20.55n {vdd} 24.5n {vdd} 24.55n 0 28.5n 0 28.55n {vdd})
Xdrive_add3_a1 add3_a1 add3_a1_pwl bench 0 sg13g2_buf_2
Vadd3_a2 add3_a2_pwl 0 pwl(0 0 8.5n 0 8.55n {vdd} 16.5n {vdd} 16.55n 0 24.5n 0 24.55n {vdd})
Xdrive_add3_a2 add3_a2 add3_a2_pwl bench 0 sg13g2_buf_2
Vadd3_b0 add3_b0_pwl 0 pwl(0 0 16.5n 0 16.55n {vdd})
Xdrive_add3_b0 add3_b0 add3_b0_pwl bench 0 sg13g2_buf_2
Vadd4_a0 add4_a0_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0 18.5n 0 18.55n {vdd})
Xdrive_add4_a0 add4_a0 add4_a0_pwl bench 0 sg13g2_buf_2
Vadd4_b0 add4_b0_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 6.5n {vdd} 6.55n 0 8.5n 0 8.55n {vdd} 14.5n {vdd} 14.55n 0)
Xdrive_add4_b0 add4_b0 add4_b0_pwl bench 0 sg13g2_buf_2
Vadd4_a1 add4_a1_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0 18.5n 0 18.55n {vdd})
Xdrive_add4_a1 add4_a1 add4_a1_pwl bench 0 sg13g2_buf_2
Vadd4_b1 add4_b1_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd} 14.5n {vdd} 14.55n 0)
Xdrive_add4_b1 add4_b1 add4_b1_pwl bench 0 sg13g2_buf_2
Vadd4_a2 add4_a2_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 6.5n 0 6.55n {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0)
Xdrive_add4_a2 add4_a2 add4_a2_pwl bench 0 sg13g2_buf_2
Vadd4_b2 add4_b2_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 6.5n {vdd} 6.55n 0 10.5n 0 10.55n {vdd} 14.5n {vdd} 14.55n 0 18.5n 0 18.55n {vdd})
Xdrive_add4_b2 add4_b2 add4_b2_pwl bench 0 sg13g2_buf_2
Vadd4_a3 add4_a3_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 16.5n 0 16.55n {vdd} 18.5n {vdd} 18.55n 0)
Xdrive_add4_a3 add4_a3 add4_a3_pwl bench 0 sg13g2_buf_2
Vadd4_b3 add4_b3_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd})
Xdrive_add4_b3 add4_b3 add4_b3_pwl bench 0 sg13g2_buf_2

Vadd5_a0 add5_a0_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 6.5n {vdd} 6.55n 0 8.5n 0 8.55n {vdd} 10.5n {vdd} 10.55n 0 12.5n 0 12.55n {vdd} 14.5n {vdd} 14.55n 0 16.5n 0 16.55n {vdd} 18.5n {vdd} 18.55n 0 20.5n 0 20.55n {vdd} 26.5n {vdd} 26.55n 0 28.5n 0 28.55n {vdd} 30.5n {vdd} 30.55n 0)
Xdrive_add5_a0 add5_a0 add5_a0_pwl bench 0 sg13g2_buf_2
Vadd5_a1 add5_a1_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 6.5n {vdd} 6.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0 20.5n 0 20.55n {vdd} 28.5n {vdd} 28.55n 0 30.5n 0 30.55n {vdd})
Xdrive_add5_a1 add5_a1 add5_a1_pwl bench 0 sg13g2_buf_2
Vadd5_a2 add5_a2_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd} 14.5n {vdd} 14.55n 0 16.5n 0 16.55n {vdd} 18.5n {vdd} 18.55n 0 20.5n 0 20.55n {vdd} 24.5n {vdd} 24.55n 0 26.5n 0 26.55n {vdd} 28.5n {vdd} 28.55n 0 30.5n 0 30.55n {vdd})
Xdrive_add5_a2 add5_a2 add5_a2_pwl bench 0 sg13g2_buf_2
Vadd5_a3 add5_a3_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 8.5n {vdd} 8.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0 18.5n 0 18.55n {vdd} 22.5n {vdd} 22.55n 0 26.5n 0 26.55n {vdd} 30.5n {vdd} 30.55n 0)
Xdrive_add5_a3 add5_a3 add5_a3_pwl bench 0 sg13g2_buf_2
Vadd5_b0 add5_b0_pwl 0 pwl(0 0 2.5n 0 2.55n {vdd} 6.5n {vdd} 6.55n 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0 20.5n 0 20.55n {vdd} 26.5n {vdd} 26.55n 0)
Xdrive_add5_b0 add5_b0 add5_b0_pwl bench 0 sg13g2_buf_2
Vadd5_b1 add5_b1_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 6.5n {vdd} 6.55n 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 16.5n 0 16.55n {vdd} 18.5n {vdd} 18.55n 0 26.5n 0 26.55n {vdd})
Xdrive_add5_b1 add5_b1 add5_b1_pwl bench 0 sg13g2_buf_2
Vadd5_b2 add5_b2_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 6.5n {vdd} 6.55n 0 8.5n 0 8.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0 24.5n 0 24.55n {vdd} 26.5n {vdd} 26.55n 0 28.5n 0 28.55n {vdd} 30.5n {vdd} 30.55n 0)
Xdrive_add5_b2 add5_b2 add5_b2_pwl bench 0 sg13g2_buf_2
Vadd5_b3 add5_b3_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 12.5n {vdd} 12.55n 0 16.5n 0 16.55n {vdd} 20.5n {vdd} 20.55n 0 22.5n 0 22.55n {vdd} 26.5n {vdd} 26.55n 0 30.5n 0 30.55n {vdd})
Xdrive_add5_b3 add5_b3 add5_b3_pwl bench 0 sg13g2_buf_2
Vadd5_b4 add5_b4_pwl 0 pwl(0 0 4.5n 0 4.55n {vdd} 12.5n {vdd} 12.55n 0 14.5n 0 14.55n {vdd} 16.5n {vdd} 16.55n 0 20.5n 0 20.55n {vdd})
Xdrive_add5_b4 add5_b4 add5_b4_pwl bench 0 sg13g2_buf_2

* hold the fixed inputs
Vlow low_in 0 0
Xdrive_low low low_in bench 0 sg13g2_buf_2
Vhigh high_in 0 {vdd}
Xdrive_high high high_in bench 0 sg13g2_buf_2

* add with both full adders on shared inputs
Xfa14 fa_a fa_b fa_ci fa14_s fa14_co vddc 0 fa14
Xload_fa14_s fa14_s_y fa14_s bench 0 sg13g2_inv_1
Xload_fa14_co fa14_co_y fa14_co bench 0 sg13g2_inv_1
Xfa28 fa_a fa_b fa_ci fa28_s fa28_co vddc 0 fa28
Xload_fa28_s fa28_s_y fa28_s bench 0 sg13g2_inv_1
Xload_fa28_co fa28_co_y fa28_co bench 0 sg13g2_inv_1

* add two bits
Xadd2 add2_a0 add2_a1 add2_b0 add2_b1 add2_s0 add2_s1 add2_s2 vddc 0 add2_14t
Xload_add2_s0 add2_s0_y add2_s0 bench 0 sg13g2_inv_1
Xload_add2_s1 add2_s1_y add2_s1 bench 0 sg13g2_inv_1
Xload_add2_s2 add2_s2_y add2_s2 bench 0 sg13g2_inv_1

* add three bits, b from 0 to 1
Xadd3_0 add3_a0 add3_a1 add3_a2 add3_b0 low low add3_0_s0 add3_0_s1 add3_0_s2 add3_0_s3 vddc 0 add3_28t
Xload_add3_0_s0 add3_0_s0_y add3_0_s0 bench 0 sg13g2_inv_1
Xload_add3_0_s1 add3_0_s1_y add3_0_s1 bench 0 sg13g2_inv_1
Xload_add3_0_s2 add3_0_s2_y add3_0_s2 bench 0 sg13g2_inv_1
Xload_add3_0_s3 add3_0_s3_y add3_0_s3 bench 0 sg13g2_inv_1

* add three bits, b from 2 to 3
Xadd3_1 add3_a0 add3_a1 add3_a2 add3_b0 high low add3_1_s0 add3_1_s1 add3_1_s2 add3_1_s3 vddc 0 add3_28t
Xload_add3_1_s0 add3_1_s0_y add3_1_s0 bench 0 sg13g2_inv_1
Xload_add3_1_s1 add3_1_s1_y add3_1_s1 bench 0 sg13g2_inv_1
Xload_add3_1_s2 add3_1_s2_y add3_1_s2 bench 0 sg13g2_inv_1
Xload_add3_1_s3 add3_1_s3_y add3_1_s3 bench 0 sg13g2_inv_1

* add three bits, b from 4 to 5
Xadd3_2 add3_a0 add3_a1 add3_a2 add3_b0 low high add3_2_s0 add3_2_s1 add3_2_s2 add3_2_s3 vddc 0 add3_28t
Xload_add3_2_s0 add3_2_s0_y add3_2_s0 bench 0 sg13g2_inv_1
Xload_add3_2_s1 add3_2_s1_y add3_2_s1 bench 0 sg13g2_inv_1
Xload_add3_2_s2 add3_2_s2_y add3_2_s2 bench 0 sg13g2_inv_1
Xload_add3_2_s3 add3_2_s3_y add3_2_s3 bench 0 sg13g2_inv_1

* add three bits, b from 6 to 7
Xadd3_3 add3_a0 add3_a1 add3_a2 add3_b0 high high add3_3_s0 add3_3_s1 add3_3_s2 add3_3_s3 vddc 0 add3_28t
Xload_add3_3_s0 add3_3_s0_y add3_3_s0 bench 0 sg13g2_inv_1
Xload_add3_3_s1 add3_3_s1_y add3_3_s1 bench 0 sg13g2_inv_1
Xload_add3_3_s2 add3_3_s2_y add3_3_s2 bench 0 sg13g2_inv_1
Xload_add3_3_s3 add3_3_s3_y add3_3_s3 bench 0 sg13g2_inv_1

* add four bits
Xadd4 add4_a0 add4_a1 add4_a2 add4_a3 add4_b0 add4_b1 add4_b2 add4_b3 add4_s0 add4_s1 add4_s2 add4_s3 add4_s4 vddc 0 add4_14t
Xload_add4_s0 add4_s0_y add4_s0 bench 0 sg13g2_inv_1
Xload_add4_s1 add4_s1_y add4_s1 bench 0 sg13g2_inv_1
Xload_add4_s2 add4_s2_y add4_s2 bench 0 sg13g2_inv_1
Xload_add4_s3 add4_s3_y add4_s3 bench 0 sg13g2_inv_1
Xload_add4_s4 add4_s4_y add4_s4 bench 0 sg13g2_inv_1

* add the two sum trees of the 2-bit mode
Xadd5 add5_a0 add5_a1 add5_a2 add5_a3 add5_b0 add5_b1 add5_b2 add5_b3 add5_b4 add5_s0 add5_s1 add5_s2 add5_s3 add5_s4 add5_s5 vddc 0 add5_28t
Xload_add5_s0 add5_s0_y add5_s0 bench 0 sg13g2_inv_1
Xload_add5_s1 add5_s1_y add5_s1 bench 0 sg13g2_inv_1
Xload_add5_s2 add5_s2_y add5_s2 bench 0 sg13g2_inv_1
Xload_add5_s3 add5_s3_y add5_s3 bench 0 sg13g2_inv_1
Xload_add5_s4 add5_s4_y add5_s4 bench 0 sg13g2_inv_1
Xload_add5_s5 add5_s5_y add5_s5 bench 0 sg13g2_inv_1

* buffer one macv bit into the load of the macro pin: 20 um of wire and an inv_1 input
Xdrive_buf buf_t fa_ci_pwl bench 0 sg13g2_buf_2
Xwire_buf_t buf_t 0 cparasitic c=2f
Xbuf buf_t buf_macv vddc 0 macv_buf
Xwire_buf_macv buf_macv 0 cparasitic c=4f
Xload_buf_macv buf_macv_y buf_macv bench 0 sg13g2_inv_1

* At slow a reltol of 1e-3 reads every entry and level as the default 1e-4 does,
* and the buffer 10 ps later than a 5 ps run, in less than half the CPU.
.option reltol=1e-3
.tran 50p 32.7n

.control
save v(vddc) v(low) v(high) v(fa_a) v(fa_b) v(fa_ci) v(add2_a0) v(add2_b0) v(add2_a1) v(add2_b1) v(add3_a0) v(add3_a1) v(add3_a2) v(add3_b0) v(add4_a0) v(add4_b0) v(add4_a1) v(add4_b1) v(add4_a2) v(add4_b2) v(add4_a3) v(add4_b3) v(fa14_s) v(fa14_co) v(fa28_s) v(fa28_co) v(add2_s0) v(add2_s1) v(add2_s2) v(add3_0_s0) v(add3_0_s1) v(add3_0_s2) v(add3_0_s3) v(add3_1_s0) v(add3_1_s1) v(add3_1_s2) v(add3_1_s3) v(add3_2_s0) v(add3_2_s1) v(add3_2_s2) v(add3_2_s3) v(add3_3_s0) v(add3_3_s1) v(add3_3_s2) v(add3_3_s3) v(add4_s0) v(add4_s1) v(add4_s2) v(add4_s3) v(add4_s4) v(add5_a0) v(add5_a1) v(add5_a2) v(add5_a3) v(add5_b0) v(add5_b1) v(add5_b2) v(add5_b3) v(add5_b4) v(add5_s0) v(add5_s1) v(add5_s2) v(add5_s3) v(add5_s4) v(add5_s5) v(buf_t) v(buf_macv)
run

* write the levels for the measurement
set wr_singlescale
set wr_vecnames
wrdata cells.dat v(vddc) v(low) v(high) v(fa_a) v(fa_b) v(fa_ci) v(add2_a0) v(add2_b0) v(add2_a1) v(add2_b1) v(add3_a0) v(add3_a1) v(add3_a2) v(add3_b0) v(add4_a0) v(add4_b0) v(add4_a1) v(add4_b1) v(add4_a2) v(add4_b2) v(add4_a3) v(add4_b3) v(fa14_s) v(fa14_co) v(fa28_s) v(fa28_co) v(add2_s0) v(add2_s1) v(add2_s2) v(add3_0_s0) v(add3_0_s1) v(add3_0_s2) v(add3_0_s3) v(add3_1_s0) v(add3_1_s1) v(add3_1_s2) v(add3_1_s3) v(add3_2_s0) v(add3_2_s1) v(add3_2_s2) v(add3_2_s3) v(add3_3_s0) v(add3_3_s1) v(add3_3_s2) v(add3_3_s3) v(add4_s0) v(add4_s1) v(add4_s2) v(add4_s3) v(add4_s4) v(add5_a0) v(add5_a1) v(add5_a2) v(add5_a3) v(add5_b0) v(add5_b1) v(add5_b2) v(add5_b3) v(add5_b4) v(add5_s0) v(add5_s1) v(add5_s2) v(add5_s3) v(add5_s4) v(add5_s5) v(buf_t) v(buf_macv)
.endc
.end
