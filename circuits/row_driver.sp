* row driver
.subckt row_driver addr0 addr1 addr2 addr3 we re ce wb2 pchb wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 hwl wm rm cm bm pch wlenb gpcb den denb rd rdb wml rml cml vdd vss

* invert the latch clock
Xn1 pch pchb vss vss sg13_lv_nmos w=1.2u l=0.13u $ clocks sixteen latches, and a late cm delays the GBL precharge after a compute
Xp1 pch pchb vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ twice the NMOS

* latch the address while pchb is low
Xn2 addr0 pch a0 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp2 addr0 pchb a0 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn3 a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp3 a0b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn4 a0 a0b vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp4 a0 a0b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback
Xn5 addr1 pch a1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp5 addr1 pchb a1 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn6 a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp6 a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn7 a1 a1b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp7 a1 a1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback
Xn8 addr2 pch a2 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp8 addr2 pchb a2 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn9 a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp9 a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn10 a2 a2b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp10 a2 a2b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback
Xn11 addr3 pch a3 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp11 addr3 pchb a3 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn12 a3b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp12 a3b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn13 a3 a3b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp13 a3 a3b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback

* latch the mode while pchb is low
Xn14 we pch wm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp14 we pchb wm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn15 wmb wm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp15 wmb wm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn16 wm wmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp16 wm wmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback
Xn17 re pch rm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp17 re pchb rm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn18 rmb rm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp18 rmb rm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn19 rm rmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp19 rm rmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback
Xn20 ce pch cm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp20 ce pchb cm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn21 cmb cm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp21 cmb cm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn22 cm cmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp22 cm cmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback

* latch the weight mode while pchb is low
Xn200 wb2 pch bm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp200 wb2 pchb bm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn201 bmb bm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp201 bmb bm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn202 bm bmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak feedback
Xp202 bm bmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak feedback

* In a 2-bit compute (b2, the weight mode and the compute mode both latched) the
* RWL decode sees addr0 low and the WL decode sees addr0 high and a write, so the
* pair 2n, 2n+1 raises RWL of its even row and WL of its odd row. All of it
* settles during the precharge, like the predecode it feeds.
Xn203 b2b bm b2b_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn204 b2b_s0 cm vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp203 b2b bm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp204 b2b cm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn205 a0rb a0 a0rb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn206 a0rb_s0 b2b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp205 a0rb a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives two predecode gates and the a0r inverter, about 8 fF of gate
Xp206 a0rb b2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn207 a0r a0rb vss vss sg13_lv_nmos w=0.3u l=0.13u $ two predecode gates, as the address latch inverter
Xp207 a0r a0rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn208 a0wb a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives two predecode gates
Xn209 a0wb bm a0wb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, parallel to a0
Xn210 a0wb_s0 cm vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp208 a0wb a0 a0wb_s1 vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp209 a0wb_s1 bm vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair in series with a0
Xp210 a0wb_s1 cm vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair in series with a0
Xn211 a0w a0wb vss vss sg13_lv_nmos w=0.3u l=0.13u $ two predecode gates
Xp211 a0w a0wb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn212 wenb wm vss vss sg13_lv_nmos w=0.3u l=0.13u $ four predecode gates, as wmb's latch inverter did
Xn213 wenb bm wenb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, parallel to wm
Xn214 wenb_s0 cm vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp212 wenb wm wenb_s1 vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series
Xp213 wenb_s1 bm vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair in series with wm
Xp214 wenb_s1 cm vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pair in series with wm

* drive the mode lines of the eight gbl_io
Xn23 wml wmb vss vss sg13_lv_nmos w=0.8u l=0.13u $ about 60 fF of gbl_io gates and wire
Xp23 wml wmb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the NMOS
Xn24 rml rmb vss vss sg13_lv_nmos w=0.3u l=0.13u $ sixteen keeper gates, the rdb gate and wire, about 16 fF
Xp24 rml rmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn25 cml cmb vss vss sg13_lv_nmos w=0.8u l=0.13u $ about 60 fF of gbl_io gates and wire
Xp25 cml cmb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the NMOS

* invert wlen for the selection latches
Xn26 wlenb wlen vss vss sg13_lv_nmos w=0.6u l=0.13u $ sixteen pass gates and wire, about 20 fF
Xp26 wlenb wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS

* Enable the GBL drivers from wlen in a write, and from the first wlen of a run
* of computes to the last, so that between two computes GBL stays driven. The
* latch nodes wm and cm feed it directly, because den must fall early in the
* precharge that follows the last compute.
Xn27 denb_n cm den_a vss sg13_lv_nmos w=0.8u l=0.13u $ two in series
Xn28 den_a wlen vss vss sg13_lv_nmos w=0.4u l=0.13u $ series stack, small gate load on wlen
Xn29 den_a den vss vss sg13_lv_nmos w=0.8u l=0.13u $ holds den through the precharge between computes
Xn30 denb_n wm den_b vss sg13_lv_nmos w=0.8u l=0.13u $ two in series
Xn31 den_b wlen vss vss sg13_lv_nmos w=0.4u l=0.13u $ series stack
Xp27 den_c wm vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ keeps den_c high in a compute, so denb_n rises as soon as cm falls
Xp28 den_c wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pair
Xp29 denb_n cm den_c vdd sg13_lv_pmos w=1.6u l=0.13u $ series with the wm and wlen pair
Xp30 den_d wlen den_c vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel to cm through den
Xp31 denb_n den den_d vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn32 den denb_n vss vss sg13_lv_nmos w=3u l=0.13u $ about 40 fF, falls fast after the last compute
Xp32 den denb_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ the rise waits for wlen anyway
Xn33 denb den vss vss sg13_lv_nmos w=1u l=0.13u $ about 35 fF of gbl_io gates and wire
Xp33 denb den vdd vdd sg13_lv_pmos w=4u l=0.13u $ the rise turns the drivers off and starts the precharge

* precharge GBL only while pchb is low and the drivers are off
Xn34 gpcb pch gpcb_s0 vss sg13_lv_nmos w=2.4u l=0.13u $ two in series, sixteen GBL precharge gates and wire
Xn35 gpcb_s0 denb vss vss sg13_lv_nmos w=2.4u l=0.13u $ series stack
Xp34 gpcb pch vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ ends the precharge ahead of the drivers
Xp35 gpcb denb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up

* open the q latches while wlen is high in a read
Xn36 rdb wlen rdb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn37 rdb_s0 rml vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp36 rdb wlen vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ about 20 fF of latch gates and wire
Xp37 rdb rml vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn38 rd rdb vss vss sg13_lv_nmos w=0.6u l=0.13u $ about 20 fF of latch gates and wire
Xp38 rd rdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS

* decode the modes
Xn39 act wmb act_s0 vss sg13_lv_nmos w=0.9u l=0.13u $ three in series
Xn40 act_s0 rmb act_s1 vss sg13_lv_nmos w=0.9u l=0.13u $ series stack
Xn41 act_s1 cmb vss vss sg13_lv_nmos w=0.9u l=0.13u $ series stack
Xp39 act wmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp40 act rmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xp41 act cmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn42 hen wmb hen_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn43 hen_s0 rmb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp42 hen wmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp43 hen rmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up

* predecode the address
Xn44 actb act vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp44 actb act vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn45 wlo0 wenb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn46 wlo0 a0w vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn47 wlo0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp45 wlo0_s0 wenb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp46 wlo0_s1 a0w wlo0_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp47 wlo0 a1 wlo0_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn48 rlo0 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn49 rlo0 a0r vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn50 rlo0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp48 rlo0_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp49 rlo0_s1 a0r rlo0_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp50 rlo0 a1 rlo0_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn51 wlo1 wenb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn52 wlo1 a0wb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn53 wlo1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp51 wlo1_s0 wenb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp52 wlo1_s1 a0wb wlo1_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp53 wlo1 a1 wlo1_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn54 rlo1 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn55 rlo1 a0rb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn56 rlo1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp54 rlo1_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp55 rlo1_s1 a0rb rlo1_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp56 rlo1 a1 rlo1_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn57 wlo2 wenb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn58 wlo2 a0w vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn59 wlo2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp57 wlo2_s0 wenb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp58 wlo2_s1 a0w wlo2_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp59 wlo2 a1b wlo2_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn60 rlo2 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn61 rlo2 a0r vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn62 rlo2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp60 rlo2_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp61 rlo2_s1 a0r rlo2_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp62 rlo2 a1b rlo2_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn63 wlo3 wenb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn64 wlo3 a0wb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn65 wlo3 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp63 wlo3_s0 wenb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp64 wlo3_s1 a0wb wlo3_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp65 wlo3 a1b wlo3_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn66 rlo3 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn67 rlo3 a0rb vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn68 rlo3 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp66 rlo3_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp67 rlo3_s1 a0rb rlo3_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp68 rlo3 a1b rlo3_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn69 hi0 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn70 hi0 a3 vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp69 hi0_s0 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp70 hi0 a3 hi0_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn71 hi1 a2b vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn72 hi1 a3 vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp71 hi1_s0 a2b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp72 hi1 a3 hi1_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn73 hi2 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn74 hi2 a3b vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp73 hi2_s0 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp74 hi2 a3b hi2_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn75 hi3 a2b vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn76 hi3 a3b vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp75 hi3_s0 a2b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp76 hi3 a3b hi3_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack

* gate the low predecode with wlen
Xn77 lwb0 wlen lwb0_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, 0.8u keeps the eight gates light on wlen
Xn78 lwb0_s0 wlo0 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp77 lwb0 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp78 lwb0 wlo0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
Xn79 lw0 lwb0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp79 lw0 lwb0 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline, long channel as it is off in standby
Xn80 lrb0 wlen lrb0_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn81 lrb0_s0 rlo0 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp80 lrb0 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp81 lrb0 rlo0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn82 lr0 lrb0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp82 lr0 lrb0 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline
Xn83 lwb1 wlen lwb1_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn84 lwb1_s0 wlo1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp83 lwb1 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp84 lwb1 wlo1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
Xn85 lw1 lwb1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp85 lw1 lwb1 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline
Xn86 lrb1 wlen lrb1_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn87 lrb1_s0 rlo1 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp86 lrb1 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp87 lrb1 rlo1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn88 lr1 lrb1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp88 lr1 lrb1 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline
Xn89 lwb2 wlen lwb2_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn90 lwb2_s0 wlo2 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp89 lwb2 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp90 lwb2 wlo2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
Xn91 lw2 lwb2 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp91 lw2 lwb2 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline
Xn92 lrb2 wlen lrb2_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn93 lrb2_s0 rlo2 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp92 lrb2 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp93 lrb2 rlo2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn94 lr2 lrb2 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp94 lr2 lrb2 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline
Xn95 lwb3 wlen lwb3_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn96 lwb3_s0 wlo3 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp95 lwb3 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp96 lwb3 wlo3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
Xn97 lw3 lwb3 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp97 lw3 lwb3 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline
Xn98 lrb3 wlen lrb3_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series, sized for the rise of the wordline
Xn99 lrb3_s0 rlo3 vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp98 lrb3 wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ one PMOS lifts the node when wlen falls
Xp99 lrb3 rlo3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn100 lr3 lrb3 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp100 lr3 lrb3 vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ wide for the rise of the wordline

* drive the wordlines
Xn101 wlb0 lw0 wlb0_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn102 wlb0_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp101 wlb0 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp102 wlb0 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn103 wl0 wlb0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp103 wl0 wlb0 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage at fast, 3.2u keeps LBL valid within 3.0 ns at slow
Xn104 wlb1 lw1 wlb1_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn105 wlb1_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp104 wlb1 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp105 wlb1 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn106 wl1 wlb1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp106 wl1 wlb1 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn107 wlb2 lw2 wlb2_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn108 wlb2_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp107 wlb2 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp108 wlb2 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn109 wl2 wlb2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp109 wl2 wlb2 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn110 wlb3 lw3 wlb3_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn111 wlb3_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp110 wlb3 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp111 wlb3 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn112 wl3 wlb3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp112 wl3 wlb3 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn113 wlb4 lw0 wlb4_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn114 wlb4_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp113 wlb4 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp114 wlb4 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn115 wl4 wlb4 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp115 wl4 wlb4 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn116 wlb5 lw1 wlb5_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn117 wlb5_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp116 wlb5 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp117 wlb5 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn118 wl5 wlb5 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp118 wl5 wlb5 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn119 wlb6 lw2 wlb6_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn120 wlb6_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp119 wlb6 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp120 wlb6 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn121 wl6 wlb6 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp121 wl6 wlb6 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn122 wlb7 lw3 wlb7_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn123 wlb7_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp122 wlb7 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp123 wlb7 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn124 wl7 wlb7 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp124 wl7 wlb7 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn125 wlb8 lw0 wlb8_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn126 wlb8_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp125 wlb8 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp126 wlb8 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn127 wl8 wlb8 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp127 wl8 wlb8 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn128 wlb9 lw1 wlb9_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn129 wlb9_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp128 wlb9 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp129 wlb9 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn130 wl9 wlb9 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp130 wl9 wlb9 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn131 wlb10 lw2 wlb10_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn132 wlb10_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp131 wlb10 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp132 wlb10 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn133 wl10 wlb10 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp133 wl10 wlb10 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn134 wlb11 lw3 wlb11_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn135 wlb11_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp134 wlb11 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp135 wlb11 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn136 wl11 wlb11 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp136 wl11 wlb11 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn137 wlb12 lw0 wlb12_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn138 wlb12_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp137 wlb12 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp138 wlb12 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn139 wl12 wlb12 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp139 wl12 wlb12 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn140 wlb13 lw1 wlb13_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn141 wlb13_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp140 wlb13 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp141 wlb13 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn142 wl13 wlb13 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp142 wl13 wlb13 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn143 wlb14 lw2 wlb14_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn144 wlb14_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp143 wlb14 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp144 wlb14 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn145 wl14 wlb14 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp145 wl14 wlb14 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn146 wlb15 lw3 wlb15_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn147 wlb15_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp146 wlb15 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp147 wlb15 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn148 wl15 wlb15 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp148 wl15 wlb15 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn149 rwlb0 lr0 rwlb0_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn150 rwlb0_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp149 rwlb0 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp150 rwlb0 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn151 rwl0 rwlb0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp151 rwl0 rwlb0 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn152 rwlb1 lr1 rwlb1_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn153 rwlb1_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp152 rwlb1 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp153 rwlb1 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn154 rwl1 rwlb1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp154 rwl1 rwlb1 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn155 rwlb2 lr2 rwlb2_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn156 rwlb2_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp155 rwlb2 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp156 rwlb2 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn157 rwl2 rwlb2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp157 rwl2 rwlb2 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn158 rwlb3 lr3 rwlb3_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn159 rwlb3_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp158 rwlb3 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp159 rwlb3 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn160 rwl3 rwlb3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp160 rwl3 rwlb3 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn161 rwlb4 lr0 rwlb4_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn162 rwlb4_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp161 rwlb4 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp162 rwlb4 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn163 rwl4 rwlb4 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp163 rwl4 rwlb4 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn164 rwlb5 lr1 rwlb5_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn165 rwlb5_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp164 rwlb5 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp165 rwlb5 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn166 rwl5 rwlb5 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp166 rwl5 rwlb5 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn167 rwlb6 lr2 rwlb6_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn168 rwlb6_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp167 rwlb6 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp168 rwlb6 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn169 rwl6 rwlb6 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp169 rwl6 rwlb6 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn170 rwlb7 lr3 rwlb7_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn171 rwlb7_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp170 rwlb7 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp171 rwlb7 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn172 rwl7 rwlb7 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp172 rwl7 rwlb7 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn173 rwlb8 lr0 rwlb8_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn174 rwlb8_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp173 rwlb8 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp174 rwlb8 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn175 rwl8 rwlb8 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp175 rwl8 rwlb8 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn176 rwlb9 lr1 rwlb9_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn177 rwlb9_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp176 rwlb9 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp177 rwlb9 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn178 rwl9 rwlb9 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp178 rwl9 rwlb9 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn179 rwlb10 lr2 rwlb10_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn180 rwlb10_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp179 rwlb10 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp180 rwlb10 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn181 rwl10 rwlb10 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp181 rwl10 rwlb10 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn182 rwlb11 lr3 rwlb11_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn183 rwlb11_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp182 rwlb11 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp183 rwlb11 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn184 rwl11 rwlb11 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp184 rwl11 rwlb11 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn185 rwlb12 lr0 rwlb12_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn186 rwlb12_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp185 rwlb12 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp186 rwlb12 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn187 rwl12 rwlb12 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp187 rwl12 rwlb12 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn188 rwlb13 lr1 rwlb13_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn189 rwlb13_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp188 rwlb13 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp189 rwlb13 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn190 rwl13 rwlb13 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp190 rwl13 rwlb13 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn191 rwlb14 lr2 rwlb14_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn192 rwlb14_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp191 rwlb14 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp192 rwlb14 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn193 rwl14 rwlb14 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp193 rwl14 rwlb14 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage
Xn194 rwlb15 lr3 rwlb15_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn195 rwlb15_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp194 rwlb15 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp195 rwlb15 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn196 rwl15 rwlb15 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp196 rwl15 rwlb15 vdd vdd sg13_lv_pmos w=3.2u l=0.25u $ long channel for standby leakage

* drive hwl in write and read
Xn197 hwlb wlen hwlb_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series
Xn198 hwlb_s0 hen vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp197 hwlb wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ drives the large hwl driver
Xp198 hwlb hen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
Xn199 hwl hwlb vss vss sg13_lv_nmos w=2u l=0.13u $ sixteen 2 um switch gates and wire, about 56 fF, still falls ahead of every WL and RWL
Xp199 hwl hwlb vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the NMOS
.ends row_driver
