* global bitline driver and read latch
.subckt gbl_io gbl gblb d x0 x1 q pchb wlen wm rm cm vdd vss

* buffer the clocks
Xn1 pch pchb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on pchb
Xp1 pch pchb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn2 pchl pch vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp2 pchl pch vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn3 wlenb wlen vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on wlen
Xp3 wlenb wlen vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn4 wlenl wlenb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives five gates
Xp4 wlenl wlenb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS

* buffer the mode lines
Xn5 wmb wm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the row driver's latch
Xp5 wmb wm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn6 wml wmb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives up to five gates
Xp6 wml wmb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS
Xn7 rmb rm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the row driver's latch
Xp7 rmb rm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn8 rml rmb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives up to five gates
Xp8 rml rmb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS
Xn9 cmb cm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the row driver's latch
Xp9 cmb cm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn10 cml cmb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives up to five gates
Xp10 cml cmb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS

* latch d while pchb is low
Xn11 d pch dl vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp11 d pchl dl vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn12 dlb dl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives the feedback and its own gates
Xp12 dlb dl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xp13 dl_fp dlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback held off while open
Xp14 dl pch dl_fp vdd sg13_lv_pmos w=0.6u l=0.13u $ series clock device
Xn13 dl pchl dl_fn vss sg13_lv_nmos w=0.3u l=0.13u $ series clock device
Xn14 dl_fn dlb vss vss sg13_lv_nmos w=0.3u l=0.13u $ feedback pull-down

* precharge and hold the global bitlines
Xp15 gbl pchb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores 40 fF well within the precharge at slow
Xp16 gblb pchb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores 40 fF well within the precharge at slow
Xn15 idleb_n wml vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the mode lines
Xn16 idleb_n rml vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn17 idleb_n cml vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp17 idleb_n_s0 wml vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
Xp18 idleb_n_s1 rml idleb_n_s0 vdd sg13_lv_pmos w=0.9u l=0.13u $ series stack
Xp19 idleb_n cml idleb_n_s1 vdd sg13_lv_pmos w=0.9u l=0.13u $ series stack
Xn18 act idleb_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp20 act idleb_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xp21 gbl act vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the line high in idle cycles only
Xp22 gblb act vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the line high in idle cycles only

* select the low-going line
Xn19 lowb0 wml lowb0_a vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, so twice 0.3u
Xn20 lowb0_a dl vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xn21 lowb0 cml lowb0_b vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn22 lowb0_b x0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp23 lowb0_c wml vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, so twice 0.6u
Xp24 lowb0_c dl vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair
Xp25 lowb0 cml lowb0_c vdd sg13_lv_pmos w=1.2u l=0.13u $ series with the pair
Xp26 lowb0 x0 lowb0_c vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair
Xn23 lowb1 wml lowb1_a vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, so twice 0.3u
Xn24 lowb1_a dlb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xn25 lowb1 cml lowb1_b vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn26 lowb1_b x1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp27 lowb1_c wml vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, so twice 0.6u
Xp28 lowb1_c dlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair
Xp29 lowb1 cml lowb1_c vdd sg13_lv_pmos w=1.2u l=0.13u $ series with the pair
Xp30 lowb1 x1 lowb1_c vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair

* gate the drivers with wlen
Xn27 gn0 wlenb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xn28 gn0 lowb0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp31 gn0_s0 wlenb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, drives the 1.0u pull-down
Xp32 gn0 lowb0 gn0_s0 vdd sg13_lv_pmos w=1.2u l=0.13u $ series stack
Xn29 gp0 wlenl gp0_a vss sg13_lv_nmos w=0.9u l=0.13u $ three in series, so three times 0.3u
Xn30 gp0_a lowb0 gp0_b vss sg13_lv_nmos w=0.9u l=0.13u $ series stack
Xn31 gp0_b wml vss vss sg13_lv_nmos w=0.9u l=0.13u $ parallel pair in the stack
Xn32 gp0_b cml vss vss sg13_lv_nmos w=0.9u l=0.13u $ parallel pair in the stack
Xp33 gp0 wlenl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the 2.0u pull-up
Xp34 gp0 lowb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xp35 gp0 wml gp0_c vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp36 gp0_c cml vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ series stack
Xn33 gn1 wlenb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xn34 gn1 lowb1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp37 gn1_s0 wlenb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, drives the 1.0u pull-down
Xp38 gn1 lowb1 gn1_s0 vdd sg13_lv_pmos w=1.2u l=0.13u $ series stack
Xn35 gp1 wlenl gp1_a vss sg13_lv_nmos w=0.9u l=0.13u $ three in series, so three times 0.3u
Xn36 gp1_a lowb1 gp1_b vss sg13_lv_nmos w=0.9u l=0.13u $ series stack
Xn37 gp1_b wml vss vss sg13_lv_nmos w=0.9u l=0.13u $ parallel pair in the stack
Xn38 gp1_b cml vss vss sg13_lv_nmos w=0.9u l=0.13u $ parallel pair in the stack
Xp39 gp1 wlenl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the 2.0u pull-up
Xp40 gp1 lowb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xp41 gp1 wml gp1_c vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp42 gp1_c cml vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ series stack

* drive the global bitlines
Xn39 gbl gn0 vss vss sg13_lv_nmos w=1u l=0.13u $ holds a written LBL within 20 mV of ground through the switch
Xp43 gbl gp0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
Xn40 gblb gn1 vss vss sg13_lv_nmos w=1u l=0.13u $ holds a written LBLB within 20 mV of ground
Xp44 gblb gp1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
Xw1 gbl vss cparasitic c=20f
Xw2 gblb vss cparasitic c=20f

* sense and latch in read
Xn41 sense gbl vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum load on gbl
Xp45 sense gbl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn42 rdb wlenl rdb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn43 rdb_s0 rml vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp46 rdb wlenl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp47 rdb rml vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn44 rd rdb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp48 rd rdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn45 sense rd ql vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp49 sense rdb ql vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn46 qlb ql vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives the feedback and its own gates
Xp50 qlb ql vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xp51 ql_fp qlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback held off while open
Xp52 ql rd ql_fp vdd sg13_lv_pmos w=0.6u l=0.13u $ series clock device
Xn47 ql rdb ql_fn vss sg13_lv_nmos w=0.3u l=0.13u $ series clock device
Xn48 ql_fn qlb vss vss sg13_lv_nmos w=0.3u l=0.13u $ feedback pull-down
Xn49 q qlb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the q pin and its wire
Xp53 q qlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS
.ends gbl_io
