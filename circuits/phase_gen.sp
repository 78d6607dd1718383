* phase generator
.subckt phase_gen clk pchb wlen vdd vss

* arm on clk low, disarm after the precharge
Xn1 arm clk arm_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn2 arm_s0 armb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp1 arm clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clk low forces the latch armed
Xp2 arm armb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn3 armb arm armb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn4 armb_s0 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp3 armb arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp4 armb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up

* drop wlen while clk is high and armed
Xn5 wlen_n clk wlen_n_s0 vss sg13_lv_nmos w=2u l=0.13u $ three in series, each 2u for a fall within 0.2 ns of the clock edge at slow
Xn6 wlen_n_s0 arm wlen_n_s1 vss sg13_lv_nmos w=2u l=0.13u $ series stack
Xn7 wlen_n_s1 rstb vss vss sg13_lv_nmos w=2u l=0.13u $ series stack
Xp5 wlen_n clk vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ clk low lifts wlen_n at the end of the cycle
Xp6 wlen_n arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, holds wlen_n high once disarmed
Xp7 wlen_n rstb vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ lifts wlen_n once pchb is back
Xn8 wlen_m wlen_n vss vss sg13_lv_nmos w=1.2u l=0.13u $ drives the 4.5u output PMOS for the rise, which is less urgent
Xp8 wlen_m wlen_n vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ drives the 5u output NMOS, the fall of wlen is the urgent edge
Xn9 wlen wlen_m vss vss sg13_lv_nmos w=5u l=0.13u $ about 45 fF of gates on wlen, falls about 0.19 ns after the clock edge at slow
Xp9 wlen wlen_m vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ the rise is less urgent

* Replica of the wordline path at a quarter of its scale: every device and the
* load are quartered, two pass gates on a quarter of the wire of a wordline, for
* a quarter of the switching energy. Only its fall is timed, and it carries no
* extra load, because each picosecond of lag moves LBL valid by as much. The
* channel bench prints its lag behind the last wordline and pchb's margin.
Xn10 rep_n3 wlen rep_n3_s0 vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width, the predecode gate is 0.8u
Xn11 rep_n3_s0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u $ series stack
Xp10 rep_n3 wlen vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one PMOS lifts the node when wlen falls
Xp11 rep_n3 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parallel pull-up
Xn12 rep_m rep_n3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ a quarter of the predecode driver, fans out to four row gates
Xp12 rep_m rep_n3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn13 rep_n2 rep_m rep_n2_s0 vss sg13_lv_nmos w=0.4u l=0.13u $ a quarter of the row gate
Xn14 rep_n2_s0 vdd vss vss sg13_lv_nmos w=0.4u l=0.13u $ series stack
Xp13 rep_n2 rep_m vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ drives the wordline driver input
Xp14 rep_n2 vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ parallel pull-up
Xn15 rep_d1 rep_m rep_d1_s0 vss sg13_lv_nmos w=0.4u l=0.13u $ load of the other three row gates
Xn16 rep_d1_s0 vss vss vss sg13_lv_nmos w=0.4u l=0.13u $ series stack
Xp15 rep_d1 rep_m vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ gate load only
Xp16 rep_d1 vss vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ parallel pull-up
Xn17 rep_d2 rep_m rep_d2_s0 vss sg13_lv_nmos w=0.4u l=0.13u $ load of the other three row gates
Xn18 rep_d2_s0 vss vss vss sg13_lv_nmos w=0.4u l=0.13u $ series stack
Xp17 rep_d2 rep_m vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ gate load only
Xp18 rep_d2 vss vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ parallel pull-up
Xn19 rep_d3 rep_m rep_d3_s0 vss sg13_lv_nmos w=0.4u l=0.13u $ load of the other three row gates
Xn20 rep_d3_s0 vss vss vss sg13_lv_nmos w=0.4u l=0.13u $ series stack
Xp19 rep_d3 rep_m vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ gate load only
Xp20 rep_d3 vss vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ parallel pull-up
Xn21 rep rep_n2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ a quarter of the wordline pull-down
Xp21 rep rep_n2 vdd vdd sg13_lv_pmos w=0.8u l=0.25u $ a quarter of the 3.2/0.25 um wordline pull-up
Xn22 vss rep vss vss sg13_lv_nmos w=0.3u l=0.13u $ one bitcell pass gate, source and drain low as the heaviest case
Xn23 vss rep vss vss sg13_lv_nmos w=0.3u l=0.13u $ one bitcell pass gate
Xw1 rep vss cparasitic c=1.6f

* detect the replica low
Xn26 det rep vss vss sg13_lv_nmos w=0.4u l=0.13u $ narrow, det reaches half supply with rep at about 2% at slow
Xp22 det rep vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ three times the NMOS

* pulse pchb low from det
Xn27 pchb_n det pchb_n_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the fall
Xn28 pchb_n_s0 doneb vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp23 pchb_n det vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ lifts pchb_n at the end of the precharge
Xp24 pchb_n doneb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn29 pchb_m pchb_n vss vss sg13_lv_nmos w=1.5u l=0.13u $ drives the 8u output PMOS for the rise
Xp25 pchb_m pchb_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ wide for the fall of pchb
Xn30 pchb pchb_m vss vss sg13_lv_nmos w=4.5u l=0.13u $ about 70 fF on pchb
Xp26 pchb pchb_m vdd vdd sg13_lv_pmos w=8u l=0.13u $ PMOS sets the rise and so the release of wlen

* delay the end of the precharge
Xn31 dly1 det vss vss sg13_lv_nmos w=0.15u l=0.55u $ long channel sets the precharge width
Xp27 dly1 det vdd vdd sg13_lv_pmos w=0.3u l=0.55u $ long channel
Xn32 dly2 dly1 vss vss sg13_lv_nmos w=0.15u l=0.55u $ long channel sets the precharge width
Xp28 dly2 dly1 vdd vdd sg13_lv_pmos w=0.3u l=0.55u $ long channel
Xn33 doneb dly2 vss vss sg13_lv_nmos w=0.15u l=0.55u $ long channel sets the precharge width
Xp29 doneb dly2 vdd vdd sg13_lv_pmos w=0.3u l=0.55u $ long channel
Xn34 done doneb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp30 done doneb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS

* release wlen only after pchb is back high
Xn35 rstb pchb rstb_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, pchb arrives last so it sits at the output
Xn36 rstb_s0 done vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp31 rstb pchb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum load on pchb
Xp32 rstb done vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
.ends phase_gen
