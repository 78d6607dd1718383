"""Model bench against the transistor tree."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_search, wave

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "ovecim_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "model_tb.sv"
TREE8 = ROOT / "circuits" / "tree8.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# driver wires of the subtree bench
LBL_WIRE = "25f"
GBL_WIRE = "40f"

# stimulus timing of the block decks, in ns
FALL_NS = 1.0
EDGE_NS = 0.05
STOP_NS = 6.0
SLOT_NS = 6.5
STAGGER_NS = 1.5
ARC_STEP_PS = 5
TREE_STEP_PS = 2

# Cycle times that the block decks do not simulate. They are the slow budget of the
# architecture (Budgets), and the controller bench needs only their order.
BUDGET = {"precharge_ns": 0.6, "latch_ns": 1.5, "lbl_valid_ns": 3.0}

CLASSES = ["fa14_first", "fa28", "fa14_last"]
ARCS = ["sum_from_data", "sum_from_carry", "carry_from_data", "carry_from_pair", "carry_from_carry"]
DELAYS = ["hfmc_ns", "buffer_ns"] + [f"{cell}_{arc}_ns" for cell in CLASSES for arc in ARCS]
ENERGIES = ["hfmc_energy_fj", "tree_energy_fj", "buffer_energy_fj"]
NAMES = list(BUDGET) + DELAYS + ENERGIES

# Arc slots of the subtree: the products that rise in each slot with their stagger steps,
# then each arc as (figure, slot, input, output). Carry nets are named as in the flat
# extraction.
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

# arc slots of the last adder, driven at its word inputs
LAST_SLOTS = [
    [("a2", 0), ("b2", 0)],
    [("a2", 0)],
    [("a2", 0), ("b2", 1)],
    [("a3", 0), ("a2", 1), ("b2", 2)],
]
LAST_ARCS = [
    ("fa14_last_carry_from_pair_ns", 0, "b2", "xsum.c3"),
    ("fa14_last_sum_from_data_ns", 1, "a2", "t2"),
    ("fa14_last_carry_from_data_ns", 2, "b2", "xsum.c3"),
    ("fa14_last_sum_from_carry_ns", 2, "xsum.c3", "t3"),
    ("buffer_ns", 2, "t3", "macv3"),
    ("fa14_last_carry_from_carry_ns", 3, "xsum.c3", "t4"),
]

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
    needed = [f"t{k}" for k in range(5)] + [f"a{k}" for k in range(4)]
    missing = [net for net in needed if net not in routes]
    if missing:
        raise ModelError(f"tree8 has no route capacitor on {', '.join(missing)}")
    return routes, buffer


# deck writing

def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def preamble(title, header, netlist, pdk_root):
    return [title, "",
            f".include {header}",
            f".include {netlist}",
            f".include {Path(pdk_root) / STDCELL}",
            ""]


def channel_lines(channel, product):
    """LBL, GBL and GBLB drivers and the HFMC of one channel, as in the subtree bench."""
    fall = f"{FALL_NS:.3f}n"
    low = f"{FALL_NS + EDGE_NS:.3f}n"
    lbl = f"pwl(0 {{vdd}} {fall} {{vdd}} {low} 0)"
    gbl = "0" if product & 1 else "{vdd}"
    gblb = "0" if product & 2 else "{vdd}"
    c = channel
    return [
        f"* drive channel {c}",
        f"Vlbl{c} lbl{c}_in 0 {lbl}",
        f"Xdrive_lbl{c} lbl{c} lbl{c}_in bench 0 sg13g2_buf_2",
        f"Xwire_lbl{c} lbl{c} 0 cparasitic c={LBL_WIRE}",
        f"Vgbl{c} gbl{c}_in 0 {gbl}",
        f"Xdrive_gbl{c} gbl{c} gbl{c}_in bench 0 sg13g2_buf_2",
        f"Xwire_gbl{c} gbl{c} 0 cparasitic c={GBL_WIRE}",
        f"Vgblb{c} gblb{c}_in 0 {gblb}",
        f"Xdrive_gblb{c} gblb{c} gblb{c}_in bench 0 sg13g2_buf_2",
        f"Xwire_gblb{c} gblb{c} 0 cparasitic c={GBL_WIRE}",
        f"Xmul{c} lbl{c} vmul gbl{c} gblb{c} p{c}_0 p{c}_1 o{c}_0 o{c}_1 vmul 0 hfmc",
        "",
    ]


def control(name, nets, stop_ns=STOP_NS, step_ps=ARC_STEP_PS):
    vectors = " ".join(nets)
    return [
        f".tran {step_ps}p {stop_ns}n",
        "",
        ".control",
        f"save {vectors}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {vectors}",
        ".endc",
        ".end",
    ]


def slot_sources(slots, inputs, invert=False):
    """PWL text of each input: rising at its stagger step within its slot, low again before the next.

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
                    fall = begin + SLOT_NS - 0.5
                    points += [(rise, low), (rise + EDGE_NS, high), (fall, high), (fall + EDGE_NS, low)]
        sources[net] = low if len(points) == 1 else "pwl(" + " ".join(f"{t:.3f}n {v}" for t, v in points) + ")"
    return sources


def slot_stop(slots):
    return FALL_NS + len(slots) * SLOT_NS


def driven_lines(sources, caps=None):
    lines = []
    for net, source in sources.items():
        lines += [f"V{net} {net}_in 0 {source}", f"Xdrive_{net} {net} {net}_in bench 0 sg13g2_buf_2"]
        if caps and caps.get(net):
            lines.append(f"Xwire_{net} {net} 0 cparasitic c={caps[net] * 1e15:.4f}f")
    return lines


def probe(net, flat_names):
    """Waveform name of a net, with subtree carries renamed for a schematic subtree."""
    if not flat_names:
        net = re.sub(r"^xsub\.(x01|x23|x3)_(c\d)$", r"xsub.\1.\2", net)
    return f"v({net})"


def subtree_load(routes):
    lines = ["* load the subtree with the last adder"]
    lines += [f"Xroute{k} s{k} 0 cparasitic c={routes[f'a{k}']}" for k in range(4)]
    lines += ["Vlow low_in 0 0", "Xdrive_low low low_in bench 0 sg13g2_buf_2",
              "Xnext s0 s1 s2 s3 low low low low n0 n1 n2 n3 n4 vload 0 add4_14t", ""]
    return lines


def hfmc_deck(header, netlist, pdk_root, flat_names, routes):
    """Four HFMCs with all products at 3 into the drawn subtree."""
    lines = preamble("model HFMC delay and energies", header, netlist, pdk_root)
    lines += ["* power the drivers, HFMCs, subtree and load",
              "Vbench bench 0 {vdd}", "Vmul vmul 0 {vdd}", "Vtree vtree 0 {vdd}", "Vload vload 0 {vdd}", ""]
    for channel in range(4):
        lines += channel_lines(channel, 3)
    lines += ["* sum in the subtree", "Xsub p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vtree 0 subtree4", ""]
    lines += subtree_load(routes)
    nets = ["v(lbl0)"] + [f"v(p{c}_{b})" for c in range(4) for b in range(2)]
    nets += ["v(xsub.u0)", "v(xsub.u1)", "v(xsub.u2)", "v(xsub.v0)", "v(xsub.v1)", "v(xsub.v2)"]
    nets += [f"v(s{k})" for k in range(4)] + [probe("xsub.x01_c1", flat_names), probe("xsub.x3_c2", flat_names)]
    nets += ["i(vmul)", "i(vtree)"]
    lines += control("hfmc", nets, STOP_NS, TREE_STEP_PS)
    return "\n".join(lines) + "\n"


def subtree_arc_deck(header, netlist, pdk_root, flat_names, routes):
    """The drawn subtree with its HFMCs, one full adder arc after another.

    Every LBL stays low, so each product rises when its GBL or GBLB driver falls.
    """
    lines = preamble("model full adder arcs of the first and second levels", header, netlist, pdk_root)
    lines += ["* power the drivers, HFMCs, subtree and load", "Vbench bench 0 {vdd}", "Vmul vmul 0 {vdd}",
              "Vtree vtree 0 {vdd}", "Vload vload 0 {vdd}", ""]
    products = [f"p{c}_{b}" for c in range(4) for b in range(2)]
    sources = slot_sources(SUBTREE_SLOTS, products, invert=True)
    for c in range(4):
        low = f"pwl(0 {{vdd}} {FALL_NS / 2:.3f}n {{vdd}} {FALL_NS / 2 + EDGE_NS:.3f}n 0)"
        lines += [f"* drive channel {c}",
                  f"Vlbl{c} lbl{c}_in 0 {low}",
                  f"Xdrive_lbl{c} lbl{c} lbl{c}_in bench 0 sg13g2_buf_2",
                  f"Xwire_lbl{c} lbl{c} 0 cparasitic c={LBL_WIRE}"]
        for line, bit in (("gbl", 0), ("gblb", 1)):
            lines += [f"V{line}{c} {line}{c}_in 0 {sources[f'p{c}_{bit}']}",
                      f"Xdrive_{line}{c} {line}{c} {line}{c}_in bench 0 sg13g2_buf_2",
                      f"Xwire_{line}{c} {line}{c} 0 cparasitic c={GBL_WIRE}"]
        lines += [f"Xmul{c} lbl{c} vmul gbl{c} gblb{c} p{c}_0 p{c}_1 o{c}_0 o{c}_1 vmul 0 hfmc", ""]
    lines += ["* sum in the subtree", "Xsub p0_0 p0_1 p1_0 p1_1 p2_0 p2_1 p3_0 p3_1 s0 s1 s2 s3 vtree 0 subtree4", ""]
    lines += subtree_load(routes)
    nets = sorted({probe(net, flat_names) for _, _, a, b in SUBTREE_ARCS for net in (a, b)})
    lines += control("subtree_arcs", nets, slot_stop(SUBTREE_SLOTS))
    return "\n".join(lines) + "\n"


def last_arc_deck(header, netlist, pdk_root, caps, routes, buffers):
    """add4_14t driven at its word inputs, one arc after another, into the macv buffers."""
    lines = preamble("model full adder arcs of the last level and the macv buffer", header, netlist, pdk_root)
    lines += ["* power the drivers, adder, buffers and loads",
              "Vbench bench 0 {vdd}", "Vadd vadd 0 {vdd}", "Vbuf vbuf 0 {vdd}", "", "* drive the words"]
    words = [f"{side}{k}" for side in "ab" for k in range(4)]
    wires = {net: caps.get(f"s{net[1]}", 0.0) + spice_number(routes[f"a{net[1]}"]) for net in words}
    lines += driven_lines(slot_sources(LAST_SLOTS, words), wires) + [""]
    lines += ["* add the two words", "Xsum a0 a1 a2 a3 b0 b1 b2 b3 t0 t1 t2 t3 t4 vadd 0 add4_14t"]
    lines += [f"Xroute{k} t{k} 0 cparasitic c={routes[f't{k}']}" for k in range(5)]
    lines += ["", "* buffer every bit as in tree8"]
    for bit, devices in enumerate(buffers):
        rename = {"vddc": "vbuf", "vss": "0"}
        for fields in devices:
            nets = [rename.get(net.lower(), net) for net in fields[1:5]]
            lines.append(" ".join([fields[0]] + nets + fields[5:]))
        lines.append(f"Xload_macv{bit} load_macv{bit} macv{bit} bench 0 sg13g2_inv_1")
    lines.append("")
    nets = sorted({f"v({net})" for _, _, a, b in LAST_ARCS for net in (a, b)})
    nets += [f"v(macv{k})" for k in range(5) if f"v(macv{k})" not in nets] + ["i(vbuf)"]
    lines += control("last_arcs", nets, slot_stop(LAST_SLOTS))
    return "\n".join(lines) + "\n"


def tree_deck(header, netlist, pdk_root, products):
    """Eight HFMCs into tree8 on the critical vector, macv loaded by inv_1 inputs."""
    lines = preamble("critical vector through the HFMCs and tree8", header, netlist, pdk_root)
    lines += [f".include {TREE8}", "",
              "* power the drivers, HFMCs, and the tree with its buffers",
              "Vbench bench 0 {vdd}", "Vmul vmul 0 {vdd}", "Vtree vtree 0 {vdd}", ""]
    for channel, product in enumerate(products):
        lines += channel_lines(channel, product)
    pins = " ".join(f"p{c}_{b}" for c in range(8) for b in range(2))
    lines += ["* sum in the tree", f"Xtree {pins} macv0 macv1 macv2 macv3 macv4 vtree 0 tree8"]
    lines += [f"Xload_macv{k} load_macv{k} macv{k} bench 0 sg13g2_inv_1" for k in range(5)]
    lines.append("")
    nets = [f"v(lbl{c})" for c in range(8)] + [f"v(macv{k})" for k in range(5)] + ["v(vtree)"]
    lines += control("tree", nets, FALL_NS + 5.0, TREE_STEP_PS)
    return "\n".join(lines) + "\n"


# simulation

def run(command, folder, timeout, what):
    print(f"running {what}", flush=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError(f"{what}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} ran past {timeout} s") from None
    return done


def ngspice(folder, name, deck):
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = run(["ngspice", "-b", str(path)], folder, NGSPICE_TIMEOUT_S, f"ngspice on {path.name}")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).splitlines()
             if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)
             and not re.search(r"warning", line, re.I)]
    if done.returncode != 0 or fatal:
        raise ModelError(f"ngspice failed on {path.name}: {(fatal or ['exit code ' + str(done.returncode)])[0]}")
    return wave.load(folder / f"{name}.dat")


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise ModelError(f"the waveforms have no {name}")
    return waves[key]


def edge(waves, net, supply, direction="rise", start=None):
    """Time of the last crossing of half the supply in one direction."""
    times = wave.crossings(waves["time"], column(waves, net), supply / 2, start, None, direction)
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


def arcs(waves, supply, slots, arc_list, name=lambda net: f"v({net})"):
    """Delay of every arc within its slot, from the input's rise to the output's last rise, in seconds."""
    found = {}
    for figure, slot, source, target in arc_list:
        begin = (FALL_NS + slot * SLOT_NS) * 1e-9
        end = begin + SLOT_NS * 1e-9
        launch = wave.crossings(waves["time"], column(waves, name(source)), supply / 2, begin, end, "rise")
        if len(launch) == 0:
            raise ModelError(f"{source} never rose in slot {slot}")
        arrive = wave.crossings(waves["time"], column(waves, name(target)), supply / 2, launch[-1], end, "rise")
        if len(arrive) == 0:
            raise ModelError(f"{target} did not rise after {source} in slot {slot}")
        found[figure] = float(arrive[-1] - launch[-1])
    return found


def hfmc_figures(waves, supply, flat_names):
    """HFMC delay, and the energy per rising product and per rising subtree net."""
    start = FALL_NS * 1e-9
    stop = waves["time"][-1]
    hfmc = edge(waves, "v(p0_0)", supply, "rise", start) - edge(waves, "v(lbl0)", supply, "fall", start)
    if hfmc <= 0:
        raise ModelError("the product rose before its LBL fell")
    products = rises(waves, [f"v(p{c}_{b})" for c in range(4) for b in range(2)], supply, start)
    tree_nets = [name for name in waves if name.startswith("v(xsub.") or re.fullmatch(r"v\(s\d\)", name)]
    toggles = rises(waves, tree_nets, supply, start)
    if products == 0 or toggles == 0:
        raise ModelError("no product or subtree net rose")
    first = probe("xsub.x01_c1", flat_names)
    second = probe("xsub.x3_c2", flat_names)
    stages = {
        "hfmc_ns": hfmc,
        "fa14_first_carry_from_pair_ns": edge(waves, first, supply, "rise", start)
        - max(edge(waves, "v(p0_0)", supply, "rise", start), edge(waves, "v(p1_0)", supply, "rise", start)),
        "fa28_carry_from_pair_ns": edge(waves, second, supply, "rise", start)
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
    toggles = rises(waves, [f"v(macv{k})" for k in range(5)], supply, start)
    if toggles == 0:
        raise ModelError("no macv bit rose")
    return supply_energy(waves, "i(vbuf)", supply, start, waves["time"][-1]) / toggles


def tree_delay(waves, supply, expected):
    """Latest LBL fall to the last macv crossing, in seconds, after checking the settled sum."""
    start = FALL_NS * 1e-9
    launch = max(edge(waves, f"v(lbl{c})", supply, "fall", start) for c in range(8))
    stop = waves["time"][-1]
    value = wave.bits_value([float(column(waves, f"v(macv{k})")[-1]) for k in range(5)], supply)
    if value != expected:
        raise ModelError(f"the transistor tree settled at {value}, expected {expected}")
    last = [wave.crossings(waves["time"], column(waves, f"v(macv{k})"), supply / 2, launch, stop) for k in range(5)]
    last = [times[-1] for times in last if len(times)]
    if not last:
        raise ModelError("no macv bit moved after the LBL fell")
    return float(max(last)) - launch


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


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    supply = float(env["SIGNOFF_VDD"])
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    netlist_text = Path(netlist).read_text()
    flat_names = extracted_names(netlist_text)
    caps = wire_caps(netlist_text)
    tree8 = TREE8.read_text()
    routes = tree8_parts(tree8, 0)[0]
    buffers = [tree8_parts(tree8, bit)[1] for bit in range(5)]
    print(f"subtree4 {'extracted' if flat_names else 'schematic'}, {len(caps)} nets with wire capacitance", flush=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))

    # search the longest vectors in full adder units
    vectors = model_search.all_vectors(8)
    last, _ = model_search.settle_units(vectors, 8)
    units = last.max(axis=1)
    longest = vectors[units == units.max()]
    classes = model_search.mirror_classes(longest)
    print(f"{len(longest)} vectors in {len(classes)} mirror classes cross {units.max()} full adders", flush=True)
    candidates = folder / "longest.txt"
    candidates.write_text("".join("".join(str(p) for p in vector) + "\n" for vector in classes))

    # measure the stages
    stages, energies = hfmc_figures(ngspice(folder, "hfmc", hfmc_deck(header, netlist, pdk_root, flat_names, routes)),
                                    supply, flat_names)
    deck = subtree_arc_deck(header, netlist, pdk_root, flat_names, routes)
    stages.update(arcs(ngspice(folder, "subtree_arcs", deck), supply, SUBTREE_SLOTS, SUBTREE_ARCS,
                       lambda net: probe(net, flat_names)))
    waves = ngspice(folder, "last_arcs", last_arc_deck(header, netlist, pdk_root, caps, routes, buffers))
    stages.update(arcs(waves, supply, LAST_SLOTS, LAST_ARCS))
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

    # rank the longest vectors by the model's own timing
    summary, delays = model_run(folder, params, 8, vectors=candidates)
    vector, model_ns = slowest(delays)
    print(f"critical vector {vector}", flush=True)

    # time the transistors on the same vector
    waves = ngspice(folder, "tree", tree_deck(header, netlist, pdk_root, vector))
    transistor_ns = tree_delay(waves, supply, sum(vector)) * 1e9
    wave.figure("critical_units", units.max())
    wave.figure("critical_sum", sum(vector))
    wave.figure("model_delay_ns", model_ns)
    wave.figure("transistor_delay_ns", transistor_ns)
    wave.figure("delay_error_pct", error_pct(model_ns, transistor_ns))

    # add all threes at 32 channels
    summary, _ = model_run(folder, params, 32, products=[3] * 32)
    wave.figure("model_energy_32ch_fj", summary["energy_fj"])
    wave.figure("all_threes_32ch", summary["macv"])


if __name__ == "__main__":
    try:
        main()
    except (ModelError, wave.WaveError, model_search.SearchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
