* macv_buf output buffer of one macv bit
.subckt macv_buf t macv vddc vss
Xn1 m t vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width keeps the sum output load small
Xp1 m t vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
Xn2 macv m vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum width: about 7 fF of inv_1 gate and 20 um of wire settle within the 0.3 ns budget
Xp2 macv m vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS, as in the first stage
.ends macv_buf
