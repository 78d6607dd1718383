bitcell butterfly and write margin

* cell with both pass gates open
xcell lbl lblb rwl wl vddc 0 bitcell
vsupply vddc 0 {vdd}
vrwl rwl 0 {vdd}
vwl wl 0 {vdd}

* One DC sweep of a path parameter runs every step in turn. Each point starts
* from the last, so the cell carries its state from one step into the next.
vpath path 0 0

* force q over [0,1) and qb over [1,2) through 1 S, then release
bforceq 0 xcell.q i = (v(path) < 1) * ({vdd} * v(path) - v(xcell.q))
bforceqb 0 xcell.qb i = (v(path) >= 1) * (v(path) < 2) * ({vdd} * (v(path) - 1) - v(xcell.qb))

* lower lblb and raise it again over [2,4), then lower lbl over [4,5]
blbl lbl 0 v = {vdd} * (v(path) < 4 ? 1 : 5 - v(path))
blblb lblb 0 v = {vdd} * (v(path) < 2 ? 1 : (v(path) < 3 ? 3 - v(path) : (v(path) < 4 ? v(path) - 3 : 1)))

.control
set wr_singlescale
set wr_vecnames
dc vpath 0 5 0.001
wrdata bitcell.dat v(xcell.q) v(xcell.qb) v(lbl) v(lblb) v(vddc)
.endc
.end
