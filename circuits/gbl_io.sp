* global bitline driver and read latch
.subckt gbl_io gbl gblb d x0 x1 q pchb pch gpcb wlen wlenb den denb rd rdb wm rm cm vdd vss

* latch d while pchb is low
Xn1 d pch dl vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp1 d pchb dl vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn2 dlb dl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp2 dlb dl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn3 dl dlb vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp3 dl dlb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback

* precharge the global bitlines outside compute
Xp4 gbl gpcb vdd vdd sg13_lv_pmos w=1u l=0.13u $ lifts a low GBL above 98% before wlen rises at slow, in the shorter precharge after a compute
Xp5 gblb gpcb vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as GBL

* hold the lines high in idle cycles and standby
Xp6 gbl_k0 wm vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ three in series, on only with every mode line low
Xp7 gbl_k1 rm gbl_k0 vdd sg13_lv_pmos w=0.3u l=0.13u $ series stack
Xp8 gbl cm gbl_k1 vdd sg13_lv_pmos w=0.3u l=0.13u $ series stack
Xp9 gblb_k0 wm vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ three in series, on only with every mode line low
Xp10 gblb_k1 rm gblb_k0 vdd sg13_lv_pmos w=0.3u l=0.13u $ series stack
Xp11 gblb cm gblb_k1 vdd sg13_lv_pmos w=0.3u l=0.13u $ series stack

* select the low-going line
Xn4 lowb0 wm lowb0_a vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, so twice 0.3u
Xn5 lowb0_a dl vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xn6 lowb0 cm lowb0_b vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn7 lowb0_b x0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp12 lowb0_c wm vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, so twice 0.6u
Xp13 lowb0_c dl vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair
Xp14 lowb0 cm lowb0_c vdd sg13_lv_pmos w=1.2u l=0.13u $ series with the pair
Xp15 lowb0 x0 lowb0_c vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair
Xn8 lowb1 wm lowb1_a vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, so twice 0.3u
Xn9 lowb1_a dlb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xn10 lowb1 cm lowb1_b vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn11 lowb1_b x1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp16 lowb1_c wm vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, so twice 0.6u
Xp17 lowb1_c dlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair
Xp18 lowb1 cm lowb1_c vdd sg13_lv_pmos w=1.2u l=0.13u $ series with the pair
Xp19 lowb1 x1 lowb1_c vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair

* hold the selection while wlen is low, so the drivers change only when wlen rises
Xn12 lowb0 wlen lq0 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp20 lowb0 wlenb lq0 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn13 lq0b lq0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp21 lq0b lq0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn14 lq0 lq0b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback, as in the d latch
Xp22 lq0 lq0b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback
Xn15 lowb1 wlen lq1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp23 lowb1 wlenb lq1 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn16 lq1b lq1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp24 lq1b lq1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn17 lq1 lq1b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp25 lq1 lq1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback

* enable the drivers with den
Xn18 gn0 denb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xn19 gn0 lq0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp26 gn0_s0 denb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series, drives the 1.0u pull-down
Xp27 gn0 lq0 gn0_s0 vdd sg13_lv_pmos w=0.8u l=0.13u $ series stack
Xn20 gp0 den gp0_a vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, drives the 2.0u pull-up
Xn21 gp0_a lq0 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp28 gp0 den vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp29 gp0 lq0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn22 gn1 denb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xn23 gn1 lq1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp30 gn1_s0 denb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series, drives the 1.0u pull-down
Xp31 gn1 lq1 gn1_s0 vdd sg13_lv_pmos w=0.8u l=0.13u $ series stack
Xn24 gp1 den gp1_a vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, drives the 2.0u pull-up
Xn25 gp1_a lq1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp32 gp1 den vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp33 gp1 lq1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up

* drive the global bitlines
Xn26 gbl gn0 vss vss sg13_lv_nmos w=1u l=0.13u $ holds a written LBL within 20 mV of ground through the switch
Xp34 gbl gp0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
Xn27 gblb gn1 vss vss sg13_lv_nmos w=1u l=0.13u $ holds a written LBLB within 20 mV of ground
Xp35 gblb gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
Xw1 gbl vss cparasitic c=20f
Xw2 gblb vss cparasitic c=20f

* sense and latch in read
Xn28 sense gbl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on gbl
Xp36 sense gbl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn29 sense rd ql vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp37 sense rdb ql vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn30 qlb ql vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives the feedback and its own gates
Xp38 qlb ql vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xp39 ql_fp qlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback held off while open
Xp40 ql rd ql_fp vdd sg13_lv_pmos w=0.6u l=0.13u $ series clock device
Xn31 ql rdb ql_fn vss sg13_lv_nmos w=0.3u l=0.13u $ series clock device
Xn32 ql_fn qlb vss vss sg13_lv_nmos w=0.3u l=0.13u $ feedback pull-down
Xn33 q qlb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the q pin and its wire
Xp41 q qlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS
.ends gbl_io
