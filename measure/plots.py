"""Datasheet plots."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import bitcell, pattern, wave
from measure.macro import NS, window_integral

MODE_COLOURS = {"idle": "#9e9e9e", "write": "#1f77b4", "read": "#2ca02c", "compute": "#d62728",
                "2-bit compute": "#ff7f0e"}


def mode_name(cycle):
    return "2-bit compute" if cycle.two_bit else cycle.mode


def cycle_energies(data, cycles):
    """Energy drawn from vdd and vddc in each clock cycle, in joules, with the cycle's mode."""
    for name in ("time", "v(clk)", "v(vdd)", "i(vvdd)", "i(vvddc)"):
        if name not in data:
            raise wave.WaveError(f"the waveforms have no column {name}")
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    edges = wave.crossings(time, data["v(clk)"], supply / 2, edge="rise")
    if len(edges) != len(cycles):
        raise wave.WaveError(f"{len(edges)} rising clock edges for {len(cycles)} cycles")
    period = float(np.median(np.diff(edges))) if len(edges) > 1 else pattern.PERIOD_NS * NS
    ends = np.append(edges[1:], edges[-1] + period)
    power = -(data["i(vvdd)"] + data["i(vvddc)"]) * supply
    return [(mode_name(cycle), window_integral(time, power, start, stop))
            for cycle, start, stop in zip(cycles, edges, ends)]


def macv_values(data, supply):
    """MACV read bit by bit at every time point."""
    bits = sorted(key for key in data if key.startswith("v(macv"))
    if not bits:
        raise wave.WaveError("the waveforms have no macv bit")
    return sum((data[key] > supply / 2).astype(int) << bit for bit, key in enumerate(bits))


def plot_settling(plt, data, cycles, out, first=33, count=4):
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    start = pattern.edge_ns(first) * NS
    stop = pattern.edge_ns(first + count) * NS
    inside = (time >= start) & (time <= stop)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for channel in range(pattern.CHANNELS):
        top.plot(time[inside] / NS, data[f"v(xdut.xch{channel}.lbl)"][inside], linewidth=0.8)
    top.plot(time[inside] / NS, data["v(clk)"][inside], color="black", linewidth=1.0, label="clk")
    top.set_ylabel("LBL, clk (V)")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(time[inside] / NS, macv_values(data, supply)[inside], where="post", color="#d62728")
    for index in range(first, first + count):
        cycle = cycles[index]
        if cycle.mode == "compute":
            edge = pattern.edge_ns(index + 1)
            bottom.plot([edge], [cycle.expected_macv(pattern.WEIGHTS)], "ko", markersize=4)
    bottom.set_ylabel("MACV")
    bottom.set_xlabel("time (ns)")
    bottom.set_title("dots: expected MACV at the capturing edge", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_butterfly(plt, sweep, out):
    q, qb = sweep["v(xcell.q)"], sweep["v(xcell.qb)"]
    force_q = bitcell.segment(sweep, 0, 1)
    force_qb = bitcell.segment(sweep, 1, 2)
    lobes = bitcell.lobe_squares(q[force_q], qb[force_q], qb[force_qb], q[force_qb])
    figure, axes = plt.subplots(figsize=(4.2, 4.2))
    axes.plot(q[force_q], qb[force_q], color="#1f77b4", label="qb(q)")
    axes.plot(q[force_qb], qb[force_qb], color="#d62728", label="q(qb)")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.set_title(f"read SNM {min(lobes) * 1e3:.0f} mV (lobes {lobes[0] * 1e3:.0f} and {lobes[1] * 1e3:.0f} mV)",
                   fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_energy(plt, patches, energies, out):
    figure, axes = plt.subplots(figsize=(7, 3))
    for index, (mode, energy) in enumerate(energies):
        axes.bar(index, energy / 1e-12, color=MODE_COLOURS[mode], width=0.8)
    axes.set_ylim(0, 1.25 * max(energy for _, energy in energies) / 1e-12)
    handles = [patches.Patch(color=colour, label=mode) for mode, colour in MODE_COLOURS.items()]
    axes.set_xlabel("cycle of the macro bench pattern")
    axes.set_ylabel("energy per cycle (pJ)")
    axes.legend(handles=handles, fontsize=8, ncol=5, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a sign-off run (build/signoff/ovecim/spec)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--bitcell-run", default="fast_temp_85_vdd_1.08_sample_1",
                        help="run folder of the bitcell bench whose butterfly is drawn")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches as patches
    import matplotlib.pyplot as plt

    cycles = pattern.sequence()
    sources = {
        "slow": args.run / "macro" / "slow" / "macro.dat",
        "typical": args.run / "macro" / "typical" / "macro.dat",
        "bitcell": args.run / "bitcell" / args.bitcell_run / "bitcell.dat",
    }
    for name, path in sources.items():
        if not path.exists():
            sys.exit(f"plots: {path} is missing")

    # draw each plot from its own run
    print("plots: MACV settling at slow", flush=True)
    plot_settling(plt, wave.load(sources["slow"]), cycles, args.out / "macv_settling_slow.png")
    print("plots: read butterfly", flush=True)
    plot_butterfly(plt, bitcell.load_sweep(sources["bitcell"]), args.out / "read_butterfly.png")
    print("plots: energy per cycle at typical", flush=True)
    plot_energy(plt, patches, cycle_energies(wave.load(sources["typical"]), cycles), args.out / "energy_per_cycle.png")


if __name__ == "__main__":
    main()
