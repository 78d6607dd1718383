"""Precharge margin after the wordlines."""

import numpy as np

from measure import wave

LINE_LEVEL = 0.1
PS = 1e-12


class PrechargeError(ValueError):
    pass


def _checked(time, lines, pchb, replica, edges, supply):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise PrechargeError("time is not a rising series of at least two points")
    if not lines:
        raise PrechargeError("no wordline waveform was given")

    def series(name, signal):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise PrechargeError(f"{name} does not match the time points")
        return signal

    waves = [series(name, signal) for name, signal in lines.items()]
    pchb, replica = series("pchb", pchb), series("replica", replica)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0 or np.any(np.diff(edges) <= 0):
        raise PrechargeError("the clock edges are missing or not rising")
    if edges[0] < time[0] or edges[-1] >= time[-1]:
        raise PrechargeError("a clock edge lies outside the waveform")
    if not np.isfinite(supply) or not 0.5 < supply < 2.0:
        raise PrechargeError(f"supply of {supply} V is not plausible")
    return time, waves, pchb, replica, edges


def margins(time, lines, pchb, replica, edges, supply):
    """Worst pchb margin and replica lag over the cycles that start at the given clock edges.

    In each cycle the margin runs from the last line of lines to fall through 10% of the supply
    to pchb's first fall through half of it, and the lag from that line to the replica's first
    fall through 10%. A line still above 10% when pchb falls gives a negative margin, and a cycle
    in which pchb, the replica or a line never falls counts as the whole cycle, negative. Returns
    a dict with pchb_margin_ps, replica_lag_ps and the index of the cycle of each.
    """
    time, waves, pchb, replica, edges = _checked(time, lines, pchb, replica, edges, supply)
    low, half = LINE_LEVEL * supply, supply / 2
    period = float(np.median(np.diff(edges))) if len(edges) > 1 else time[-1] - edges[0]
    ends = np.minimum(np.append(edges[1:], edges[-1] + period), time[-1])

    worst = {}

    def keep(name, value, index):
        if name not in worst or value < worst[name][0]:
            worst[name] = (value, index)

    for index, (start, stop) in enumerate(zip(edges, ends)):
        whole = -(stop - start) / PS

        # find the precharge
        falls = wave.crossings(time, pchb, half, start, stop, "fall")
        if len(falls) == 0:
            keep("pchb_margin_ps", whole, index)
            continue
        precharge = falls[0]

        # find the last line down
        last, stuck = None, False
        for signal in waves:
            if wave.at(time, signal, precharge) > low:
                later = wave.crossings(time, signal, low, precharge, stop, "fall")
                if len(later) == 0:
                    stuck = True
                    break
                down = later[0]
            else:
                earlier = wave.crossings(time, signal, low, start, precharge, "fall")
                if len(earlier) == 0:
                    continue
                down = earlier[-1]
            last = down if last is None else max(last, down)
        if stuck:
            keep("pchb_margin_ps", whole, index)
            keep("replica_lag_ps", whole, index)
            continue
        if last is None:
            continue
        keep("pchb_margin_ps", (precharge - last) / PS, index)

        # time the replica against that line
        replica_falls = wave.crossings(time, replica, low, start, stop, "fall")
        lag = (replica_falls[0] - last) / PS if len(replica_falls) else whole
        keep("replica_lag_ps", lag, index)

    if "pchb_margin_ps" not in worst:
        raise PrechargeError("no wordline fell in any cycle")
    result = {}
    for name, (value, index) in worst.items():
        result[name] = value
        result[name.replace("_ps", "_cycle")] = index
    return result


def figures(data, prefix=""):
    """pchb_margin_ps and replica_lag_ps from a bench's waveforms, with notes, for the row driver
    and phase generator whose nets carry the prefix (xdut. in the macro)."""
    lines = [f"v({prefix}wl{row})" for row in range(16)] + [f"v({prefix}rwl{row})" for row in range(16)]
    lines.append(f"v({prefix}hwl)")
    pchb, replica = f"v({prefix}pchb)", f"v({prefix}xphase.rep)"
    absent = [name for name in lines + [pchb, replica, "time", "v(clk)", "v(vdd)"] if name not in data]
    if absent:
        raise PrechargeError(f"waveforms missing: {', '.join(absent)}")
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    edges = wave.crossings(time, data["v(clk)"], supply / 2, edge="rise")
    found = margins(time, {name: data[name] for name in lines}, data[pchb], data[replica], edges, supply)
    for name in ("pchb_margin", "replica_lag"):
        if f"{name}_cycle" in found:
            print(f"smallest {name.replace('_', ' ')} in cycle {found[f'{name}_cycle']}", flush=True)
    result = {"pchb_margin_ps": found["pchb_margin_ps"]}
    notes = []
    if "replica_lag_ps" in found:
        result["replica_lag_ps"] = found["replica_lag_ps"]
    else:
        notes.append("no cycle timed the replica, because pchb never fell after a line")
    return result, notes
