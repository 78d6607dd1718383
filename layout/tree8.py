# tree8, subtree4 and all-28T twin layout

import os
import klayout.db as db

UM = 1000

# devices: name, kind, left terminal, gate, right terminal, width (um)
FA14 = """
n6  n hn  ci  s    0.45
n5  n s   hn  ci   0.45
n8  n ci  h   co   0.45
n7  n co  hn  b    0.45
n2  n b   a   hn   0.45
n3  n hn  b   a    0.45
n4  n h   hn  vss  0.45
n1  n vss a   an   0.45
p2  p b   an  hn   0.9
p3  p hn  b   an   0.9
p1  p an  a   vddc 0.9
p4  p vddc hn h    0.9
p6  p h   ci  s    0.9
p5  p s   h   ci   0.9
p8  p ci  hn  co   0.9
p7  p co  h   a    0.9
"""

FA28 = """
n2  n vss b   n1   1.2
n1  n n1  a   cob  1.2
n3  n cob ci  n2   1.2
n4  n n2  a   vss  1.2
n5  n vss b   n2   1.2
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
p7  p vddc a  p3   1.2
p6  p p3  cob sb   1.2
p10 p sb  a   p4   0.9
p11 p p4  b   p5   0.9
p12 p p5  ci  vddc 0.9
p8  p vddc b  p3   1.2
p9  p p3  ci  vddc 1.2
p13 p co  cob vddc 2.4
p14 p vddc sb s    1.2
"""

# local tracks, complementary nets kept apart
LOCAL_TRACKS = {
    "fa14": ["hn", "an", "h"],
    "fa28": ["cob", "n3", "p3", "sb", "n2", "p2", "n1", "p1", "n4", "p4", "n5", "p5"],
}
LOCAL_COUNT = 12

# Subtree rows, bottom to top: instance, bit, pin nets a b ci s co. The three
# add3_28t bits sit side by side in the middle row, and each add2_14t bit sits
# over or under the bit it feeds, so every level-1 net and every carry runs
# between neighbouring cells and the two add2 carries are a row apart.
SUBTREE_ROWS = [
    [("x23.x0", 0, "p2_0 p3_0 vss  v0 c1r"),
     ("x23.x1", 1, "p2_1 p3_1 c1r  v1 v2")],
    [("x3.x0",  0, "u0   v0   vss  s0 k1"),
     ("x3.x1",  1, "u1   v1   k1   s1 k2"),
     ("x3.x2",  2, "u2   v2   k2   s2 s3")],
    [("x01.x0", 0, "p0_0 p1_0 vss  u0 c1"),
     ("x01.x1", 1, "p0_1 p1_1 c1   u1 u2")],
]

# cells of each row: the interleaved subtree and its all-28T twin
SUBTREE_CELLS = {
    "subtree4": ["fa14", "fa28", "fa14"],
    "subtree4_28t": ["fa28", "fa28", "fa28"],
}

# tracks of the nets between adders, by row; nets that share a track never overlap
SUBTREE_TRACKS = [
    {12: ["p2_0", "p2_1"], 13: ["p3_0", "p3_1"], 15: ["v0", "v1"], 17: ["c1r"], 19: ["v2"]},
    {12: ["u0", "u1", "u2"], 13: ["s0", "s2"], 14: ["k1"], 15: ["s1", "s3"], 16: ["k2"],
     18: ["v0", "v1", "v2"]},
    {12: ["p0_0", "p0_1"], 13: ["p1_0", "p1_1"], 15: ["u0", "u1"], 17: ["c1"], 19: ["u2"]},
]

# Metal4 risers of the nets that join two rows, x in um from the subtree's left edge
SUBTREE_RISERS = {"u0": 38.0, "u1": 64.0, "u2": 86.5, "v0": 39.5, "v1": 65.5, "v2": 88.0}

SUBTREE_PORTS = ["p0_0", "p0_1", "p1_0", "p1_1", "p2_0", "p2_1", "p3_0", "p3_1",
                 "s0", "s1", "s2", "s3"]
PROBED = ["u0", "u1", "u2", "v0", "v1", "v2"]

# tree8: the subtree below and above the add4_14t row, which starts ADD4_X from the left
ADD4_ROW = [
    ("xsum.x0", "a0 b0 vss  t0 c1"),
    ("xsum.x1", "a1 b1 c1   t1 c2"),
    ("xsum.x2", "a2 b2 c2   t2 c3"),
    ("xsum.x3", "a3 b3 c3   t3 t4"),
]
ADD4_X = 20.0
ADD4_TRACKS = {12: ["a0", "a2"], 13: ["b0", "b2"], 14: ["a1", "a3"], 15: ["b1", "b3"],
               16: ["c1", "c3"], 17: ["c2"], 18: ["t0", "t2", "t4"], 19: ["t1", "t3"]}

# level-3 routes: net, subtree output, Metal4 riser x (um from the left edge)
LEVEL3 = [
    ("a0", "low",  "s0", 25.0), ("a1", "low",  "s1", 66.5),
    ("a2", "low",  "s2", 107.5), ("a3", "low",  "s3", 112.0),
    ("b0", "high", "s0", 27.0), ("b1", "high", "s1", 68.0),
    ("b2", "high", "s2", 109.0), ("b3", "high", "s3", 114.0),
]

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
ROW_PITCH = 15.0     # the top track of a row clears the next row's ptap
COL_LEFT, COL_RIGHT, COL_GATE = 0.15, 0.66, 1.10
RAIL_OVERHANG = 1.6  # rails run past the devices to the Metal2 straps at both ends
STRAPS = {"vss": 1.25, "vddc": 0.55}  # strap centre, um outside each end

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "via3": (49, 0), "m4": (50, 0),
}

RAILS = ("vss", "vddc")


class LayoutError(Exception):
    pass


def parse(table):
    devices = []
    for line in table.strip().splitlines():
        name, kind, left, gate, right, width = line.split()
        devices.append((name, kind, left, gate, right, float(width)))
    return devices


TABLES = {"fa14": parse(FA14), "fa28": parse(FA28)}


def track_y(track):
    if track < LOCAL_COUNT:
        return TRACK_Y0 + TRACK_PITCH * track
    return GLOBAL_Y0 + GLOBAL_PITCH * (track - LOCAL_COUNT)


def adder_width(kind):
    devices = TABLES[kind]
    count = len(devices)
    return 2 * EDGE + PITCH * (count - 1) + GROUP_GAP + 0.81


class Drawing:
    """Shapes of one cell, with the Metal2 columns of each net to its track."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.lay = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        self.segments = {}  # (row, net) -> (left, right, y) of its Metal3 track

    def box(self, layer, x1, y1, x2, y2):
        # on the kit's 5 nm grid: a Metal2 column stretched about the middle of a
        # 0.45 um device could fall between grid points
        snap = lambda v: 5 * round(v * UM / 5)
        self.cell.shapes(self.lay[layer]).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.lay[layer]).insert(db.Text(name, db.Trans(round(x * UM), round(y * UM))))

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x * UM), round(y * UM))))

    def pcell(self, name, params):
        cache = self.layout.__dict__.setdefault("pcells", {})
        key = (name, tuple(sorted(params.items())))
        if key not in cache:
            cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return cache[key]

    def row(self, y0, adders, width):
        """Draw one row of adders at their x; return each net's Via1 points."""
        columns = {}
        for instance, kind, x, pins in adders:
            pin_nets = dict(zip(["a", "b", "ci", "s", "co"], pins.split()))

            def net_of(local):
                if local in RAILS:
                    return local
                return pin_nets.get(local, instance + "." + local)

            devices = TABLES[kind]
            groups = [[d for d in devices if d[1] == "n"], [d for d in devices if d[1] == "p"]]
            x += EDGE

            # tie the substrate under the middle of the NMOS group
            middle = x + PITCH * len(groups[0]) / 2
            self.place(self.pcell("ptap1", {"w": "1.0u", "l": "0.78u"}), middle - 0.5, y0 - 0.14)

            for group in groups:
                is_pmos = group[0][1] == "p"
                if is_pmos:
                    x += GROUP_GAP
                    well_left = x - 0.31
                base = y0 + (PMOS_Y if is_pmos else NMOS_Y)
                gate_y = y0 + (PMOS_GATE_Y if is_pmos else NMOS_GATE_Y)
                own_rail = "vddc" if is_pmos else "vss"
                previous = None
                for name, _, left, gate, right, device_width in group:
                    self.place(self.pcell("pmos" if is_pmos else "nmos",
                                          {"w": f"{device_width}u", "l": "0.13u", "ng": "1"}), x, base)
                    mid_y = base + device_width / 2

                    for col, local in ((COL_LEFT, left), (COL_RIGHT, right)):
                        net = net_of(local)

                        # run rail terminals straight to their rail on Metal1
                        if net == own_rail:
                            if is_pmos:
                                self.box("m1", x + col - 0.08, base + device_width - 0.1,
                                         x + col + 0.08, y0 + VDD_RAIL[0] + 0.1)
                            else:
                                self.box("m1", x + col - 0.08, y0 + VSS_TOP - 0.1, x + col + 0.08, base + 0.1)
                            continue

                        # strap a strip shared with the previous device
                        if col == COL_LEFT and previous and previous[0] == net:
                            strap_y = base + min(device_width, previous[2]) / 2
                            self.box("m1", previous[1] + COL_RIGHT - 0.08, strap_y - 0.08, x + col + 0.08, strap_y + 0.08)
                            continue

                        # widen the strip under its Via1, to the minimum Metal1 area
                        self.box("m1", x + col - 0.105, mid_y - 0.23, x + col + 0.105, mid_y + 0.23)
                        columns.setdefault(net, []).append((x + col, mid_y))

                    # bring the gate out to a contact beyond the active
                    if is_pmos:
                        self.box("poly", x + 0.34, gate_y, x + 0.47, base)
                    else:
                        self.box("poly", x + 0.34, base + device_width, x + 0.47, gate_y)
                    self.box("poly", x + 0.255, gate_y - 0.15, x + 0.555, gate_y + 0.15)
                    self.box("cont", x + 0.325, gate_y - 0.08, x + 0.485, gate_y + 0.08)
                    self.box("m1", x + 0.275, gate_y - 0.13, x + COL_GATE + 0.145, gate_y + 0.13)
                    gate_net = net_of(gate)
                    if previous and previous[3] == gate_net and gate_net not in RAILS:
                        self.box("m1", previous[1] + COL_GATE, gate_y - 0.13, x + 0.3, gate_y + 0.13)
                    else:
                        columns.setdefault(gate_net, []).append((x + COL_GATE, gate_y))

                    previous = (net_of(right), x, device_width, gate_net)
                    x += PITCH

                if is_pmos:
                    well_right = x - PITCH + 0.81 + 0.31
                    self.box("nwell", well_left, y0 + PMOS_Y - 0.31, well_right, y0 + WELL_TOP)
                    middle = (well_left + well_right) / 2
                    self.place(self.pcell("ntap1", {"w": "1.0u", "l": "0.78u"}), middle - 0.5, y0 + NTAP_Y)

        # rails, past both ends to the straps
        self.box("m1", -RAIL_OVERHANG, y0, width + RAIL_OVERHANG, y0 + VSS_TOP)
        self.box("m1", -RAIL_OVERHANG, y0 + VDD_RAIL[0], width + RAIL_OVERHANG, y0 + VDD_RAIL[1])
        return columns

    def tracks(self, row, y0, columns, tracks, reach=None):
        """Join each net's Via1 points to its Metal3 track; reach widens a track to x."""
        reach = reach or {}
        used = {}
        for net, terminals in columns.items():
            if net == "vss":
                target = y0 + VSS_TOP / 2
            elif net == "vddc":
                target = y0 + sum(VDD_RAIL) / 2
            else:
                if net not in tracks:
                    raise LayoutError(f"{self.cell.name}: net {net} has no track in row {row}")
                target = y0 + track_y(tracks[net])
            for cx, cy in terminals:
                self.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
                low, high = min(cy, target) - 0.145, max(cy, target) + 0.145
                if high - low < 0.75:
                    low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
                self.box("m2", cx - 0.1, low, cx + 0.1, high)
                via = "via1" if net in RAILS else "via2"
                self.box(via, cx - 0.095, target - 0.095, cx + 0.095, target + 0.095)
            if net in RAILS:
                continue
            xs = [cx for cx, _ in terminals] + reach.get(net, [])
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 1.0:
                left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
            self.box("m3", left, target - 0.1, right, target + 0.1)
            for other, (other_left, other_right) in used.get(target, {}).items():
                if left < other_right + 0.21 and other_left < right + 0.21:
                    raise LayoutError(f"{self.cell.name}: nets {net} and {other} overlap on the track "
                                      f"at y = {target:.2f} um")
            used.setdefault(target, {})[net] = (left, right)
            self.segments[(row, net)] = (left, right, target)

    def riser(self, x, y1, y2):
        """A Metal4 riser between two Metal3 tracks at x."""
        low, high = min(y1, y2), max(y1, y2)
        for y in (y1, y2):
            self.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("m4", x - 0.1, low - 0.145, x + 0.1, high + 0.145)

    def straps(self, width, low, high, rows):
        """Metal2 straps that join the rails of every row at both ends."""
        for net, offset in STRAPS.items():
            for x in (-offset, width + offset):
                self.box("m2", x - 0.1, low, x + 0.1, high)
                for y0 in rows:
                    y = y0 + (VSS_TOP / 2 if net == "vss" else sum(VDD_RAIL) / 2)
                    self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def port(self, name, row, layer_pin="m3pin", layer_text="m3text"):
        left, right, y = self.segments[(row, name)]
        self.box(layer_pin, left, y - 0.1, right, y + 0.1)
        self.text(layer_text, name, left + 0.2, y)

    def rail_ports(self, width):
        for net, (low, high) in (("vss", (0, VSS_TOP)), ("vddc", VDD_RAIL)):
            self.box("m1pin", -RAIL_OVERHANG, low, width + RAIL_OVERHANG, high)
            self.text("m1text", net, 0.3, (low + high) / 2)


def check_risers(risers):
    """Risers of different nets that overlap in height keep the Metal4 spacing."""
    for index, (net, x, low, high) in enumerate(risers):
        for other, other_x, other_low, other_high in risers[index + 1:]:
            if abs(x - other_x) < 0.41 and low < other_high + 0.21 and other_low < high + 0.21:
                raise LayoutError(f"Metal4 risers of {net} and {other} at x = {x:.2f} and {other_x:.2f} um are too close")


def subtree_geometry(kinds):
    """x of each adder by row, and the subtree's width."""
    middle = adder_width(kinds[1])
    positions = []
    for row, adders in enumerate(SUBTREE_ROWS):
        kind = kinds[row]
        if row == 1:
            positions.append([bit * middle for _, bit, _ in adders])
        else:
            # the add2 bits end where the add3 bit they feed ends
            positions.append([2 * middle - (2 - bit) * adder_width(kind) for _, bit, _ in adders])
    return positions, 3 * middle


def draw_subtree(layout, name, labels=True):
    """One subtree cell: three rows, level-1 risers, rail straps and ports."""
    kinds = SUBTREE_CELLS[name]
    drawing = Drawing(layout, name)
    positions, width = subtree_geometry(kinds)
    rows_y = [ROW_PITCH * row for row in range(len(SUBTREE_ROWS))]

    # rows and their tracks, each track reaching its riser
    for row, adders in enumerate(SUBTREE_ROWS):
        placed = [(instance, kinds[row], x, pins) for (instance, _, pins), x in zip(adders, positions[row])]
        columns = drawing.row(rows_y[row], placed, width)
        tracks = {net: track for track, nets in SUBTREE_TRACKS[row].items() for net in nets}
        for instance, kind, _, _ in placed:
            for index, net in enumerate(LOCAL_TRACKS[kind]):
                tracks[instance + "." + net] = index
        reach = {net: [x] for net, x in SUBTREE_RISERS.items() if net in columns}
        drawing.tracks(row, rows_y[row], columns, tracks, reach)

    # risers of the level-1 nets into the middle row
    risers = []
    for net, x in SUBTREE_RISERS.items():
        ends = [y for (row, other), (_, _, y) in drawing.segments.items() if other == net]
        if len(ends) != 2:
            raise LayoutError(f"{name}: level-1 net {net} is on {len(ends)} rows, not 2")
        drawing.riser(x, *ends)
        risers.append((net, x, min(ends), max(ends)))
    check_risers(risers)

    drawing.straps(width, -0.1, rows_y[-1] + VDD_RAIL[1] + 0.1, rows_y)
    if labels:
        for net in SUBTREE_PORTS:
            row = 1 if net.startswith("s") else (2 if net[1] in "01" else 0)
            drawing.port(net, row)
        for net in PROBED:
            left, _, y = drawing.segments[(1, net)]
            drawing.text("m3text", net, left + 0.2, y)
        drawing.rail_ports(width)
    drawing.width = width
    drawing.risers = risers
    return drawing


def draw_tree8(layout):
    """tree8: the subtree twice and add4_14t between them, with explicit level-3 routes."""
    subtree = draw_subtree(layout, "subtree4", labels=False)
    drawing = Drawing(layout, "tree8")
    width = subtree.width
    rows = len(SUBTREE_ROWS)
    add4_y = ROW_PITCH * rows
    high_y = add4_y + ROW_PITCH
    drawing.place(subtree.cell, 0, 0)
    drawing.place(subtree.cell, 0, high_y)

    # add4_14t row
    placed = [(instance, "fa14", ADD4_X + bit * adder_width("fa14"), pins)
              for bit, (instance, pins) in enumerate(ADD4_ROW)]
    columns = drawing.row(add4_y, placed, width)
    tracks = {net: track for track, nets in ADD4_TRACKS.items() for net in nets}
    for instance, kind, _, _ in placed:
        for index, net in enumerate(LOCAL_TRACKS[kind]):
            tracks[instance + "." + net] = index
    reach = {net: [x] for net, _, _, x in LEVEL3}
    drawing.tracks(0, add4_y, columns, tracks, reach)

    # level-3 routes: each subtree output on its own track to the add4 input
    risers = []
    for net, which, output, x in LEVEL3:
        left, right, y = subtree.segments[(1, output)]
        if not left <= x <= right:
            raise LayoutError(f"tree8: riser of {net} at x = {x} um misses the {output} track "
                              f"({left:.2f} to {right:.2f} um)")
        source_y = y + (high_y if which == "high" else 0)
        target_y = drawing.segments[(0, net)][2]
        drawing.riser(x, source_y, target_y)
        risers.append((net, x, min(source_y, target_y), max(source_y, target_y)))
    for offset, which in ((0, "low"), (high_y, "high")):
        risers += [(f"{which}.{net}", x, low + offset, high + offset) for net, x, low, high in subtree.risers]
    check_risers(risers)

    # rails of all seven rows
    rows_y = [ROW_PITCH * row for row in range(rows)] + [add4_y] + [high_y + ROW_PITCH * row for row in range(rows)]
    drawing.straps(width, -0.1, rows_y[-1] + VDD_RAIL[1] + 0.1, rows_y)

    # ports: products on the subtrees' tracks, sums on the add4 row
    for offset, channels in ((0, range(4)), (high_y, range(4, 8))):
        for channel in channels:
            for bit in range(2):
                local = f"p{channel % 4}_{bit}"
                left, right, y = subtree.segments[(2 if channel % 4 < 2 else 0, local)]
                drawing.box("m3pin", left, y + offset - 0.1, right, y + offset + 0.1)
                drawing.text("m3text", f"p{channel}_{bit}", left + 0.2, y + offset)
    for k in range(5):
        drawing.port(f"t{k}", 0)
    drawing.rail_ports(width)
    drawing.width = width
    return drawing


def write(layout, cell, out):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out, options)
    size = cell.dbbox()
    print(f"{cell.name}: {size.width():.2f} x {size.height():.2f} um, written to {out}")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main(folder):
    # Each cell gets its own layout, so that the subtree inside tree8 carries no
    # labels of its own to clash with the other instance's.
    for name in SUBTREE_CELLS:
        layout = new_layout()
        drawing = draw_subtree(layout, name)
        write(layout, drawing.cell, os.path.join(folder, f"{name}.gds"))
    layout = new_layout()
    drawing = draw_tree8(layout)
    write(layout, drawing.cell, os.path.join(folder, "tree8.gds"))


main(globals().get("folder", "build/gds"))
