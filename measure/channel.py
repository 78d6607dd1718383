"""Channel bench figures."""

import sys

import numpy as np

from measure import macro, pattern, precharge, wave

LINES = [f"v(wl{row})" for row in range(16)] + [f"v(rwl{row})" for row in range(16)] + ["v(hwl)"]
PCHB = "v(pchb)"
REPLICA = "v(xphase.rep)"


def precharge_figures(data):
    """Worst pchb margin after the 33 lines, and the replica's lag behind the last of them."""
    absent = [name for name in LINES + [PCHB, REPLICA] if name not in data]
    if absent:
        raise macro.MacroError(f"waveforms missing: {', '.join(absent)}")
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    edges = wave.crossings(time, data["v(clk)"], supply / 2, edge="rise")
    try:
        found = precharge.margins(time, {name: data[name] for name in LINES}, data[PCHB], data[REPLICA],
                                  edges, supply)
    except precharge.PrechargeError as error:
        raise macro.MacroError(f"pchb margin: {error}") from None
    for name in ("pchb_margin", "replica_lag"):
        if f"{name}_cycle" in found:
            print(f"smallest {name.replace('_', ' ')} in cycle {found[f'{name}_cycle']}", flush=True)
    return found


def figures(data):
    """Wrong products and reads, the slowest bitline and the pchb margin of one channel."""
    found, missing = macro.analyse(data, pattern.channel_sequence(), pattern.CHANNEL_WEIGHTS,
                                   channels=1, bitline="v(xch.lbl)", bitline_b="v(xch.lblb)", pins=None,
                                   buses=(("macv", 1), ("macw", 2)),
                                   standby_ns=pattern.CHANNEL_STANDBY_NS)
    if "lbl_valid_ns" not in found:
        raise macro.MacroError("no bitline of a 1-weight fell in a compute")
    result = {"wrong_products": found["wrong_macv"] + found["wrong_reads"], "lbl_valid_ns": found["lbl_valid_ns"]}

    # time the precharge against the lines
    margins = precharge_figures(data)
    result["pchb_margin_ps"] = margins["pchb_margin_ps"]
    if "replica_lag_ps" in margins:
        result["replica_lag_ps"] = margins["replica_lag_ps"]
    else:
        missing.append("no cycle timed the replica, because pchb never fell after a line")
    return result, missing


def main():
    return macro.report("channel.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
