"""Model bench against the transistor tree."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_search, wave

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ovecim_model.sv"
PARAMS = ROOT / "model" / "typical.params"
DECKS = ROOT / "benches" / "model"
TESTBENCH = DECKS / "model_tb.sv"
KNOWN_PARAMS = DECKS / "known.params"
KNOWN_ANSWERS = DECKS / "known_answers.txt"
TREE8 = ROOT / "circuits" / "tree8.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
GENERATOR = "python3 -m measure.model stimulus"

# driver wires of the subtree bench
LBL_WIRE = "25f"
GBL_WIRE = "40f"

# Arc slots, in ns: the inputs rise at their stagger steps within a slot and fall
# together at its release.
FALL_NS = 1.0
EDGE_NS = 0.05
SLOT_NS = 6.5
STAGGER_NS = 1.5
SUBTREE_RELEASE_NS = 6.0
LAST_RELEASE_NS = 4.5

# Tree slots, in ns: GBL and GBLB change while the LBLs are high, the LBLs fall at
# the start of the window and rise at its end, and the tree resets before the next.
TREE_SLOT_NS = 8.0
TREE_WINDOW_NS = 5.0
TREE_SETUP_NS = 0.5

# Cycle times that the block decks do not simulate. They are the slow budget of the
# architecture (Budgets), and the controller bench needs only their order.
BUDGET = {"precharge_ns": 0.6, "latch_ns": 1.5, "lbl_valid_ns": 3.0}

CLASSES = ["fa14_first", "fa28", "fa14_last"]
ARCS = ["sum_from_data", "sum_from_carry", "carry_from_data", "carry_from_pair", "carry_from_carry"]
DELAYS = ["hfmc_ns", "buffer_ns"] + [f"{cell}_{arc}_ns" for cell in CLASSES for arc in ARCS]
ENERGIES = ["hfmc_energy_fj", "tree_energy_fj", "buffer_energy_fj"]
NAMES = list(BUDGET) + DELAYS + ENERGIES
BITS = 5

# Arc slots of the subtree: the products that rise in each slot with their stagger steps,
# then each arc as (figure, slot, input, output). Nets are named as in the flat extraction.
SUBTREE_SLOTS = [
    [("p0_0", 0)],
    [("p0_0", 0), ("p1_0", 1)],
    [("p0_0", 0), ("p2_0", 1)],
    [("p0_1", 0), ("p0_0", 1), ("p1_0", 2)],
    [("p0_1", 0), ("p0_0", 1), ("p2_0", 2)],
]
SUBTREE_ARCS = [
    ("fa14_first_sum_from_data_ns", 0, "p0_0", "xsub.u0"),
    ("fa28_sum_from_data_ns", 0, "xsub.u0", "s0"),
    ("fa14_first_carry_from_data_ns", 1, "p1_0", "xsub.x01_c1"),
    ("fa14_first_sum_from_carry_ns", 1, "xsub.x01_c1", "xsub.u1"),
    ("fa28_carry_from_data_ns", 2, "xsub.v0", "xsub.x3_c1"),
    ("fa28_sum_from_carry_ns", 2, "xsub.x3_c1", "s1"),
    ("fa14_first_carry_from_carry_ns", 3, "xsub.x01_c1", "xsub.u2"),
    ("fa28_carry_from_carry_ns", 4, "xsub.x3_c1", "xsub.x3_c2"),
]

# Arc slots of the last adder, driven at its word inputs. The last slot raises the
# two low bits, so that every sum bit and its buffer switch in some slot.
LAST_SLOTS = [
    [("a2", 0), ("b2", 0)],
    [("a2", 0)],
    [("a2", 0), ("b2", 1)],
    [("a3", 0), ("a2", 1), ("b2", 2)],
    [("a0", 0), ("a1", 0)],
]
LAST_ARCS = [
    ("fa14_last_carry_from_pair_ns", 0, "a2+b2", "xsum.c3"),
    ("fa14_last_sum_from_data_ns", 1, "a2", "t2"),
    ("fa14_last_carry_from_data_ns", 2, "b2", "xsum.c3"),
    ("fa14_last_sum_from_carry_ns", 2, "xsum.c3", "t3"),
    ("fa14_last_carry_from_carry_ns", 3, "xsum.c3", "t4"),
]
WORDS = [f"{side}{k}" for side in "ab" for k in range(4)]

# Subtree nets that the model charges with tree_energy_fj: every sum and carry output.
TREE_NETS = ["xsub.u0", "xsub.u1", "xsub.u2", "xsub.x01_c1", "xsub.v0", "xsub.v1", "xsub.v2", "xsub.x23_c1",
             "s0", "s1", "s2", "s3", "xsub.x3_c1", "xsub.x3_c2"]

# Product vectors run on transistors, channel 0 first. The first is the macro bench's
# slowest compute (row 15), the others tie at the model's maximum at typical and fast
# and cover the four slowest subtree halves in both subtrees and several orientations.
TREE_VECTORS = [
    [0, 1, 0, 3, 3, 3, 3, 3],
    [0, 0, 0, 0, 0, 1, 0, 3],
    [0, 1, 0, 3, 0, 0, 0, 0],
    [3, 3, 3, 3, 0, 1, 1, 2],
    [1, 0, 0, 3, 1, 1, 1, 1],
    [3, 0, 1, 0, 1, 1, 1, 1],
    [1, 2, 2, 3, 2, 2, 2, 2],
    [2, 2, 2, 2, 0, 3, 2, 3],
    [1, 2, 2, 3, 3, 3, 3, 3],
    [3, 3, 3, 3, 1, 2, 2, 3],
    [3, 3, 3, 3, 2, 1, 1, 0],
]

# model delays within this of each other tie, in ns (the model prints whole ps)
TIE_NS = 0.0005

ICARUS_TIMEOUT_S = 120
NGSPICE_TIMEOUT_S = 600


class ModelError(RuntimeError):
    pass


# netlist reading

def wire_caps(netlist_text, cell="subtree4"):
    """Total extracted capacitance on each net of a cell, in farads, coupling counted to ground."""
    caps = {}
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("cw"):
            continue
        if len(fields) < 4:
            raise ModelError(f"unreadable wire capacitor: {line}")
        value = spice_number(fields[3])
        for net in fields[1:3]:
            caps[net.lower()] = caps.get(net.lower(), 0.0) + value
    return caps


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def extracted_names(netlist_text):
    """True when subtree4 is the flat extraction, whose inner nets are named x01_c1 and so on."""
    body = re.search(r"^\.subckt\s+subtree4\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not body:
        raise ModelError("the netlist holds no subtree4")
    return bool(re.search(r"\bx01_c1\b", body.group(1)))


def tree8_parts(text, bit):
    """Route capacitors by net, and the four macv buffer devices of one bit, as written in tree8."""
    routes = {}
    buffer = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or not fields[0].lower().startswith("x"):
            continue
        if fields[3].lower() == "cparasitic":
            value = [field for field in fields if field.lower().startswith("c=")]
            if not value:
                raise ModelError(f"tree8 route without a value: {line}")
            routes[fields[1].lower()] = value[0][2:]
        elif f"m{bit}" in [net.lower() for net in fields[1:5]] and any(f.startswith("sg13_lv_") for f in fields):
            buffer.append(fields)
    if len(buffer) != 4:
        raise ModelError(f"tree8 has {len(buffer)} buffer devices on bit {bit}, expected 4")
    needed = [f"t{k}" for k in range(BITS)] + [f"{side}{k}" for side in "ab" for k in range(4)]
    missing = [net for net in needed if net not in routes]
    if missing:
        raise ModelError(f"tree8 has no route capacitor on {', '.join(missing)}")
    return routes, buffer


def tree8_include(tree8_text, caps):
    """Subcircuits of tree8's routes and macv buffers, and the subtree's port wires, for the block decks.

    The bench writes this file into each run, so that the decks follow tree8 and the extraction.
    """
    parts = [tree8_parts(tree8_text, bit) for bit in range(BITS)]
    routes = parts[0][0]
    lines = ["* tree8 parts of the model decks",
             "* Generated by measure/model.py (python3 -m measure.model) in each run, from circuits/tree8.sp",
             "* and the netlist under test; do not edit.", ""]

    # subtree outputs to the last adder
    lines += [".subckt subtree_routes s0 s1 s2 s3 vss"]
    lines += [f"Xwa{k} s{k} vss cparasitic c={routes[f'a{k}']}" for k in range(4)]
    lines += [".ends subtree_routes", ""]

    # last adder inputs, as the subtree outputs with their routes
    lines += [".subckt word_wires " + " ".join(WORDS) + " vss"]
    for net in WORDS:
        total = caps.get(f"s{net[1]}", 0.0) + spice_number(routes[net])
        lines.append(f"Xw{net} {net} vss cparasitic c={total * 1e15:.4f}f")
    lines += [".ends word_wires", ""]

    # last adder outputs to the buffers
    lines += [".subckt sum_routes " + " ".join(f"t{k}" for k in range(BITS)) + " vss"]
    lines += [f"Xwt{k} t{k} vss cparasitic c={routes[f't{k}']}" for k in range(BITS)]
    lines += [".ends sum_routes", ""]

    # buffers, device for device
    ports = [f"t{k}" for k in range(BITS)] + [f"macv{k}" for k in range(BITS)] + ["vddc", "vss"]
    lines += [".subckt macv_buffers " + " ".join(ports)]
    for _, devices in parts:
        lines += [" ".join(fields) for fields in devices]
    lines += [".ends macv_buffers"]
    return "\n".join(lines) + "\n"


# generated stimulus

def slot_sources(slots, inputs, release_ns, invert=False):
    """PWL text of each input: rising at its stagger step within its slot, low again at the release.

    With invert, the levels are swapped, as for the GBL and GBLB drivers of a product.
    """
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    sources = {}
    for net in inputs:
        points = [(0.0, low)]
        for index, slot in enumerate(slots):
            begin = FALL_NS + index * SLOT_NS
            for name, step in slot:
                if name == net:
                    rise = begin + step * STAGGER_NS
                    fall = begin + release_ns
                    points += [(rise, low), (rise + EDGE_NS, high), (fall, high), (fall + EDGE_NS, low)]
        sources[net] = pwl(points) if len(points) > 1 else low
    return sources


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}n {level}" for time, level in points) + ")"


def slot_stop(slots):
    return FALL_NS + len(slots) * SLOT_NS


def header(title):
    return [f"* {title}", f"* Generated by measure/model.py ({GENERATOR}); do not edit by hand.", ""]


def subtree_arcs_stimulus():
    lines = header("model subtree arc stimulus")
    products = [f"p{c}_{b}" for c in range(4) for b in range(2)]
    sources = slot_sources(SUBTREE_SLOTS, products, SUBTREE_RELEASE_NS, invert=True)
    low = pwl([(0.0, "{vdd}"), (FALL_NS / 2, "{vdd}"), (FALL_NS / 2 + EDGE_NS, "0")])
    for c in range(4):
        lines += [f"Vlbl{c} lbl{c}_in 0 {low}",
                  f"Xdrive_lbl{c} lbl{c} lbl{c}_in bench 0 sg13g2_buf_2",
                  f"Xwire_lbl{c} lbl{c} 0 cparasitic c={LBL_WIRE}"]
        for line, bit in (("gbl", 0), ("gblb", 1)):
            lines += [f"V{line}{c} {line}{c}_in 0 {sources[f'p{c}_{bit}']}",
                      f"Xdrive_{line}{c} {line}{c} {line}{c}_in bench 0 sg13g2_buf_2",
                      f"Xwire_{line}{c} {line}{c} 0 cparasitic c={GBL_WIRE}"]
        lines.append("")
    lines.append(f".param tstop = {slot_stop(SUBTREE_SLOTS):g}n")
    return "\n".join(lines) + "\n"


def last_arcs_stimulus():
    lines = header("model last adder arc stimulus")
    for net, source in slot_sources(LAST_SLOTS, WORDS, LAST_RELEASE_NS).items():
        lines += [f"V{net} {net}_in 0 {source}", f"Xdrive_{net} {net} {net}_in bench 0 sg13g2_buf_2"]
    lines += ["", f".param tstop = {slot_stop(LAST_SLOTS):g}n"]
    return "\n".join(lines) + "\n"


def tree_begin(slot):
    """LBL fall of a tree slot, in ns."""
    return FALL_NS + slot * TREE_SLOT_NS


def tree_stimulus(vectors=None):
    vectors = TREE_VECTORS if vectors is None else vectors
    lines = header("model tree vector stimulus")
    lines.append("* vectors, channel 0 first: " + ", ".join("".join(str(p) for p in vector) for vector in vectors))
    lines.append("")
    lbl = [(0.0, "{vdd}")]
    for slot in range(len(vectors)):
        begin = tree_begin(slot)
        end = begin + TREE_WINDOW_NS
        lbl += [(begin, "{vdd}"), (begin + EDGE_NS, "0"), (end, "0"), (end + EDGE_NS, "{vdd}")]
    for c in range(8):
        lines += [f"Vlbl{c} lbl{c}_in 0 {pwl(lbl)}",
                  f"Xdrive_lbl{c} lbl{c} lbl{c}_in bench 0 sg13g2_buf_2",
                  f"Xwire_lbl{c} lbl{c} 0 cparasitic c={LBL_WIRE}"]
        for line, bit in (("gbl", 0), ("gblb", 1)):
            levels = ["0" if (vector[c] >> bit) & 1 else "{vdd}" for vector in vectors]
            points = [(0.0, levels[0])]
            for slot in range(1, len(vectors)):
                if levels[slot] != levels[slot - 1]:
                    change = tree_begin(slot) - TREE_SETUP_NS
                    points += [(change, levels[slot - 1]), (change + EDGE_NS, levels[slot])]
            source = pwl(points) if len(points) > 1 else levels[0]
            lines += [f"V{line}{c} {line}{c}_in 0 {source}",
                      f"Xdrive_{line}{c} {line}{c} {line}{c}_in bench 0 sg13g2_buf_2",
                      f"Xwire_{line}{c} {line}{c} 0 cparasitic c={GBL_WIRE}"]
        lines.append("")
    lines.append(f".param tstop = {tree_begin(len(vectors)):g}n")
    return "\n".join(lines) + "\n"


STIMULI = {
    "subtree_arcs_stimulus.inc": subtree_arcs_stimulus,
    "last_arcs_stimulus.inc": last_arcs_stimulus,
    "tree_stimulus.inc": tree_stimulus,
}


def write_stimuli(check=False):
    """Write the generated includes, or with check, count those that differ from the generator."""
    stale = 0
    for name, make in STIMULI.items():
        path = DECKS / name
        text = make()
        if check:
            if not path.exists() or path.read_text() != text:
                print(f"error: {path} is not the generator's output; run {GENERATOR}", file=sys.stderr)
                stale += 1
            else:
                print(f"{name} is current")
        else:
            path.write_text(text)
            print(f"wrote {path}")
    return stale


# simulation

def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def prepare(folder, header_path, netlist_path, pdk_root, tree8_text, caps):
    """Link the corner, netlist and kit cells under the names that the decks include."""
    links = {"corner.spice": Path(header_path), "netlist.spice": Path(netlist_path),
             "stdcell.spice": Path(pdk_root) / STDCELL}
    for name, target in links.items():
        if not target.resolve().is_file():
            raise ModelError(f"{target} is missing")
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target.resolve())
    (folder / "tree8_parts.inc").write_text(tree8_include(tree8_text, caps))
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))


def run(command, folder, timeout, what):
    print(f"running {what}", flush=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError(f"{what}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} ran past {timeout} s") from None
    return done


def ngspice(folder, name):
    """Run the deck benches/model/NAME.sp in the run folder and read the waveforms that it writes."""
    folder = Path(folder).resolve()
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise ModelError(f"{deck} is missing")
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    done = run(["ngspice", "-b", str(deck)], folder, NGSPICE_TIMEOUT_S, f"ngspice on {deck.name}")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).splitlines()
             if re.search(r"\berror\b|timestep too small|singular matrix|could not find", line, re.I)
             and not re.search(r"warning", line, re.I)]
    if done.returncode != 0 or fatal:
        raise ModelError(f"ngspice failed on {deck.name}: {(fatal or ['exit code ' + str(done.returncode)])[0]}")
    return wave.load(data)


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise ModelError(f"the waveforms have no {name}")
    return waves[key]


def edge(waves, net, supply, direction="rise", start=None, stop=None):
    """Time of the last crossing of half the supply in one direction."""
    times = wave.crossings(waves["time"], column(waves, net), supply / 2, start, stop, direction)
    if len(times) == 0:
        raise ModelError(f"{net} never crosses half the supply ({direction})")
    return float(times[-1])


def supply_energy(waves, current, supply, start, stop):
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ModelError(f"no samples of {current} between {start} and {stop}")
    return float(np.trapezoid(-column(waves, current)[inside] * supply, time[inside]))


def rises(waves, nets, supply, start):
    return sum(len(wave.crossings(waves["time"], column(waves, net), supply / 2, start, None, "rise")) for net in nets)


def slot_window(slot):
    begin = (FALL_NS + slot * SLOT_NS) * 1e-9
    return begin, begin + SLOT_NS * 1e-9


def arcs(waves, supply, arc_list):
    """Delay of every arc within its slot, from the input's rise to the output's last rise, in seconds.

    A pair of inputs written "a+b" launches at the later of their rises.
    """
    found = {}
    for figure, slot, source, target in arc_list:
        begin, end = slot_window(slot)
        launch = None
        for net in source.split("+"):
            rises = wave.crossings(waves["time"], column(waves, f"v({net})"), supply / 2, begin, end, "rise")
            if len(rises) == 0:
                raise ModelError(f"{net} never rose in slot {slot}")
            launch = rises[-1] if launch is None else max(launch, rises[-1])
        arrive = wave.crossings(waves["time"], column(waves, f"v({target})"), supply / 2, launch, end, "rise")
        if len(arrive) == 0:
            raise ModelError(f"{target} did not rise after {source} in slot {slot}")
        found[figure] = float(arrive[-1] - launch)
    return found


def buffer_delays(waves, supply, slots, release_ns=LAST_RELEASE_NS):
    """Slowest rise or fall of each macv buffer over the slots, from its sum bit, in seconds.

    A bit counts in a slot when it is high at the release. Its last rise before the release
    and its first fall after it are timed, so that a glitch which the buffer filters is skipped.
    """
    time = waves["time"]
    delays = []
    for bit in range(BITS):
        source, target = column(waves, f"v(t{bit})"), column(waves, f"v(macv{bit})")
        worst = None
        for slot in range(slots):
            begin, end = slot_window(slot)
            release = begin + release_ns * 1e-9
            if float(wave.at(time, source, release)) < supply / 2:
                continue
            for direction, window in (("rise", (begin, release)), ("fall", (release, end))):
                launch = wave.crossings(time, source, supply / 2, *window, direction)
                if len(launch) == 0:
                    raise ModelError(f"t{bit} did not {direction} in slot {slot}")
                launch = launch[-1] if direction == "rise" else launch[0]
                arrive = wave.crossings(time, target, supply / 2, launch, window[1], direction)
                if len(arrive) == 0:
                    raise ModelError(f"macv{bit} did not {direction} after t{bit} in slot {slot}")
                delay = float((arrive[-1] if direction == "rise" else arrive[0]) - launch)
                worst = delay if worst is None else max(worst, delay)
        if worst is None:
            raise ModelError(f"t{bit} never switched, so its buffer is not timed")
        delays.append(worst)
    return delays


def hfmc_figures(waves, supply):
    """HFMC delay, the two pair arcs, and the energy per rising product and per rising subtree net.

    The HFMC delay runs to the latest of the eight products, because the subtree's
    routes load the product nets unequally.
    """
    start = FALL_NS * 1e-9
    stop = waves["time"][-1]
    nets = [f"v(p{c}_{b})" for c in range(4) for b in range(2)]
    hfmc = max(edge(waves, net, supply, "rise", start) for net in nets) - edge(waves, "v(lbl0)", supply, "fall", start)
    if hfmc <= 0:
        raise ModelError("the product rose before its LBL fell")
    products = rises(waves, nets, supply, start)
    toggles = rises(waves, [f"v({net})" for net in TREE_NETS], supply, start)
    if products == 0 or toggles == 0:
        raise ModelError("no product or subtree net rose")
    stages = {
        "hfmc_ns": hfmc,
        "fa14_first_carry_from_pair_ns": edge(waves, "v(xsub.x01_c1)", supply, "rise", start)
        - max(edge(waves, "v(p0_0)", supply, "rise", start), edge(waves, "v(p1_0)", supply, "rise", start)),
        "fa28_carry_from_pair_ns": edge(waves, "v(xsub.x3_c2)", supply, "rise", start)
        - max(edge(waves, "v(xsub.u1)", supply, "rise", start), edge(waves, "v(xsub.v1)", supply, "rise", start)),
    }
    for name in ("fa14_first_carry_from_pair_ns", "fa28_carry_from_pair_ns"):
        if stages[name] <= 0:
            raise ModelError(f"{name} is not positive")
    return stages, {
        "hfmc_energy_fj": supply_energy(waves, "i(vmul)", supply, start, stop) / products,
        "tree_energy_fj": supply_energy(waves, "i(vtree)", supply, start, stop) / toggles,
    }


def buffer_energy(waves, supply):
    start = FALL_NS * 1e-9
    toggles = rises(waves, [f"v(macv{k})" for k in range(BITS)], supply, start)
    if toggles == 0:
        raise ModelError("no macv bit rose")
    return supply_energy(waves, "i(vbuf)", supply, start, waves["time"][-1]) / toggles


def tree_delays(waves, supply, vectors):
    """Latest LBL fall to the last macv crossing of each slot, in seconds.

    Each slot must start from a reset tree and end on its vector's sum.
    """
    time = waves["time"]
    delays = []
    for slot, vector in enumerate(vectors):
        begin = tree_begin(slot) * 1e-9
        end = begin + TREE_WINDOW_NS * 1e-9
        before = wave.bits_value([float(wave.at(time, column(waves, f"v(macv{k})"), begin)) for k in range(BITS)],
                                 supply)
        if before != 0:
            raise ModelError(f"the tree had not reset to 0 before slot {slot} (macv {before})")
        value = wave.bits_value([float(wave.at(time, column(waves, f"v(macv{k})"), end)) for k in range(BITS)], supply)
        if value != sum(vector):
            raise ModelError(f"slot {slot}: the tree read {value} at the end of its window, expected {sum(vector)}")
        launch = max(edge(waves, f"v(lbl{c})", supply, "fall", begin - TREE_SETUP_NS * 1e-9, end) for c in range(8))
        last = [wave.crossings(time, column(waves, f"v(macv{k})"), supply / 2, launch, end) for k in range(BITS)]
        last = [times[-1] for times in last if len(times)]
        if not last:
            raise ModelError(f"slot {slot}: no macv bit moved after the LBL fell")
        delays.append(float(max(last)) - launch)
    return delays


# parameter file

def write_params(path, values, corner, process, vdd, temp):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    lines = [f"# OVECIM model parameters at {corner} ({process}, {vdd} V, {temp} C), written by python3 -m measure.model",
             "# precharge_ns, latch_ns and lbl_valid_ns are the architecture's slow budget, not simulated here"]
    lines += [f"{name} {values[name]:.6g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values


def stale_params(measured, committed):
    """Names whose committed value is missing or differs from the measured one beyond its six printed digits."""
    stale = []
    for name in NAMES:
        printed = float(f"{measured[name]:.6g}")
        if name not in committed or abs(committed[name] - printed) > 1e-9 * max(abs(printed), 1e-12):
            stale.append(name)
    return stale


# model runs

def model_run(folder, params, channels, products=None, vectors=None):
    """Compile and run the model testbench on one vector or on a file of vectors."""
    folder = Path(folder).resolve()
    params = Path(params).resolve()
    binary = folder / f"model{channels}"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), f"-Pmodel_tb.CHANNELS={channels}",
                       f'-DMODEL_PARAMS="{params}"', str(MODEL), str(TESTBENCH)]
    done = run(compile_command, folder, ICARUS_TIMEOUT_S, f"iverilog at {channels} channels")
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    argument = f"+vectors={Path(vectors).resolve()}" if vectors else "+products=" + "".join(str(p) for p in products)
    done = run(["vvp", "-n", str(binary), argument], folder, ICARUS_TIMEOUT_S, f"the model at {channels} channels")
    (folder / f"model{channels}.log").write_text(done.stdout + done.stderr)
    return parse_model(done.stdout + done.stderr, done.returncode)


def parse_model(text, returncode=0):
    """Summary figures and per-vector delays from the testbench's output."""
    problems = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "FATAL" in line]
    if returncode != 0 or problems:
        raise ModelError(f"the model run failed: {(problems or ['exit code ' + str(returncode)])[0].strip()}")
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    for name in ("vectors", "wrong_macv", "mac_delay_ns", "energy_fj"):
        if name not in found:
            raise ModelError(f"the model printed no {name}")
    summary = {name: float(value) for name, value in found.items()}
    if summary["wrong_macv"] != 0:
        raise ModelError(f"the model returned {summary['wrong_macv']:.0f} wrong sums")
    delays = [(digits, int(macv), float(value)) for digits, macv, value in
              re.findall(r"^vector (\d+) macv (\d+) delay_ns ([-+0-9.eE]+)\s*$", text, re.M)]
    if "macv" not in summary and len(delays) != summary["vectors"]:
        raise ModelError(f"the model printed {len(delays)} vector lines for {summary['vectors']:.0f} vectors")
    return summary, delays


def read_known_answers(path=KNOWN_ANSWERS):
    """Known-answer cases as (products, offsets in ps, expected delay in ns)."""
    cases = []
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 4 or not re.fullmatch(r"[0-3]{2}", fields[0]):
            raise ModelError(f"{path}:{number}: expected two products, two offsets in ps and a delay in ns")
        try:
            offsets = [int(fields[1]), int(fields[2])]
            expected = float(fields[3])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable offset or delay") from None
        cases.append((fields[0], offsets, expected))
    if not cases:
        raise ModelError(f"{path} holds no case")
    return cases


def known_answer_misses(cases, delays):
    """Cases whose model delay is more than 1 ps from the known answer."""
    if len(delays) != len(cases):
        raise ModelError(f"the model timed {len(delays)} of {len(cases)} known-answer cases")
    misses = []
    for (digits, offsets, expected), (printed, _, delay) in zip(cases, delays):
        if printed != digits:
            raise ModelError(f"the model answered {printed} for the known-answer case {digits}")
        if abs(delay - expected) > 0.001:
            misses.append((digits, offsets, expected, delay))
    return misses


def slowest(delays):
    """The vector with the longest model delay; ties go to the larger sum, then to the first."""
    if not delays:
        raise ModelError("no vector delays to rank")
    best = max(range(len(delays)), key=lambda index: (delays[index][2], delays[index][1], -index))
    digits, _, value = delays[best]
    return [int(digit) for digit in digits], value


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError("the transistor delay is not positive")
    return abs(model - transistor) / transistor * 100


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run this from a signoff command bench")
    return {name: os.environ[name] for name in names}


def bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    supply = float(env["SIGNOFF_VDD"])
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    if not extracted_names(netlist_text):
        raise ModelError("subtree4 is not the flat extraction, whose net names the decks probe; run without --schematic")
    caps = wire_caps(netlist_text)
    print(f"subtree4 extracted, {len(caps)} nets with wire capacitance", flush=True)
    prepare(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], pdk_root, TREE8.read_text(), caps)

    # check the model's scheduling on known answers
    cases = read_known_answers()
    known = folder / "known_vectors.txt"
    known.write_text("".join(f"{digits} {offsets[0]} {offsets[1]}\n" for digits, offsets, _ in cases))
    _, delays = model_run(folder, KNOWN_PARAMS, 2, vectors=known)
    misses = known_answer_misses(cases, delays)
    for digits, offsets, expected, delay in misses:
        print(f"known answer {digits} at {offsets} ps: model {delay:.3f} ns, expected {expected:.3f} ns")
    wave.figure("known_answer_misses", len(misses))

    # measure the stages
    stages, energies = hfmc_figures(ngspice(folder, "hfmc"), supply)
    stages.update(arcs(ngspice(folder, "subtree_arcs"), supply, SUBTREE_ARCS))
    waves = ngspice(folder, "last_arcs")
    stages.update(arcs(waves, supply, LAST_ARCS))
    buffers = buffer_delays(waves, supply, len(LAST_SLOTS))
    for bit, delay in enumerate(buffers):
        wave.figure(f"buffer{bit}_ns", delay * 1e9)
    stages["buffer_ns"] = max(buffers)
    energies["buffer_energy_fj"] = buffer_energy(waves, supply)

    # write the parameters of this corner
    values = dict(BUDGET)
    values.update({name: value * 1e9 for name, value in stages.items()})
    values.update({name: value * 1e15 for name, value in energies.items()})
    params = folder / "ovecim.params"
    write_params(params, values, env["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS", "?"), env["SIGNOFF_VDD"],
                 os.environ.get("SIGNOFF_TEMP", "?"))
    for name in DELAYS + ENERGIES:
        wave.figure(name, values[name])
    if env["SIGNOFF_CORNER"] == "typical":
        stale = stale_params(values, read_params(PARAMS))
        if stale:
            print(f"{PARAMS.name} differs from this run in {', '.join(stale)}; copy {params} over it")
        wave.figure("stale_params", len(stale))

    # rank every mirror class of the 8-channel products by the model's own timing
    classes = model_search.mirror_classes(model_search.all_vectors(8))
    listed = [list(vector) for vector in classes] + TREE_VECTORS
    candidates = folder / "vectors.txt"
    candidates.write_text("".join("".join(str(p) for p in vector) + "\n" for vector in listed))
    _, delays = model_run(folder, params, 8, vectors=candidates)
    vector, model_ns = slowest(delays)
    ranked = delays[:len(classes)]
    ties = sum(1 for _, _, delay in ranked if delay >= model_ns - TIE_NS)
    print(f"{len(classes)} mirror classes, {ties} at the model's maximum, slowest {vector}", flush=True)

    # time the same vectors on transistors
    transistor = tree_delays(ngspice(folder, "tree"), supply, TREE_VECTORS)
    for (digits, _, model_delay), delay in zip(delays[len(classes):], transistor):
        print(f"vector {digits}: model {model_delay:.3f} ns, transistors {delay * 1e9:.3f} ns", flush=True)
    tied_run = sum(1 for _, _, delay in delays[len(classes):] if delay >= model_ns - TIE_NS)
    transistor_ns = max(transistor) * 1e9
    wave.figure("model_ties", ties)
    wave.figure("transistor_vectors", len(TREE_VECTORS))
    wave.figure("tied_vectors_run", tied_run)
    wave.figure("model_delay_ns", model_ns)
    wave.figure("transistor_delay_ns", transistor_ns)
    wave.figure("delay_error_pct", error_pct(model_ns, transistor_ns))

    # add all threes at 32 channels
    summary, _ = model_run(folder, params, 32, products=[3] * 32)
    wave.figure("model_energy_32ch_fj", summary["energy_fj"])
    wave.figure("all_threes_32ch", summary["macv"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model bench, or write the decks' generated stimulus.")
    parser.add_argument("action", nargs="?", choices=["bench", "stimulus"], default="bench")
    parser.add_argument("--check", action="store_true", help="with stimulus: fail if a committed include differs")
    arguments = parser.parse_args(argv)
    if arguments.action == "stimulus":
        return 1 if write_stimuli(arguments.check) else 0
    try:
        bench()
    except (ModelError, wave.WaveError, model_search.SearchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
