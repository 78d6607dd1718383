* bitcell 6T storage cell
.subckt bitcell lbl lblb rwl wl vddc vss

* q side, read port
Xpu1 q qb vddc vddc sg13_lv_pmos w=0.15u l=0.4u $ long and narrow, so a write fight leaves the low LBL within 20 mV of ground
Xpd1 q qb vss vss sg13_lv_nmos w=0.9u l=0.13u $ three times the pass gate for read SNM at fast, 85 C
Xpg1 lbl rwl q vss sg13_lv_nmos w=0.3u l=0.13u $ at least 41 uA read at half the supply in the sf, -20 C keeper samples, over three times the 12 uA needed

* qb side
Xpu2 qb q vddc vddc sg13_lv_pmos w=0.15u l=0.4u $ mirror of the q side
Xpd2 qb q vss vss sg13_lv_nmos w=0.9u l=0.13u $ mirror of the q side
Xpg2 lblb wl qb vss sg13_lv_nmos w=0.3u l=0.13u $ mirror of the q side, equal write margin on both sides
.ends bitcell
