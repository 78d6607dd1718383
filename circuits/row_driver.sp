* row driver
.subckt row_driver addr0 addr1 addr2 addr3 we re ce pchb wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 hwl wm rm cm pch wlenb gpcb den denb rd rdb wml rml cml vdd vss

* invert the latch clock
Xn1 pch pchb vss vss sg13_lv_nmos w=1.2u l=0.13u $ clocks fifteen latches, and a late cm delays the GBL precharge after a compute
Xp1 pch pchb vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ twice the NMOS

* latch the address while pchb is low
Xn3 addr0 pch a0 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp3 addr0 pchb a0 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn4 a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp4 a0b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn5 a0 a0b vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp5 a0 a0b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback
Xn7 addr1 pch a1 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp7 addr1 pchb a1 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn8 a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp8 a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn9 a1 a1b vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp9 a1 a1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback
Xn11 addr2 pch a2 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp11 addr2 pchb a2 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn12 a2b a2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp12 a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn13 a2 a2b vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp13 a2 a2b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback
Xn15 addr3 pch a3 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp15 addr3 pchb a3 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn16 a3b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp16 a3b a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn17 a3 a3b vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp17 a3 a3b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback

* latch the mode while pchb is low
Xn19 we pch wm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp19 we pchb wm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn20 wmb wm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp20 wmb wm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn21 wm wmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp21 wm wmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback
Xn23 re pch rm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp23 re pchb rm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn24 rmb rm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp24 rmb rm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn25 rm rmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp25 rm rmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback
Xn27 ce pch cm vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, minimum
Xp27 ce pchb cm vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS to pass a full high
Xn28 cmb cm vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp28 cmb cm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn29 cm cmb vss vss sg13_lv_nmos w=0.15u l=0.5u $ unclocked feedback, weak enough for the pin buffer to overwrite
Xp29 cm cmb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ unclocked feedback

* drive the mode lines of the eight gbl_io
Xn196 wml wmb vss vss sg13_lv_nmos w=0.8u l=0.13u $ about 60 fF of gbl_io gates and wire
Xp196 wml wmb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the NMOS
Xn197 rml rmb vss vss sg13_lv_nmos w=0.3u l=0.13u $ six keeper gates and wire, about 15 fF
Xp197 rml rmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn198 cml cmb vss vss sg13_lv_nmos w=0.8u l=0.13u $ about 60 fF of gbl_io gates and wire
Xp198 cml cmb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the NMOS

* invert wlen for the selection latches
Xn192 wlenb wlen vss vss sg13_lv_nmos w=0.6u l=0.13u $ sixteen pass gates and wire, about 20 fF
Xp192 wlenb wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS

* Enable the GBL drivers from wlen in a write, and from the first wlen of a run
* of computes to the last, so that between two computes GBL stays driven. The
* latch nodes wm and cm feed it directly, because den must fall early in the
* precharge that follows the last compute.
Xn200 denb_n cm den_a vss sg13_lv_nmos w=0.8u l=0.13u $ two in series
Xn201 den_a wlen vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xn202 den_a den vss vss sg13_lv_nmos w=0.8u l=0.13u $ holds den through the precharge between computes
Xn203 denb_n wm den_b vss sg13_lv_nmos w=0.8u l=0.13u $ two in series
Xn204 den_b wlen vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp200 den_c wm vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ keeps den_c high in a compute, so denb_n rises as soon as cm falls
Xp201 den_c wlen vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pair
Xp202 denb_n cm den_c vdd sg13_lv_pmos w=1.6u l=0.13u $ series with the wm and wlen pair
Xp203 den_d wlen den_c vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel to cm through den
Xp204 denb_n den den_d vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn205 den denb_n vss vss sg13_lv_nmos w=3u l=0.13u $ about 40 fF, falls fast after the last compute
Xp205 den denb_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ the rise waits for wlen anyway
Xn206 denb den vss vss sg13_lv_nmos w=1u l=0.13u $ about 35 fF of gbl_io gates and wire
Xp206 denb den vdd vdd sg13_lv_pmos w=4u l=0.13u $ the rise turns the drivers off and starts the precharge

* precharge GBL only while pchb is low and the drivers are off
Xn193 gpcb pch gpcb_s0 vss sg13_lv_nmos w=2.4u l=0.13u $ two in series, sixteen GBL precharge gates and wire
Xn194 gpcb_s0 denb vss vss sg13_lv_nmos w=2.4u l=0.13u $ series stack
Xp193 gpcb pch vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ ends the precharge ahead of the drivers
Xp194 gpcb denb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up

* open the q latches while wlen is high in a read
Xn207 rdb wlen rdb_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn208 rdb_s0 rml vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp207 rdb wlen vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ about 20 fF of latch gates and wire
Xp208 rdb rml vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn209 rd rdb vss vss sg13_lv_nmos w=0.6u l=0.13u $ about 20 fF of latch gates and wire
Xp209 rd rdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS

* decode the modes
Xn31 act wmb act_s0 vss sg13_lv_nmos w=0.9u l=0.13u $ three in series
Xn32 act_s0 rmb act_s1 vss sg13_lv_nmos w=0.9u l=0.13u $ series stack
Xn33 act_s1 cmb vss vss sg13_lv_nmos w=0.9u l=0.13u $ series stack
Xp31 act wmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp32 act rmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xp33 act cmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
Xn34 hen wmb hen_s0 vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
Xn35 hen_s0 rmb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series stack
Xp34 hen wmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
Xp35 hen rmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up

* predecode the address
Xn36 actb act vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
Xp36 actb act vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS
Xn37 wlo0 wmb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn38 wlo0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn39 wlo0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp37 wlo0_s0 wmb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp38 wlo0_s1 a0 wlo0_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp39 wlo0 a1 wlo0_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn40 rlo0 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn41 rlo0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn42 rlo0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp40 rlo0_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp41 rlo0_s1 a0 rlo0_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp42 rlo0 a1 rlo0_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn43 wlo1 wmb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn44 wlo1 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn45 wlo1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp43 wlo1_s0 wmb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp44 wlo1_s1 a0b wlo1_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp45 wlo1 a1 wlo1_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn46 rlo1 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn47 rlo1 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn48 rlo1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp46 rlo1_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp47 rlo1_s1 a0b rlo1_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp48 rlo1 a1 rlo1_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn49 wlo2 wmb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn50 wlo2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn51 wlo2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp49 wlo2_s0 wmb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp50 wlo2_s1 a0 wlo2_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp51 wlo2 a1b wlo2_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn52 rlo2 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn53 rlo2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn54 rlo2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp52 rlo2_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp53 rlo2_s1 a0 rlo2_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp54 rlo2 a1b rlo2_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn55 wlo3 wmb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn56 wlo3 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn57 wlo3 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp55 wlo3_s0 wmb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp56 wlo3_s1 a0b wlo3_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp57 wlo3 a1b wlo3_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn58 rlo3 actb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, settles during the precharge
Xn59 rlo3 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xn60 rlo3 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u $ parallel pull-down
Xp58 rlo3_s0 actb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ three in series, so three times 0.6u
Xp59 rlo3_s1 a0b rlo3_s0 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xp60 rlo3 a1b rlo3_s1 vdd sg13_lv_pmos w=1.8u l=0.13u $ series stack
Xn61 hi0 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn62 hi0 a3 vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp61 hi0_s0 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp62 hi0 a3 hi0_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn63 hi1 a2b vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn64 hi1 a3 vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp63 hi1_s0 a2b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp64 hi1 a3 hi1_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn65 hi2 a2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn66 hi2 a3b vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp65 hi2_s0 a2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp66 hi2 a3b hi2_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack
Xn67 hi3 a2b vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives eight row gates
Xn68 hi3 a3b vss vss sg13_lv_nmos w=0.4u l=0.13u $ parallel pull-down
Xp67 hi3_s0 a2b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ two in series
Xp68 hi3 a3b hi3_s0 vdd sg13_lv_pmos w=1.6u l=0.13u $ series stack

* gate the low predecode with wlen
Xn69 lwb0 wlen lwb0_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn70 lwb0_s0 wlo0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp69 lwb0 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp70 lwb0 wlo0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn71 lw0 lwb0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp71 lw0 lwb0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn72 lrb0 wlen lrb0_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn73 lrb0_s0 rlo0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp72 lrb0 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp73 lrb0 rlo0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn74 lr0 lrb0 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp74 lr0 lrb0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn75 lwb1 wlen lwb1_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn76 lwb1_s0 wlo1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp75 lwb1 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp76 lwb1 wlo1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn77 lw1 lwb1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp77 lw1 lwb1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn78 lrb1 wlen lrb1_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn79 lrb1_s0 rlo1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp78 lrb1 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp79 lrb1 rlo1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn80 lr1 lrb1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp80 lr1 lrb1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn81 lwb2 wlen lwb2_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn82 lwb2_s0 wlo2 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp81 lwb2 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp82 lwb2 wlo2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn83 lw2 lwb2 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp83 lw2 lwb2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn84 lrb2 wlen lrb2_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn85 lrb2_s0 rlo2 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp84 lrb2 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp85 lrb2 rlo2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn86 lr2 lrb2 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp86 lr2 lrb2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn87 lwb3 wlen lwb3_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn88 lwb3_s0 wlo3 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp87 lwb3 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp88 lwb3 wlo3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn89 lw3 lwb3 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp89 lw3 lwb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline
Xn90 lrb3 wlen lrb3_s0 vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, sized for the rise of the wordline
Xn91 lrb3_s0 rlo3 vss vss sg13_lv_nmos w=1.2u l=0.13u $ series stack
Xp90 lrb3 wlen vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ one PMOS lifts the node when wlen falls
Xp91 lrb3 rlo3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
Xn92 lr3 lrb3 vss vss sg13_lv_nmos w=1.2u l=0.13u $ fans out to four row gates
Xp92 lr3 lrb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ wide for the rise of the wordline

* drive the wordlines
Xn93 wlb0 lw0 wlb0_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn94 wlb0_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp93 wlb0 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp94 wlb0 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn95 wl0 wlb0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp95 wl0 wlb0 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel leaks a third of a 0.13u device in standby at fast, 3.2u keeps the rise
Xn96 wlb1 lw1 wlb1_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn97 wlb1_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp96 wlb1 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp97 wlb1 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn98 wl1 wlb1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp98 wl1 wlb1 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn99 wlb2 lw2 wlb2_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn100 wlb2_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp99 wlb2 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp100 wlb2 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn101 wl2 wlb2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp101 wl2 wlb2 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn102 wlb3 lw3 wlb3_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn103 wlb3_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp102 wlb3 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp103 wlb3 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn104 wl3 wlb3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp104 wl3 wlb3 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn105 wlb4 lw0 wlb4_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn106 wlb4_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp105 wlb4 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp106 wlb4 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn107 wl4 wlb4 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp107 wl4 wlb4 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn108 wlb5 lw1 wlb5_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn109 wlb5_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp108 wlb5 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp109 wlb5 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn110 wl5 wlb5 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp110 wl5 wlb5 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn111 wlb6 lw2 wlb6_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn112 wlb6_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp111 wlb6 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp112 wlb6 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn113 wl6 wlb6 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp113 wl6 wlb6 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn114 wlb7 lw3 wlb7_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn115 wlb7_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp114 wlb7 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp115 wlb7 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn116 wl7 wlb7 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp116 wl7 wlb7 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn117 wlb8 lw0 wlb8_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn118 wlb8_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp117 wlb8 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp118 wlb8 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn119 wl8 wlb8 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp119 wl8 wlb8 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn120 wlb9 lw1 wlb9_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn121 wlb9_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp120 wlb9 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp121 wlb9 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn122 wl9 wlb9 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp122 wl9 wlb9 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn123 wlb10 lw2 wlb10_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn124 wlb10_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp123 wlb10 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp124 wlb10 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn125 wl10 wlb10 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp125 wl10 wlb10 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn126 wlb11 lw3 wlb11_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn127 wlb11_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp126 wlb11 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp127 wlb11 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn128 wl11 wlb11 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp128 wl11 wlb11 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn129 wlb12 lw0 wlb12_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn130 wlb12_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp129 wlb12 lw0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp130 wlb12 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn131 wl12 wlb12 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp131 wl12 wlb12 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn132 wlb13 lw1 wlb13_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn133 wlb13_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp132 wlb13 lw1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp133 wlb13 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn134 wl13 wlb13 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp134 wl13 wlb13 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn135 wlb14 lw2 wlb14_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn136 wlb14_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp135 wlb14 lw2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp136 wlb14 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn137 wl14 wlb14 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp137 wl14 wlb14 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn138 wlb15 lw3 wlb15_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn139 wlb15_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp138 wlb15 lw3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp139 wlb15 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn140 wl15 wlb15 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp140 wl15 wlb15 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn141 rwlb0 lr0 rwlb0_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn142 rwlb0_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp141 rwlb0 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp142 rwlb0 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn143 rwl0 rwlb0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp143 rwl0 rwlb0 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn144 rwlb1 lr1 rwlb1_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn145 rwlb1_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp144 rwlb1 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp145 rwlb1 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn146 rwl1 rwlb1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp146 rwl1 rwlb1 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn147 rwlb2 lr2 rwlb2_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn148 rwlb2_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp147 rwlb2 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp148 rwlb2 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn149 rwl2 rwlb2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp149 rwl2 rwlb2 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn150 rwlb3 lr3 rwlb3_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn151 rwlb3_s0 hi0 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp150 rwlb3 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp151 rwlb3 hi0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn152 rwl3 rwlb3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp152 rwl3 rwlb3 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn153 rwlb4 lr0 rwlb4_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn154 rwlb4_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp153 rwlb4 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp154 rwlb4 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn155 rwl4 rwlb4 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp155 rwl4 rwlb4 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn156 rwlb5 lr1 rwlb5_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn157 rwlb5_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp156 rwlb5 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp157 rwlb5 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn158 rwl5 rwlb5 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp158 rwl5 rwlb5 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn159 rwlb6 lr2 rwlb6_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn160 rwlb6_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp159 rwlb6 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp160 rwlb6 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn161 rwl6 rwlb6 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp161 rwl6 rwlb6 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn162 rwlb7 lr3 rwlb7_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn163 rwlb7_s0 hi1 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp162 rwlb7 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp163 rwlb7 hi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn164 rwl7 rwlb7 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp164 rwl7 rwlb7 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn165 rwlb8 lr0 rwlb8_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn166 rwlb8_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp165 rwlb8 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp166 rwlb8 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn167 rwl8 rwlb8 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp167 rwl8 rwlb8 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn168 rwlb9 lr1 rwlb9_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn169 rwlb9_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp168 rwlb9 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp169 rwlb9 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn170 rwl9 rwlb9 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp170 rwl9 rwlb9 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn171 rwlb10 lr2 rwlb10_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn172 rwlb10_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp171 rwlb10 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp172 rwlb10 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn173 rwl10 rwlb10 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp173 rwl10 rwlb10 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn174 rwlb11 lr3 rwlb11_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn175 rwlb11_s0 hi2 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp174 rwlb11 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp175 rwlb11 hi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn176 rwl11 rwlb11 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp176 rwl11 rwlb11 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn177 rwlb12 lr0 rwlb12_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn178 rwlb12_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp177 rwlb12 lr0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp178 rwlb12 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn179 rwl12 rwlb12 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp179 rwl12 rwlb12 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn180 rwlb13 lr1 rwlb13_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn181 rwlb13_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp180 rwlb13 lr1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp181 rwlb13 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn182 rwl13 rwlb13 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp182 rwl13 rwlb13 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn183 rwlb14 lr2 rwlb14_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn184 rwlb14_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp183 rwlb14 lr2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp184 rwlb14 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn185 rwl14 rwlb14 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp185 rwl14 rwlb14 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage
Xn186 rwlb15 lr3 rwlb15_s0 vss sg13_lv_nmos w=1.6u l=0.13u $ two in series, sized for the rise of the wordline
Xn187 rwlb15_s0 hi3 vss vss sg13_lv_nmos w=1.6u l=0.13u $ series stack
Xp186 rwlb15 lr3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives the wordline driver input
Xp187 rwlb15 hi3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ parallel pull-up
Xn188 rwl15 rwlb15 vss vss sg13_lv_nmos w=1.6u l=0.13u $ pulls the wordline below 10% fast when wlen falls
Xp188 rwl15 rwlb15 vdd vdd sg13_lv_pmos w=3.2u l=0.18u $ long channel for standby leakage

* drive hwl in write and read
Xn189 hwlb wlen hwlb_s0 vss sg13_lv_nmos w=0.8u l=0.13u $ two in series
Xn190 hwlb_s0 hen vss vss sg13_lv_nmos w=0.8u l=0.13u $ series stack
Xp189 hwlb wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ drives the large hwl driver
Xp190 hwlb hen vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
Xn191 hwl hwlb vss vss sg13_lv_nmos w=2u l=0.13u $ about 45 fF of switch gates and wire
Xp191 hwl hwlb vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the NMOS
.ends row_driver
