* channel one column of the array
.subckt channel gbl gblb pchb hwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 p0 p1 o0 o1 vddc vss

* rows 0 to 15 in pairs
xd0 lbl lblb rwl0 wl0 rwl1 wl1 vddc vss dbcell
xd1 lbl lblb rwl2 wl2 rwl3 wl3 vddc vss dbcell
xd2 lbl lblb rwl4 wl4 rwl5 wl5 vddc vss dbcell
xd3 lbl lblb rwl6 wl6 rwl7 wl7 vddc vss dbcell
xd4 lbl lblb rwl8 wl8 rwl9 wl9 vddc vss dbcell
xd5 lbl lblb rwl10 wl10 rwl11 wl11 vddc vss dbcell
xd6 lbl lblb rwl12 wl12 rwl13 wl13 vddc vss dbcell
xd7 lbl lblb rwl14 wl14 rwl15 wl15 vddc vss dbcell

* bitline periphery and multiplier
xperiph lbl lblb gbl gblb pchb hwl vddc vss lbl_periph
xmult lbl lblb gbl gblb p0 p1 o0 o1 vddc vss hfmc

* local bitlines, 16 rows at 1.6 um plus 8 um of periphery
Xwlbl lbl vss cparasitic c=6.8f
Xwlblb lblb vss cparasitic c=6.8f

* share of the lines that cross the 4 um channel pitch
Xwwl0 wl0 vss cparasitic c=0.8f
Xwwl1 wl1 vss cparasitic c=0.8f
Xwwl2 wl2 vss cparasitic c=0.8f
Xwwl3 wl3 vss cparasitic c=0.8f
Xwwl4 wl4 vss cparasitic c=0.8f
Xwwl5 wl5 vss cparasitic c=0.8f
Xwwl6 wl6 vss cparasitic c=0.8f
Xwwl7 wl7 vss cparasitic c=0.8f
Xwwl8 wl8 vss cparasitic c=0.8f
Xwwl9 wl9 vss cparasitic c=0.8f
Xwwl10 wl10 vss cparasitic c=0.8f
Xwwl11 wl11 vss cparasitic c=0.8f
Xwwl12 wl12 vss cparasitic c=0.8f
Xwwl13 wl13 vss cparasitic c=0.8f
Xwwl14 wl14 vss cparasitic c=0.8f
Xwwl15 wl15 vss cparasitic c=0.8f
Xwrwl0 rwl0 vss cparasitic c=0.8f
Xwrwl1 rwl1 vss cparasitic c=0.8f
Xwrwl2 rwl2 vss cparasitic c=0.8f
Xwrwl3 rwl3 vss cparasitic c=0.8f
Xwrwl4 rwl4 vss cparasitic c=0.8f
Xwrwl5 rwl5 vss cparasitic c=0.8f
Xwrwl6 rwl6 vss cparasitic c=0.8f
Xwrwl7 rwl7 vss cparasitic c=0.8f
Xwrwl8 rwl8 vss cparasitic c=0.8f
Xwrwl9 rwl9 vss cparasitic c=0.8f
Xwrwl10 rwl10 vss cparasitic c=0.8f
Xwrwl11 rwl11 vss cparasitic c=0.8f
Xwrwl12 rwl12 vss cparasitic c=0.8f
Xwrwl13 rwl13 vss cparasitic c=0.8f
Xwrwl14 rwl14 vss cparasitic c=0.8f
Xwrwl15 rwl15 vss cparasitic c=0.8f
Xwhwl hwl vss cparasitic c=0.8f
Xwpchb pchb vss cparasitic c=0.8f
.ends channel
