* dbcell double-bit cell pair
.subckt dbcell lbl lblb rwl0 wl0 rwl1 wl1 vddc vss

* even and odd rows
x0 lbl lblb rwl0 wl0 vddc vss bitcell
x1 lbl lblb rwl1 wl1 vddc vss bitcell
.ends dbcell
