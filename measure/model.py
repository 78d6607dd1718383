"""Model bench against the transistor tree."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_bound, model_outcome, model_search, wave

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ovecim_model.sv"
PARAMS = ROOT / "model" / "typical.params"
DECKS = ROOT / "benches" / "model"
TESTBENCH = DECKS / "model_tb.sv"
KNOWN_PARAMS = DECKS / "known.params"
KNOWN_ANSWERS = DECKS / "known_answers.txt"
ADD4 = ROOT / "circuits" / "add4_14t.sp"
OVECIM8 = ROOT / "circuits" / "ovecim8.sp"
MACV_BUF = ROOT / "circuits" / "macv_buf.sp"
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
# the start of the window and rise at its end, and the trees reset before the next.
# The macro reads macv 7 ns after LBL valid, so both modes have a 7 ns window. A
# 1-bit carry through all of add4_14t settled 5.04 ns into its slot at slow.
TREE_WINDOW_NS = 7.0
PAIR_WINDOW_NS = 7.0
# With the tree's cells sized for energy the trees reset to 0 within 3.31 ns of
# the LBL rise at slow, so each slot leaves 4 ns for the reset.
TREE_RESET_NS = 4.0
TREE_SETUP_NS = 0.5

# 32-channel tree slots, in ns. The macro reads macv 7 ns after LBL valid, so a bit that
# is still wrong at the end of the window makes the delay the whole window.
TREE32_CHANNELS = 32
TREE32_BITS = 7
TREE32_WINDOW_NS = 7.0
# tree32 fell back to 0 within 3.95 ns of the LBL rise at slow, so each slot leaves 5 ns
TREE32_RESET_NS = 5.0

# 32-channel vectors beside all zeros, all threes and the model's slowest: a ramp, a carry
# through the whole last adder (31 + 1) and a vector drawn once from default_rng(32)
TREE32_MIXED = ["01230123012301230123012301230123", "33333333331000000000000000000001",
                "30321111221333222331213222131102"]
TREE32_WORST_RUN = 2

# Cycle times that the block decks do not simulate. They are the slow budget of the
# architecture (Budgets), and the controller bench needs only their order.
BUDGET = {"precharge_ns": 0.6, "latch_ns": 1.5, "lbl_valid_ns": 3.0}

DELAYS = ["hfmc_ns", "buffer_ns"] + model_bound.arc_names()
ENERGIES = ["hfmc_energy_fj", "tree_energy_fj", "final_energy_fj", "buffer_energy_fj"]
NAMES = list(BUDGET) + DELAYS + ENERGIES

# tree outputs, final adder sums and macv bits at 8 channels
TREE_BITS = 5
SUMS = [f"f{k}" for k in range(1, TREE_BITS + 2)]
BITS = TREE_BITS + 2
BUFFER_INPUTS = ["t0_0"] + SUMS
LEVEL3 = [f"t{tree}_{k}" for tree in range(2) for k in range(TREE_BITS)]

# Arc slots of the subtree: the products that rise in each slot with their stagger steps,
# then each arc as (figure, slot, input, output, output edge). Nets are named as in the flat
# extraction. In slot 3 a level-1 sum that rose on its data falls when the carry arrives.
SUBTREE_SLOTS = [
    [("p0_0", 0)],
    [("p0_0", 0), ("p1_0", 1)],
    [("p0_0", 0), ("p2_0", 1)],
    [("p0_1", 0), ("p0_0", 1), ("p1_0", 2)],
    [("p0_1", 0), ("p0_0", 1), ("p2_0", 2)],
]
SUBTREE_ARCS = [
    ("fa14_first_sum_from_data_ns", 0, "p0_0", "xsub.u0", "rise"),
    ("fa28_sum_from_data_ns", 0, "xsub.u0", "s0", "rise"),
    ("fa14_first_carry_from_data_ns", 1, "p1_0", "xsub.x01_c1", "rise"),
    ("fa14_first_sum_from_carry_ns", 1, "xsub.x01_c1", "xsub.u1", "rise"),
    ("fa28_carry_from_data_ns", 2, "xsub.v0", "xsub.x3_c1", "rise"),
    ("fa28_sum_from_carry_ns", 2, "xsub.x3_c1", "s1", "rise"),
    ("fa14_first_carry_from_carry_ns", 3, "xsub.x01_c1", "xsub.u2", "rise"),
    ("fa14_first_sum_fall_from_carry_ns", 3, "xsub.x01_c1", "xsub.u1", "fall"),
    ("fa28_carry_from_carry_ns", 4, "xsub.x3_c1", "xsub.x3_c2", "rise"),
]

# Arc slots of the last adders and the final adder, driven at the words of both trees
# (a and b for tree 0, c and d for tree 1). Slot 4 raises the low bits, slot 8 carries
# T0 = 18 and T1 = 23 through the whole final adder (MACV 64) and slot 9 gives MACV 32,
# so that every sum bit and its buffer switch in some slot. In slot 3 a last-level sum that
# rose on its data falls when the carry arrives.
LAST_SLOTS = [
    [("a2", 0), ("b2", 0)],
    [("a2", 0)],
    [("a2", 0), ("b2", 1)],
    [("a3", 0), ("a2", 1), ("b2", 2)],
    [("a0", 0), ("a1", 0)],
    [("c0", 0), ("a1", 1)],
    [("c0", 0), ("a1", 0)],
    [("c1", 0), ("c0", 1), ("a1", 1)],
    [("a3", 0), ("a0", 0), ("b3", 0), ("b0", 0), ("c3", 0), ("c2", 0), ("d3", 0), ("d1", 0), ("d0", 0)],
    [("c3", 0), ("d3", 0)],
]
LAST_ARCS = [
    ("fa14_last_carry_from_pair_ns", 0, "a2+b2", "xsum0.c3", "rise"),
    ("fa14_last_sum_from_data_ns", 1, "a2", "t0_2", "rise"),
    ("fa14_last_carry_from_data_ns", 2, "b2", "xsum0.c3", "rise"),
    ("fa14_last_sum_from_carry_ns", 2, "xsum0.c3", "t0_3", "rise"),
    ("fa14_last_carry_from_carry_ns", 3, "xsum0.c3", "t0_4", "rise"),
    ("fa14_last_sum_fall_from_carry_ns", 3, "xsum0.c3", "t0_3", "fall"),
    ("fa28_final_sum_from_data_ns", 1, "t0_2", "f2", "rise"),
    ("fa28_final_carry_from_data_ns", 5, "t0_1", "xfinal.c1", "rise"),
    ("fa28_final_sum_from_carry_ns", 5, "xfinal.c1", "f2", "rise"),
    ("fa28_final_carry_from_pair_ns", 6, "t0_1+t1_0", "xfinal.c1", "rise"),
    ("fa28_final_carry_from_carry_ns", 7, "xfinal.c1", "xfinal.c2", "rise"),
]
WORDS = [f"{side}{k}" for side in "abcd" for k in range(4)]

# final adder nets that the model charges with final_energy_fj: every sum and carry output
FINAL_NETS = SUMS + [f"xfinal.c{k}" for k in range(1, TREE_BITS)]

# Subtree nets that the model charges with tree_energy_fj: every sum and carry output.
TREE_NETS = ["xsub.u0", "xsub.u1", "xsub.u2", "xsub.x01_c1", "xsub.v0", "xsub.v1", "xsub.v2", "xsub.x23_c1",
             "s0", "s1", "s2", "s3", "xsub.x3_c1", "xsub.x3_c2"]

# Model delays within this of each other tie, in ns (the model prints whole ps).
TIE_NS = 0.0005

# Vectors of each mode run on transistors: the model's slowest, ties in order of MACV up to
# this count, then the unit-delay critical vector and the slowest of each scaled ranking.
TIES_RUN = 10

# Slow 1-bit vectors of the transistors, channel 0 first. Their subtree sums carry through
# all four cells of add4_14t, whose sums of bits 1 to 3 rise on their data and fall on the
# carry. The model's rankings do not pick them, so they run beside its picks.
SLOW_1B = ["02213323", "33322030", "23330311", "11123233", "32221330"]

# Each ranking with one arc class scaled times this many of its highest bounds in the model.
SCALES = [0.8, 1.2]
SCALED_TIMED = 20

# 2-bit classes whose bound reaches the best model delay are timed in batches up to a cap,
# and a fixed random sample of classes checks the bound against the model.
BATCH = 5000
TIMED_CAP = 60000
SAMPLE = 3000
SEED = 20

ICARUS_TIMEOUT_S = 120
NGSPICE_TIMEOUT_S = 1200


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


def route_caps(text, where):
    """Route capacitors by net, as written in a circuit file."""
    routes = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or fields[3].lower() != "cparasitic":
            continue
        value = [field for field in fields if field.lower().startswith("c=")]
        if not value:
            raise ModelError(f"{where} route without a value: {line}")
        routes[fields[1].lower()] = value[0][2:]
    return routes


def buffer_devices(text):
    """Ports and the four devices of the macv buffer, as written in macv_buf."""
    body = re.search(r"^\.subckt\s+macv_buf\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise ModelError("macv_buf.sp holds no macv_buf subcircuit")
    ports = body.group(1).split()
    if ports != ["t", "macv", "vddc", "vss"]:
        raise ModelError(f"macv_buf has the ports {' '.join(ports)}, expected t macv vddc vss")
    devices = []
    for line in body.group(2).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].lower().startswith("x") or len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            raise ModelError(f"macv_buf line is not a kit MOS device: {line}")
        devices.append(fields)
    if len(devices) != 4:
        raise ModelError(f"macv_buf has {len(devices)} devices, expected 4")
    return devices


def top_parts(ovecim8_text, buffer_text):
    """Route capacitors by net from ovecim8, and the devices of the macv buffer."""
    routes = route_caps(ovecim8_text, "ovecim8")
    missing = [net for net in LEVEL3 + SUMS if net not in routes]
    if missing:
        raise ModelError(f"ovecim8 has no route capacitor on {', '.join(missing)}")
    return routes, buffer_devices(buffer_text)


def drawn_loads(tree8_caps, subtree_caps):
    """Wire loads of the last level, from the extractions of tree8 and the subtree.

    The subtree outputs carry the level-3 routes (a from the low subtree, b from the
    high one) beyond the subtree's own wire, and add4_14t's carries and sums carry
    their own wires.
    """
    needed = [f"{side}{k}" for side in "ab" for k in range(4)] + [f"xsum_c{k}" for k in range(1, 4)]
    needed += [f"t{k}" for k in range(TREE_BITS)]
    missing = [net for net in needed if net not in tree8_caps]
    missing += [f"subtree4 s{k}" for k in range(4) if f"s{k}" not in subtree_caps]
    if missing:
        raise ModelError(f"the extractions have no wire on {', '.join(missing)}")
    loads = {net: tree8_caps[net] for net in needed}
    for side in "ab":
        for k in range(4):
            route = tree8_caps[f"{side}{k}"] - subtree_caps[f"s{k}"]
            if route < 0:
                raise ModelError(f"tree8 net {side}{k} carries less than the subtree's own s{k}")
            loads[f"route_{side}{k}"] = route
    return loads


def add4_instances(add4_text):
    """The fa14 instances of add4_14t, as written in its circuit file."""
    body = re.search(r"^\.subckt\s+add4_14t\s+([^\n]*)\n(.*?)^\.ends", add4_text, re.S | re.M | re.I)
    if not body:
        raise ModelError("add4_14t.sp holds no add4_14t subcircuit")
    ports = body.group(1).split()
    instances = [line.split("$")[0].split() for line in body.group(2).splitlines()]
    instances = [fields for fields in instances if fields and not fields[0].startswith("*")]
    if len(instances) != 4 or any(fields[-1] != "fa14" for fields in instances):
        raise ModelError("add4_14t is not four fa14 cells")
    return ports, instances


def tree8_include(tree8_caps, subtree_caps, add4_text, ovecim8_text, buffer_text):
    """Subcircuits of the tree routes, the loaded last adder and the macv buffers, for the block decks.

    The bench writes this file into each run, so that the decks follow the extractions,
    add4_14t, ovecim8 and macv_buf.
    """
    routes, devices = top_parts(ovecim8_text, buffer_text)
    loads = drawn_loads(tree8_caps, subtree_caps)
    ports, instances = add4_instances(add4_text)
    farads = lambda value: f"{value * 1e15:.4f}f"
    lines = ["* tree8 parts of the model decks",
             "* Generated by measure/model.py (python3 -m measure.model) in each run, from the extractions",
             "* of tree8 and subtree4, circuits/add4_14t.sp, circuits/ovecim8.sp and circuits/macv_buf.sp; do not edit.",
             ""]

    # subtree outputs to the last adder of the drawn tree8
    lines += [".subckt subtree_routes s0 s1 s2 s3 vss"]
    lines += [f"Xwa{k} s{k} vss cparasitic c={farads(loads[f'route_a{k}'])}" for k in range(4)]
    lines += [".ends subtree_routes", ""]

    # last adder inputs of both trees, each with the whole wire of the drawn tree8
    lines += [".subckt word_wires " + " ".join(WORDS) + " vss"]
    for net in WORDS:
        side = "a" if net[0] in "ac" else "b"
        lines.append(f"Xw{net} {net} vss cparasitic c={farads(loads[side + net[1]])}")
    lines += [".ends word_wires", ""]

    # add4_14t with the carry and sum wires of the drawn tree8
    lines += [".subckt add4_drawn " + " ".join(ports)]
    lines += [" ".join(fields) for fields in instances]
    lines += [f"Xwc{k} c{k} vss cparasitic c={farads(loads[f'xsum_c{k}'])}" for k in range(1, 4)]
    lines += [f"Xws{k} s{k} vss cparasitic c={farads(loads[f't{k}'])}" for k in range(TREE_BITS)]
    lines += [".ends add4_drawn", ""]

    # tree outputs to the final adder and the bit-0 buffer
    lines += [".subckt level3_routes " + " ".join(LEVEL3) + " vss"]
    lines += [f"Xw{net} {net} vss cparasitic c={routes[net]}" for net in LEVEL3]
    lines += [".ends level3_routes", ""]

    # final adder outputs to the buffers
    lines += [".subckt final_routes " + " ".join(SUMS) + " vss"]
    lines += [f"Xw{net} {net} vss cparasitic c={routes[net]}" for net in SUMS]
    lines += [".ends final_routes", ""]

    # buffers, device for device, bit 0 from T0 bit 0
    ports = BUFFER_INPUTS + [f"macv{k}" for k in range(BITS)] + ["vddc", "vss"]
    lines += [".subckt macv_buffers " + " ".join(ports)]
    for bit, source in enumerate(BUFFER_INPUTS):
        rename = {"t": source, "macv": f"macv{bit}", "vddc": "vddc", "vss": "vss"}
        for fields in devices:
            nodes = [rename.get(node, f"{node}{bit}") for node in fields[1:5]]
            lines.append(" ".join([f"{fields[0]}_{bit}"] + nodes + fields[5:]))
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


def vector_text(vector):
    """Digits of a vector as the model testbench reads them, Out0 and Out1 joined by a colon."""
    if isinstance(vector, tuple):
        return ":".join("".join(str(p) for p in word) for word in vector)
    return "".join(str(p) for p in vector)


def vector_drive(vector):
    """Inputs x, the channels whose LBL and LBLB fall, the MACV and the window of a tree vector.

    A 1-bit vector is a list of products with every weight at 1. A 2-bit vector is a pair of
    Out0 and Out1 lists, whose nonzero products in a channel are both its x.
    """
    if not isinstance(vector, tuple):
        return list(vector), [True] * len(vector), [False] * len(vector), sum(vector), TREE_WINDOW_NS
    first, second = vector
    if len(first) != len(second):
        raise ModelError(f"vector {vector_text(vector)} has Out0 and Out1 of different lengths")
    for c, (low, high) in enumerate(zip(first, second)):
        if low and high and low != high:
            raise ModelError(f"channel {c} of {vector_text(vector)} has two different inputs")
    inputs = [max(low, high) for low, high in zip(first, second)]
    return (inputs, [low > 0 for low in first], [high > 0 for high in second], sum(first) + 2 * sum(second),
            PAIR_WINDOW_NS)


def tree_begins(vectors):
    """LBL fall of every tree slot, and the end of the last, in ns."""
    begins = [FALL_NS]
    for vector in vectors:
        begins.append(begins[-1] + vector_drive(vector)[4] + TREE_RESET_NS)
    return begins


def tree_stimulus(vectors):
    drives = [vector_drive(vector) for vector in vectors]
    begins = tree_begins(vectors)
    lines = header("model tree vector stimulus")
    lines.append("* vectors, channel 0 first, 2-bit ones as Out0:Out1: " + ", ".join(map(vector_text, vectors)))
    lines.append("")
    for c in range(8):
        for line, index in (("lbl", 1), ("lblb", 2)):
            points = [(0.0, "{vdd}")]
            for slot, drive in enumerate(drives):
                if drive[index][c]:
                    end = begins[slot] + drive[4]
                    points += [(begins[slot], "{vdd}"), (begins[slot] + EDGE_NS, "0"), (end, "0"),
                               (end + EDGE_NS, "{vdd}")]
            source = pwl(points) if len(points) > 1 else "{vdd}"
            lines += [f"V{line}{c} {line}{c}_in 0 {source}",
                      f"Xdrive_{line}{c} {line}{c} {line}{c}_in bench 0 sg13g2_buf_2",
                      f"Xwire_{line}{c} {line}{c} 0 cparasitic c={LBL_WIRE}"]
        for line, bit in (("gbl", 0), ("gblb", 1)):
            levels = ["0" if (drive[0][c] >> bit) & 1 else "{vdd}" for drive in drives]
            points = [(0.0, levels[0])]
            for slot in range(1, len(vectors)):
                if levels[slot] != levels[slot - 1]:
                    change = begins[slot] - TREE_SETUP_NS
                    points += [(change, levels[slot - 1]), (change + EDGE_NS, levels[slot])]
            source = pwl(points) if len(points) > 1 else levels[0]
            lines += [f"V{line}{c} {line}{c}_in 0 {source}",
                      f"Xdrive_{line}{c} {line}{c} {line}{c}_in bench 0 sg13g2_buf_2",
                      f"Xwire_{line}{c} {line}{c} 0 cparasitic c={GBL_WIRE}"]
        lines.append("")
    lines.append(f".param tstop = {begins[-1]:g}n")
    return "\n".join(lines) + "\n"


def tree32_begins(count):
    """LBL fall of every 32-channel slot, and the end of the last, in ns."""
    return [FALL_NS + slot * (TREE32_WINDOW_NS + TREE32_RESET_NS) for slot in range(count + 1)]


def tree32_stimulus(vectors):
    """Drivers of the 32-channel deck: every LBL falls in every slot, and GBL and GBLB carry x."""
    for vector in vectors:
        if len(vector) != TREE32_CHANNELS or any(p not in (0, 1, 2, 3) for p in vector):
            raise ModelError(f"{vector_text(vector)} is not {TREE32_CHANNELS} products of 0 to 3")
    begins = tree32_begins(len(vectors))
    lines = header("model 32-channel tree vector stimulus")
    lines.append("* vectors, channel 0 first: " + ", ".join(map(vector_text, vectors)))
    lines.append("")
    points = [(0.0, "{vdd}")]
    for begin in begins[:-1]:
        end = begin + TREE32_WINDOW_NS
        points += [(begin, "{vdd}"), (begin + EDGE_NS, "0"), (end, "0"), (end + EDGE_NS, "{vdd}")]
    lines += [f"Vlbl lbl_in 0 {pwl(points)}", ""]
    for c in range(TREE32_CHANNELS):
        lines += [f"Xdrive_lbl{c} lbl{c} lbl_in bench 0 sg13g2_buf_2",
                  f"Xwire_lbl{c} lbl{c} 0 cparasitic c={LBL_WIRE}"]
        for line, bit in (("gbl", 0), ("gblb", 1)):
            levels = ["0" if (vector[c] >> bit) & 1 else "{vdd}" for vector in vectors]
            points = [(0.0, levels[0])]
            for slot in range(1, len(vectors)):
                if levels[slot] != levels[slot - 1]:
                    change = begins[slot] - TREE_SETUP_NS
                    points += [(change, levels[slot - 1]), (change + EDGE_NS, levels[slot])]
            source = pwl(points) if len(points) > 1 else levels[0]
            lines += [f"V{line}{c} {line}{c}_in 0 {source}",
                      f"Xdrive_{line}{c} {line}{c} {line}{c}_in bench 0 sg13g2_buf_2",
                      f"Xwire_{line}{c} {line}{c} 0 cparasitic c={GBL_WIRE}"]
        lines.append("")
    lines.append(f".param tstop = {begins[-1]:g}n")
    return "\n".join(lines) + "\n"


STIMULI = {
    "subtree_arcs_stimulus.inc": subtree_arcs_stimulus,
    "last_arcs_stimulus.inc": last_arcs_stimulus,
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


def prepare(folder, header_path, netlist_path, pdk_root, parts):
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
    (folder / "tree8_parts.inc").write_text(parts)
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


def arcs(waves, supply, arc_list, release_ns=SLOT_NS):
    """Delay of every arc within its slot, from the input's last rise to the output's last edge
    in the arc's direction before the release, in seconds.

    A pair of inputs written "a+b" launches at the later of their rises.
    """
    found = {}
    for figure, slot, source, target, direction in arc_list:
        if direction not in ("rise", "fall"):
            raise ModelError(f"{figure}: {direction!r} is not an output edge")
        begin, _ = slot_window(slot)
        end = begin + release_ns * 1e-9
        launch = None
        for net in source.split("+"):
            rises = wave.crossings(waves["time"], column(waves, f"v({net})"), supply / 2, begin, end, "rise")
            if len(rises) == 0:
                raise ModelError(f"{net} never rose in slot {slot}")
            launch = rises[-1] if launch is None else max(launch, rises[-1])
        arrive = wave.crossings(waves["time"], column(waves, f"v({target})"), supply / 2, launch, end, direction)
        if len(arrive) == 0:
            raise ModelError(f"{target} did not {direction} after {source} in slot {slot}")
        found[figure] = float(arrive[-1] - launch)
    return found


def buffer_delays(waves, supply, slots, release_ns=LAST_RELEASE_NS):
    """Slowest rise or fall of each macv buffer over the slots, from its sum bit, in seconds.

    A bit counts in a slot when it is high at the release. Its last rise before the release
    and its first fall after it are timed, so that a glitch which the buffer filters is skipped.
    """
    time = waves["time"]
    delays = []
    for bit, net in enumerate(BUFFER_INPUTS):
        source, target = column(waves, f"v({net})"), column(waves, f"v(macv{bit})")
        worst = None
        for slot in range(slots):
            begin, end = slot_window(slot)
            release = begin + release_ns * 1e-9
            if float(wave.at(time, source, release)) < supply / 2:
                continue
            for direction, window in (("rise", (begin, release)), ("fall", (release, end))):
                launch = wave.crossings(time, source, supply / 2, *window, direction)
                if len(launch) == 0:
                    raise ModelError(f"{net} did not {direction} in slot {slot}")
                launch = launch[-1] if direction == "rise" else launch[0]
                arrive = wave.crossings(time, target, supply / 2, launch, window[1], direction)
                if len(arrive) == 0:
                    raise ModelError(f"macv{bit} did not {direction} after {net} in slot {slot}")
                delay = float((arrive[-1] if direction == "rise" else arrive[0]) - launch)
                worst = delay if worst is None else max(worst, delay)
        if worst is None:
            raise ModelError(f"{net} never switched, so its buffer is not timed")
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


def final_energy(waves, supply):
    """Supply energy of the final adder per rise of one of its sum or carry outputs."""
    start = FALL_NS * 1e-9
    toggles = rises(waves, [f"v({net})" for net in FINAL_NETS], supply, start)
    if toggles == 0:
        raise ModelError("no final adder net rose")
    return supply_energy(waves, "i(vfinal)", supply, start, waves["time"][-1]) / toggles


def tree_delays(waves, supply, vectors):
    """Latest LBL or LBLB fall to the last macv crossing of each slot, in seconds.

    Each slot must start from reset trees. A slot whose MACV is wrong at the end of its
    window counts the whole window.
    """
    time = waves["time"]
    begins = tree_begins(vectors)
    bits = [column(waves, f"v(macv{k})") for k in range(BITS)]
    delays = []
    for slot, vector in enumerate(vectors):
        _, lbl, lblb, expected, window = vector_drive(vector)
        begin = begins[slot] * 1e-9
        end = begin + window * 1e-9
        before = wave.bits_value([float(wave.at(time, bit, begin)) for bit in bits], supply)
        if before != 0:
            raise ModelError(f"the trees had not reset to 0 before slot {slot} (macv {before})")
        value = wave.bits_value([float(wave.at(time, bit, end)) for bit in bits], supply)
        if value != expected:
            print(f"slot {slot} ({vector_text(vector)}): the trees read {value} at the end of the window, "
                  f"expected {expected}", flush=True)
            delays.append(window * 1e-9)
            continue
        falling = [f"v(lbl{c})" for c in range(len(lbl)) if lbl[c]] + [f"v(lblb{c})" for c in range(len(lblb)) if lblb[c]]
        if not falling:
            raise ModelError(f"slot {slot}: no LBL or LBLB falls")
        launch = max(edge(waves, net, supply, "fall", begin - TREE_SETUP_NS * 1e-9, end) for net in falling)
        last = [wave.crossings(time, bit, supply / 2, launch, end) for bit in bits]
        last = [times[-1] for times in last if len(times)]
        if not last:
            raise ModelError(f"slot {slot}: no macv bit moved after the LBLs fell")
        delays.append(float(max(last)) - launch)
    return delays


def tree32_slots(waves, supply, vectors):
    """MACV at the read time and delay from the latest LBL fall to the last macv crossing of each
    32-channel slot, in seconds, and the longest reset from the end of a window to the last macv
    crossing before the next slot.

    A slot whose MACV is wrong at the end of its window counts the whole window, and one in
    which no macv bit moves (all zeros) has no delay.
    """
    time = waves["time"]
    begins = tree32_begins(len(vectors))
    if time[-1] < begins[-1] * 1e-9 - EDGE_NS * 1e-9:
        raise ModelError(f"the 32-channel run ends at {time[-1] * 1e9:.2f} ns, before its last slot")
    bits = [column(waves, f"v(macv{k})") for k in range(TREE32_BITS)]
    window = TREE32_WINDOW_NS * 1e-9
    values, delays, reset = [], [], 0.0
    for slot, vector in enumerate(vectors):
        begin = begins[slot] * 1e-9
        end = begin + window
        before = wave.bits_value([float(wave.at(time, bit, begin)) for bit in bits], supply)
        if before != 0:
            raise ModelError(f"tree32 had not reset to 0 before slot {slot} (macv {before})")
        value = wave.bits_value([float(wave.at(time, bit, end)) for bit in bits], supply)
        values.append(value)
        falls = [wave.crossings(time, bit, supply / 2, end, begins[slot + 1] * 1e-9) for bit in bits]
        reset = max([reset] + [float(times[-1]) - end for times in falls if len(times)])
        if value != sum(vector):
            print(f"tree32 slot {slot} ({vector_text(vector)}): macv {value}, expected {sum(vector)}", flush=True)
            delays.append(window)
            continue
        launch = max(edge(waves, f"v(lbl{c})", supply, "fall", begin - TREE_SETUP_NS * 1e-9, end)
                     for c in range(TREE32_CHANNELS))
        last = [wave.crossings(time, bit, supply / 2, launch, end) for bit in bits]
        last = [times[-1] for times in last if len(times)]
        delays.append(float(max(last)) - launch if last else None)
    return values, delays, reset


def tree32_figures(vectors, values, delays, model_ns):
    """Wrong MACVs, the all-threes MACV and both maxima of the 32-channel vectors, delays in seconds
    (None where no macv bit moved) and model delays in ns."""
    if not (len(vectors) == len(values) == len(delays) == len(model_ns)):
        raise ModelError(f"{len(vectors)} vectors with {len(values)} MACVs, {len(delays)} delays "
                         f"and {len(model_ns)} model delays")
    threes = [3] * TREE32_CHANNELS
    if threes not in [list(vector) for vector in vectors]:
        raise ModelError("the 32-channel vectors hold no all-threes vector")
    timed = [delay for delay in delays if delay is not None]
    if not timed:
        raise ModelError("no 32-channel vector moved macv")
    transistor_ns = max(timed) * 1e9
    model_max = float(np.max(model_ns))
    return {
        "tree32_wrong_sums": sum(value != sum(vector) for vector, value in zip(vectors, values)),
        "tree32_all_threes": values[[list(vector) for vector in vectors].index(threes)],
        "tree32_delay_ns": transistor_ns,
        "tree32_model_delay_ns": model_max,
        "tree32_error_pct": error_pct(model_max, transistor_ns),
    }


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
              re.findall(r"^vector ([0-3]+(?::[0-3]+)?) macv (\d+) delay_ns ([-+0-9.eE]+)\s*$", text, re.M)]
    if "macv" not in summary and len(delays) != summary["vectors"]:
        raise ModelError(f"the model printed {len(delays)} vector lines for {summary['vectors']:.0f} vectors")
    return summary, delays


def read_known_answers(path=KNOWN_ANSWERS):
    """Known-answer cases as (vector digits, offsets in ps, expected delay in ns).

    A line holds the vector, then no offset or one per channel, then the delay.
    """
    cases = []
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        words = fields[0].split(":")
        channels = len(words[0])
        if (len(words) > 2 or not all(re.fullmatch(r"[0-3]+", word) for word in words)
                or any(len(word) != channels for word in words) or channels < 2 or channels & (channels - 1)):
            raise ModelError(f"{path}:{number}: expected products of a power-of-two channel count, "
                             "or two such words joined by a colon")
        if len(fields) not in (2, channels + 2):
            raise ModelError(f"{path}:{number}: expected the vector, no offset or one per channel in ps, and a delay in ns")
        try:
            offsets = [int(field) for field in fields[1:-1]] or [0] * channels
            expected = float(fields[-1])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable offset or delay") from None
        cases.append((fields[0], offsets, expected))
    if not cases:
        raise ModelError(f"{path} holds no case")
    return cases


def known_answer_delays(folder, cases):
    """Model delays of the known-answer cases with known.params, run at each case's channel count."""
    delays = [None] * len(cases)
    for channels in sorted({len(digits.split(":")[0]) for digits, _, _ in cases}):
        chosen = [index for index, (digits, _, _) in enumerate(cases) if len(digits.split(":")[0]) == channels]
        path = Path(folder) / f"known_vectors_{channels}.txt"
        path.write_text("".join(f"{cases[index][0]} {' '.join(map(str, cases[index][1]))}\n" for index in chosen))
        _, found = model_run(folder, KNOWN_PARAMS, channels, vectors=path)
        if len(found) != len(chosen):
            raise ModelError(f"the model timed {len(found)} of {len(chosen)} known-answer cases at {channels} channels")
        for index, delay in zip(chosen, found):
            delays[index] = delay
    return delays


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


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError("the transistor delay is not positive")
    return abs(model - transistor) / transistor * 100


def class_vectors(first, second, indices, pair):
    """Vectors of the listed classes: product lists in 1-bit mode, (Out0, Out1) pairs in 2-bit mode."""
    if pair:
        return [([int(p) for p in first[index]], [int(p) for p in second[index]]) for index in indices]
    return [[int(p) for p in first[index]] for index in indices]


def time_vectors(folder, params, vectors, name, channels=8):
    """Model delays of the vectors, in ns and in their order."""
    path = Path(folder) / f"{name}.txt"
    path.write_text("".join(vector_text(vector) + "\n" for vector in vectors))
    _, delays = model_run(folder, params, channels, vectors=path)
    if len(delays) != len(vectors):
        raise ModelError(f"the model timed {len(delays)} of {len(vectors)} vectors")
    for vector, (digits, _, _) in zip(vectors, delays):
        if digits != vector_text(vector):
            raise ModelError(f"the model answered {digits} for {vector_text(vector)}")
    return np.array([delay for _, _, delay in delays])


def worst_misses(found_ps, loose, model_ns):
    """Listed classes where the model passes the outcome method: an exact delay off by more than
    half a ps, or a bound that the model exceeds."""
    found_ps, loose, model_ps = np.asarray(found_ps), np.asarray(loose, dtype=bool), np.asarray(model_ns) * 1000
    if not (len(found_ps) == len(loose) == len(model_ps)):
        raise ModelError(f"{len(model_ps)} model delays for {len(found_ps)} listed classes")
    return int(np.count_nonzero(np.where(loose, model_ps > found_ps + 0.5, np.abs(model_ps - found_ps) > 0.5)))


def in_order(delays, macv):
    """Indices from the slowest down, ties to the larger MACV and then to the first."""
    return np.lexsort((np.arange(len(delays)), -macv, -delays))


def rank_mode(folder, params, values, first, second, everything=False):
    """Bound every class of one mode and time in the model each class whose bound reaches the best delay.

    Classes are timed from the highest bound down, in batches, up to TIMED_CAP. A fixed sample
    is timed as well, to check that no bound lies below the model. With everything, every
    class is timed.
    """
    pair = bool(np.any(second))
    bounds = model_bound.class_bound(first, second, values)
    macv = first.sum(axis=1) + 2 * second.sum(axis=1)
    delays = np.full(len(bounds), np.nan)
    label = "2-bit" if pair else "1-bit"

    def measure(indices, name):
        delays[indices] = time_vectors(folder, params, class_vectors(first, second, indices, pair), name)

    if everything:
        measure(np.arange(len(bounds)), f"classes_{label}")
    else:
        sample = np.random.default_rng(SEED).choice(len(bounds), min(SAMPLE, len(bounds)), replace=False)
        measure(np.sort(sample), f"sample_{label}")
    batch = 0
    while True:
        timed = ~np.isnan(delays)
        waiting = model_bound.ranked(bounds, timed, np.nanmax(delays))
        room = TIMED_CAP - int(timed.sum())
        if not len(waiting) or room <= 0:
            break
        batch += 1
        measure(waiting[:min(BATCH, room)], f"ranked_{label}_{batch}")

    timed = ~np.isnan(delays)
    best = float(np.nanmax(delays))
    below = timed & (bounds < delays - TIE_NS)
    order = [index for index in in_order(np.where(timed, delays, -np.inf), macv) if timed[index]]
    ties = [index for index in order if delays[index] >= best - TIE_NS]
    result = {
        "pair": pair, "first": first, "second": second, "bounds": bounds, "macv": macv, "max": best,
        "misses": int(below.sum()), "untimed": model_bound.untimed(bounds, timed, best), "timed": int(timed.sum()),
        "ties": class_vectors(first, second, ties, pair), "tie_count": len(ties),
    }
    print(f"{label}: {len(bounds)} classes, bound up to {bounds.max():.3f} ns, {result['timed']} timed in the model, "
          f"slowest {vector_text(result['ties'][0])} at {best:.3f} ns with {len(ties)} ties, "
          f"{result['untimed']} untimed above it, {result['misses']} bounds below the model", flush=True)
    return result


def scaled_picks(folder, values, mode):
    """The model's slowest vector of each ranking with one arc class scaled, among its highest bounds."""
    label = "2-bit" if mode["pair"] else "1-bit"
    picks = []
    for cell in model_bound.CLASSES:
        for factor in SCALES:
            changed = model_bound.scaled(values, cell, factor)
            path = Path(folder) / f"scaled_{cell}_{factor:g}.params"
            write_params(path, changed, f"{cell} arcs times {factor:g}", "-", "-", "-")
            bounds = model_bound.class_bound(mode["first"], mode["second"], changed)
            top = in_order(bounds, mode["macv"])[:SCALED_TIMED]
            vectors = class_vectors(mode["first"], mode["second"], top, mode["pair"])
            delays = time_vectors(folder, path, vectors, f"scaled_{label}_{cell}_{factor:g}")
            slowest_index = int(in_order(delays, mode["macv"][top])[0])
            picks.append((vectors[slowest_index], f"{cell} times {factor:g}"))
    return picks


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
    tree8_caps = wire_caps(netlist_text, "tree8")
    if not tree8_caps:
        raise ModelError("tree8 is not the extraction of its layout; list it with its layout in the bench's cells")
    print(f"subtree4 and tree8 extracted, {len(caps)} and {len(tree8_caps)} nets with wire capacitance", flush=True)
    parts = tree8_include(tree8_caps, caps, ADD4.read_text(), OVECIM8.read_text(), MACV_BUF.read_text())
    prepare(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], pdk_root, parts)

    # check the model's scheduling on known answers
    cases = read_known_answers()
    misses = known_answer_misses(cases, known_answer_delays(folder, cases))
    for digits, offsets, expected, delay in misses:
        print(f"known answer {digits} at {offsets} ps: model {delay:.3f} ns, expected {expected:.3f} ns")
    wave.figure("known_answer_misses", len(misses))

    # measure the stages
    stages, energies = hfmc_figures(ngspice(folder, "hfmc"), supply)
    stages.update(arcs(ngspice(folder, "subtree_arcs"), supply, SUBTREE_ARCS, SUBTREE_RELEASE_NS))
    waves = ngspice(folder, "last_arcs")
    stages.update(arcs(waves, supply, LAST_ARCS, LAST_RELEASE_NS))
    buffers = buffer_delays(waves, supply, len(LAST_SLOTS))
    for bit, delay in enumerate(buffers):
        wave.figure(f"buffer{bit}_ns", delay * 1e9)
    stages["buffer_ns"] = max(buffers)
    energies["buffer_energy_fj"] = buffer_energy(waves, supply)
    energies["final_energy_fj"] = final_energy(waves, supply)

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

    # rank both modes by the class bound and time the slowest classes in the model
    single = model_search.mirror_classes(model_search.all_vectors(8))
    first, second = model_search.pair_classes(8)
    modes = {
        "1b": rank_mode(folder, params, values, single, np.zeros_like(single), everything=True),
        "2b": rank_mode(folder, params, values, first, second),
    }
    misses = sum(mode["misses"] for mode in modes.values())
    wave.figure("bound_misses", misses)
    for name, mode in modes.items():
        wave.figure(f"model_untimed_{name}", mode["untimed"])
        wave.figure(f"model_timed_{name}", mode["timed"])

    # pick each mode's transistor vectors: model ties, the unit-delay critical vector, scaled rankings
    critical_pair, units, _ = model_search.critical_pair(8)
    critical = {"1b": model_search.critical_vector(8, single)[0], "2b": critical_pair}
    wave.figure("unit_delay_2b", units)
    run_vectors, reasons = [], []
    for name, mode in modes.items():
        picks = [(vector, "model tie") for vector in mode["ties"][:TIES_RUN]]
        picks.append((critical[name], "unit-delay critical"))
        picks += scaled_picks(folder, values, mode)
        if name == "1b":
            picks += [([int(digit) for digit in text], "slow on transistors") for text in SLOW_1B]
        for vector, reason in picks:
            if vector_text(vector) not in [vector_text(listed) for listed in run_vectors]:
                run_vectors.append(vector)
                reasons.append(reason)

    # time them in the model and on transistors
    model_listed = time_vectors(folder, params, run_vectors, "run_vectors")
    (folder / "tree_stimulus.inc").write_text(tree_stimulus(run_vectors))
    transistor = np.array(tree_delays(ngspice(folder, "tree"), supply, run_vectors)) * 1e9
    for vector, reason, model_delay, delay in zip(run_vectors, reasons, model_listed, transistor):
        print(f"vector {vector_text(vector)} ({reason}): model {model_delay:.3f} ns, transistors {delay:.3f} ns",
              flush=True)
    pair = np.array([isinstance(vector, tuple) for vector in run_vectors])
    tied = sum(int(np.sum((pair == (name == "2b")) & (model_listed >= mode["max"] - TIE_NS)))
               for name, mode in modes.items())
    wave.figure("transistor_vectors", len(run_vectors))
    wave.figure("tied_vectors_run", tied)
    for name, suffix, chosen in (("1b", "", ~pair), ("2b", "_2b", pair)):
        transistor_ns = float(transistor[chosen].max())
        wave.figure(f"model_ties{suffix}", modes[name]["tie_count"])
        wave.figure(f"model_delay{suffix}_ns", modes[name]["max"])
        wave.figure(f"transistor_delay{suffix}_ns", transistor_ns)
        wave.figure(f"delay_error{suffix}_pct", error_pct(modes[name]["max"], transistor_ns))

    # build the 32-channel worst case from the outcome sets of each tree8, checked at 8 channels
    check, sizes = model_outcome.worst_case(values, 8, 2)
    print(f"outcome sets at 8 channels: {sizes} outcomes below the top level, slowest {check.delay} ps, "
          f"exhaustive {modes['1b']['max'] * 1000:.1f} ps", flush=True)
    wave.figure("outcome_check_8ch_ps", abs(check.delay - modes["1b"]["max"] * 1000))
    tree_values = model_outcome.without_final(values)
    tree_params = folder / "tree32.params"
    write_params(tree_params, tree_values, f"{env['SIGNOFF_CORNER']} without the final adder",
                 os.environ.get("SIGNOFF_PROCESS", "?"), env["SIGNOFF_VDD"], os.environ.get("SIGNOFF_TEMP", "?"))
    worst, sizes = model_outcome.worst_case(tree_values, TREE32_CHANNELS, 8)
    print(f"outcome sets at 32 channels: {sizes} outcomes below the top level, slowest {worst.delay} ps of a bound "
          f"of {worst.bound} ps, {worst.timed} pairs timed, {worst.bounded} bounded, {worst.unsure} unsure, "
          f"{worst.opened} open", flush=True)
    candidates = [[int(p) for p in vector] for vector in worst.vectors]
    candidate_ns = time_vectors(folder, tree_params, candidates, "worst_32", TREE32_CHANNELS)
    misses = worst_misses(worst.delays, worst.loose, candidate_ns)
    wave.figure("worst_32ch_open", worst.opened + misses)

    # run the model's slowest beside fixed vectors on tree32
    order = in_order(candidate_ns, np.array([sum(vector) for vector in candidates]))
    run32 = [[0] * TREE32_CHANNELS, [3] * TREE32_CHANNELS]
    run32 += [candidates[index] for index in order[:TREE32_WORST_RUN]]
    run32 += [[int(digit) for digit in text] for text in TREE32_MIXED]
    run32 = [vector for index, vector in enumerate(run32) if vector not in run32[:index]]
    model32 = time_vectors(folder, tree_params, run32, "tree32_vectors", TREE32_CHANNELS)
    (folder / "tree32_stimulus.inc").write_text(tree32_stimulus(run32))
    read, delays32, reset32 = tree32_slots(ngspice(folder, "tree32"), supply, run32)
    for vector, model_delay, value, delay in zip(run32, model32, read, delays32):
        shown = "no macv edge" if delay is None else f"transistors {delay * 1e9:.3f} ns"
        print(f"tree32 vector {vector_text(vector)}: macv {value}, model {model_delay:.3f} ns, {shown}", flush=True)
    for name, value in tree32_figures(run32, read, delays32, model32).items():
        wave.figure(name, value)
    wave.figure("tree32_reset_ns", reset32 * 1e9)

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
