* lbl_periph local bitline precharge, keepers and switches
.subckt lbl_periph lbl lblb gbl gblb pchb hwl vddc vss

* precharge and equalize
Xpc1 lbl pchb vddc vddc sg13_lv_pmos w=1u l=0.13u $ restores a discharged LBL to 95% in about 0.35 ns at slow
Xpc2 lblb pchb vddc vddc sg13_lv_pmos w=1u l=0.13u $ same as LBL
Xeq lbl pchb lblb vddc sg13_lv_pmos w=0.5u l=0.13u $ half the precharge device

* keep lbl high
Xkn1 lblk lbl vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum load on LBL
Xkp1 lblk lbl vddc vddc sg13_lv_pmos w=0.15u l=0.13u $ minimum load on LBL
Xk1 lbl lblk vddc vddc sg13_lv_pmos w=0.15u l=1u $ long channel keeps it near a tenth of the read current, 10.7% in the worst sf sample

* keep lblb high
Xkn2 lblbk lblb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum load on LBLB
Xkp2 lblbk lblb vddc vddc sg13_lv_pmos w=0.15u l=0.13u $ minimum load on LBLB
Xk2 lblb lblbk vddc vddc sg13_lv_pmos w=0.15u l=1u $ same as LBL

* connect the global bitlines
Xsw1 lbl hwl gbl vss sg13_lv_nmos w=2u l=0.13u $ about a third of the write fight drop, the GBL driver takes the rest
Xsw2 lblb hwl gblb vss sg13_lv_nmos w=2u l=0.13u $ same as LBL
.ends lbl_periph
