# subtree4 layout

import os
import klayout.db as db

UM = 1000

# devices: name, kind, left terminal, gate, right terminal, width (um)
FA14 = """
n6  n hn  ci  s    0.3
n5  n s   hn  ci   0.3
n8  n ci  h   co   0.3
n7  n co  hn  b    0.3
n2  n b   a   hn   0.3
n3  n hn  b   a    0.3
n4  n h   hn  vss  0.3
n1  n vss a   an   0.3
p2  p b   an  hn   0.6
p3  p hn  b   an   0.6
p1  p an  a   vddc 0.6
p4  p vddc hn h    0.6
p6  p h   ci  s    0.6
p5  p s   h   ci   0.6
p8  p ci  hn  co   0.6
p7  p co  h   a    0.6
"""

FA28 = """
n2  n vss b   n1   0.6
n1  n n1  a   cob  0.6
n3  n cob ci  n2   0.6
n4  n n2  a   vss  0.6
n5  n vss b   n2   0.6
n7  n vss a   n3   0.3
n6  n n3  cob sb   0.3
n10 n sb  a   n4   0.45
n11 n n4  b   n5   0.45
n12 n n5  ci  vss  0.45
n8  n vss b   n3   0.3
n9  n n3  ci  vss  0.3
n13 n co  cob vss  1.2
n14 n vss sb  s    0.6
p2  p vddc b  p1   1.2
p1  p p1  a   cob  1.2
p3  p cob ci  p2   1.2
p4  p p2  a   vddc 1.2
p5  p vddc b  p2   1.2
p7  p vddc a  p3   0.6
p6  p p3  cob sb   0.6
p10 p sb  a   p4   0.9
p11 p p4  b   p5   0.9
p12 p p5  ci  vddc 0.9
p8  p vddc b  p3   0.6
p9  p p3  ci  vddc 0.6
p13 p co  cob vddc 2.4
p14 p vddc sb s    1.2
"""

# local tracks, complementary nets kept apart
LOCAL_TRACKS = {
    "fa14": ["hn", "an", "h"],
    "fa28": ["cob", "n3", "p3", "sb", "n2", "p2", "n1", "p1", "n4", "p4", "n5", "p5"],
}
LOCAL_COUNT = 12

# adders in placement order: instance, cell, pin nets a b ci s co
ADDERS = [
    ("x3.x0",  "fa28", "u0   v0   vss  s0 k1"),
    ("x01.x0", "fa14", "p0_0 p1_0 vss  u0 c1"),
    ("x23.x0", "fa14", "p2_0 p3_0 vss  v0 c1r"),
    ("x3.x1",  "fa28", "u1   v1   k1   s1 k2"),
    ("x01.x1", "fa14", "p0_1 p1_1 c1   u1 u2"),
    ("x23.x1", "fa14", "p2_1 p3_1 c1r  v1 v2"),
    ("x3.x2",  "fa28", "u2   v2   k2   s2 s3"),
]

# tracks of the nets between adders; nets that share a track never overlap
GLOBAL_TRACKS = {
    12: ["k1", "u2"],
    13: ["v0", "u1", "v2"],
    14: ["u0", "c1r"],
    15: ["c1", "s2"],
    16: ["s0", "p0_0", "p2_0", "k2"],
    17: ["p1_0", "p3_0", "v1", "s3"],
    18: ["s1", "p0_1", "p2_1"],
    19: ["p1_1", "p3_1"],
}

PORTS = ["p0_0", "p0_1", "p1_0", "p1_1", "p2_0", "p2_1", "p3_0", "p3_1",
         "s0", "s1", "s2", "s3"]
PROBED = ["u0", "u1", "u2", "v0", "v1", "v2"]

# geometry (um)
PITCH = 1.5          # one device per column: S, D and G each may need a Metal2 column
GROUP_GAP = 0.9      # NMOS to NWell edge, keeps N+ and P+ clear of the well rules
EDGE = 0.45          # adder edge to its first and last device
NMOS_Y = 1.1         # NMOS active bottom, clear of the VSS rail's ptap
PMOS_Y = 1.5         # PMOS active bottom, with its gate contacts below
NMOS_GATE_Y = NMOS_Y + 1.2 + 0.45  # above the widest NMOS
PMOS_GATE_Y = PMOS_Y - 0.45
VSS_TOP = 0.5
VDD_RAIL = (4.15, 4.85)  # 0.25 um above the widest PMOS
NTAP_Y = 4.6
WELL_TOP = 5.8
TRACK_Y0 = 0.9
TRACK_PITCH = 0.5    # 0.2 um Metal3 at 0.3 um space
GLOBAL_Y0 = 7.0
GLOBAL_PITCH = 1.0   # long nets between adders, spaced to cut their coupling
COL_LEFT, COL_RIGHT, COL_GATE = 0.15, 0.66, 1.10

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
}

RAILS = ("vss", "vddc")


def parse(table):
    devices = []
    for line in table.strip().splitlines():
        name, kind, left, gate, right, width = line.split()
        devices.append((name, kind, left, gate, right, float(width)))
    return devices


def track_y(track):
    if track < LOCAL_COUNT:
        return TRACK_Y0 + TRACK_PITCH * track
    return GLOBAL_Y0 + GLOBAL_PITCH * (track - LOCAL_COUNT)


def draw(out):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("subtree4")
    lay = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
    pcells = {}

    def box(layer, x1, y1, x2, y2):
        # on the kit's 5 nm grid: a Metal2 column stretched about the middle of a
        # 0.45 um device could fall between grid points
        snap = lambda v: 5 * round(v * UM / 5)
        top.shapes(lay[layer]).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def pcell(name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in pcells:
            pcells[key] = layout.create_cell(name, "SG13_dev", params)
        return pcells[key]

    def place(cell, x, y):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x * UM), round(y * UM))))

    tracks = {net: track for track, nets in GLOBAL_TRACKS.items() for net in nets}
    tables = {"fa14": parse(FA14), "fa28": parse(FA28)}
    columns = {}  # net -> Via1 points that rise to its track or rail
    x = 0.0

    for instance, kind, pins in ADDERS:
        pin_nets = dict(zip(["a", "b", "ci", "s", "co"], pins.split()))
        for index, net in enumerate(LOCAL_TRACKS[kind]):
            tracks[instance + "." + net] = index

        def net_of(local):
            if local in RAILS:
                return local
            return pin_nets.get(local, instance + "." + local)

        devices = tables[kind]
        groups = [[d for d in devices if d[1] == "n"], [d for d in devices if d[1] == "p"]]
        x += EDGE

        # tie the substrate under the middle of the NMOS group
        middle = x + PITCH * len(groups[0]) / 2
        place(pcell("ptap1", {"w": "1.0u", "l": "0.78u"}), middle - 0.5, -0.14)

        for group in groups:
            is_pmos = group[0][1] == "p"
            if is_pmos:
                x += GROUP_GAP
                well_left = x - 0.31
            base = PMOS_Y if is_pmos else NMOS_Y
            gate_y = PMOS_GATE_Y if is_pmos else NMOS_GATE_Y
            own_rail = "vddc" if is_pmos else "vss"
            previous = None
            for name, _, left, gate, right, width in group:
                place(pcell("pmos" if is_pmos else "nmos", {"w": f"{width}u", "l": "0.13u", "ng": "1"}), x, base)
                mid_y = base + width / 2

                for col, local in ((COL_LEFT, left), (COL_RIGHT, right)):
                    net = net_of(local)

                    # run rail terminals straight to their rail on Metal1
                    if net == own_rail:
                        if is_pmos:
                            box("m1", x + col - 0.08, base + width - 0.1, x + col + 0.08, VDD_RAIL[0] + 0.1)
                        else:
                            box("m1", x + col - 0.08, VSS_TOP - 0.1, x + col + 0.08, base + 0.1)
                        continue

                    # strap a strip shared with the previous device
                    if col == COL_LEFT and previous and previous[0] == net:
                        strap_y = base + min(width, previous[2]) / 2
                        box("m1", previous[1] + COL_RIGHT - 0.08, strap_y - 0.08, x + col + 0.08, strap_y + 0.08)
                        continue

                    # widen the strip under its Via1, to the minimum Metal1 area
                    box("m1", x + col - 0.105, mid_y - 0.23, x + col + 0.105, mid_y + 0.23)
                    columns.setdefault(net, []).append((x + col, mid_y))

                # bring the gate out to a contact beyond the active
                if is_pmos:
                    box("poly", x + 0.34, gate_y, x + 0.47, base)
                else:
                    box("poly", x + 0.34, base + width, x + 0.47, gate_y)
                box("poly", x + 0.255, gate_y - 0.15, x + 0.555, gate_y + 0.15)
                box("cont", x + 0.325, gate_y - 0.08, x + 0.485, gate_y + 0.08)
                box("m1", x + 0.275, gate_y - 0.13, x + COL_GATE + 0.145, gate_y + 0.13)
                gate_net = net_of(gate)
                if previous and previous[3] == gate_net and gate_net not in RAILS:
                    box("m1", previous[1] + COL_GATE, gate_y - 0.13, x + 0.3, gate_y + 0.13)
                else:
                    columns.setdefault(gate_net, []).append((x + COL_GATE, gate_y))

                previous = (net_of(right), x, width, gate_net)
                x += PITCH

            if is_pmos:
                well_right = x - PITCH + 0.81 + 0.31
                box("nwell", well_left, PMOS_Y - 0.31, well_right, WELL_TOP)
                middle = (well_left + well_right) / 2
                place(pcell("ntap1", {"w": "1.0u", "l": "0.78u"}), middle - 0.5, NTAP_Y)

        x += EDGE - PITCH + 0.81

    width = x

    # rails
    box("m1", 0, 0, width, VSS_TOP)
    box("m1", 0, VDD_RAIL[0], width, VDD_RAIL[1])

    # columns, tracks and vias
    segments = {}
    for net, terminals in columns.items():
        if net == "vss":
            target = VSS_TOP / 2
        elif net == "vddc":
            target = sum(VDD_RAIL) / 2
        else:
            if net not in tracks:
                raise SystemExit(f"subtree4: net {net} has no track")
            target = track_y(tracks[net])
        for cx, cy in terminals:
            box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            low, high = min(cy, target) - 0.145, max(cy, target) + 0.145
            if high - low < 0.75:
                low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
            box("m2", cx - 0.1, low, cx + 0.1, high)
            via = "via1" if net in RAILS else "via2"
            box(via, cx - 0.095, target - 0.095, cx + 0.095, target + 0.095)
        if net in RAILS:
            continue
        xs = [cx for cx, _ in terminals]
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 1.0:
            left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
        box("m3", left, target - 0.1, right, target + 0.1)
        for other, (other_left, other_right) in segments.get(target, {}).items():
            if left < other_right + 0.21 and other_left < right + 0.21:
                raise SystemExit(f"subtree4: nets {net} and {other} overlap on the track at y = {target:.2f} um")
        segments.setdefault(target, {})[net] = (left, right)

        # label ports and the probed level-1 nets on their tracks
        if net in PORTS or net in PROBED:
            if net in PORTS:
                box("m3pin", left, target - 0.1, right, target + 0.1)
            top.shapes(lay["m3text"]).insert(db.Text(net, db.Trans(round((left + 0.2) * UM), round(target * UM))))

    # supply ports on the rails
    for net, (low, high) in (("vss", (0, VSS_TOP)), ("vddc", VDD_RAIL)):
        box("m1pin", 0, low, width, high)
        top.shapes(lay["m1text"]).insert(db.Text(net, db.Trans(round(0.3 * UM), round((low + high) / 2 * UM))))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    size = top.dbbox()
    print(f"subtree4: {size.width():.2f} x {size.height():.2f} um, written to {out}")


try:
    draw(globals().get("out", "build/gds/subtree4.gds"))
except SystemExit as error:
    # klayout -r ends with status 0 on SystemExit, so say why and fail
    raise RuntimeError(str(error)) from None
