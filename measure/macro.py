"""Macro bench figures."""

import sys

import numpy as np

from measure import pattern, precharge, wave

SETUP_NS = 0.5
NS = 1e-9
STANDBY_WINDOW_NS = 10.0
SETTLED = 0.05


class MacroError(RuntimeError):
    pass


def window_integral(time, signal, start, stop):
    """Integral of the signal over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def bus_value(data, prefix, width, when, supply):
    levels = [wave.at(data["time"], data[f"v({prefix}{bit})"], when) for bit in range(width)]
    return wave.bits_value(levels, supply)


def standby(time, current, start, stop):
    """Mean current over [start, stop], and its change from the first to the last fifth as a share of it."""
    mean = window_integral(time, current, start, stop) / (stop - start)
    fifth = (stop - start) / 5
    first = window_integral(time, current, start, start + fifth) / fifth
    last = window_integral(time, current, stop - fifth, stop) / fifth
    if mean <= 0:
        return mean, float("inf")
    return mean, abs(last - first) / mean


def analyse(data, cycles, weights, channels=pattern.CHANNELS, standby_ns=pattern.STANDBY_NS,
            bitline="v(xdut.xch{channel}.lbl)", bitline_b="v(xdut.xch{channel}.lblb)", pins="i(vbench)",
            buses=(("macv", 1),)):
    """Every figure of the macro bench, as a dict, from waveforms and the cycle list that drove them.

    The result of a compute is the sum of each bus in buses times its weight: macv alone for the
    macro, the two product pairs of one HFMC for the channel bench. A standby_ns of 0 asks for no
    standby window, and then no standby figure is printed.
    """
    required = ["time", "v(clk)", "v(vdd)", "i(vvdd)", "i(vvddc)"] + ([pins] if pins else [])
    required += [f"v(q{bit})" for bit in range(channels)]
    required += [bitline.format(channel=channel) for channel in range(channels)]
    if any(cycle.two_bit for cycle in cycles):
        required += [bitline_b.format(channel=channel) for channel in range(channels)]
    absent = [name for name in required if name not in data]
    if absent:
        raise MacroError(f"waveforms missing: {', '.join(absent)}")
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    if not 0.5 < supply < 2.0:
        raise MacroError(f"supply of {supply:.3g} V is not plausible")
    half = supply / 2
    widths = {prefix: len([key for key in data if key.startswith(f"v({prefix}")]) for prefix, _ in buses}
    for prefix, count in widths.items():
        if count == 0:
            raise MacroError(f"no {prefix} waveform was saved")
    outputs = [f"v({prefix}{bit})" for prefix, _ in buses for bit in range(widths[prefix])]

    def result(when):
        return sum(scale * bus_value(data, prefix, widths[prefix], when, supply) for prefix, scale in buses)

    # find the clock edges at the pin
    edges = wave.crossings(time, data["v(clk)"], half, edge="rise")
    if len(edges) != len(cycles):
        raise MacroError(f"{len(edges)} rising clock edges for {len(cycles)} cycles")
    period = float(np.median(np.diff(edges))) if len(edges) > 1 else pattern.PERIOD_NS * NS
    ends = np.append(edges[1:], edges[-1] + period)
    if time[-1] < ends[-1] + 0.999 * (standby_ns or 0.0) * NS:
        raise MacroError("the waveform ends before the last cycle or its standby window does")

    figures = {"wrong_macv": 0, "wrong_reads": 0}
    delays, valid, holds = [], [], []
    energies = {False: [], True: []}
    vdd_energies, pin_energies = [], []
    missing = []
    power = -(data["i(vvdd)"] + data["i(vvddc)"]) * supply
    vdd_power = -data["i(vvdd)"] * supply
    pin_power = -data[pins] * supply if pins else None

    for index, cycle in enumerate(cycles):
        start, stop = edges[index], ends[index]
        sample = stop - SETUP_NS * NS
        slot = stop - start

        if cycle.mode == "compute":
            expected = cycle.expected_macv(weights)
            value = result(sample)
            figures["wrong_macv"] += int(value != expected)
            if all(x == 3 for x in cycle.inputs) \
                    and all(cycle.weight_bits(weights, channel) == (1, int(cycle.two_bit))
                            for channel in range(channels)):
                figures.setdefault("all_threes_2b_macv" if cycle.two_bit else "all_threes_macv", value)

            # keep the periphery and pin figures to 1-bit computes, the scope of their budget
            energies[cycle.two_bit].append(window_integral(time, power, start, stop))
            if not cycle.two_bit:
                vdd_energies.append(window_integral(time, vdd_power, start, stop))
                if pins:
                    pin_energies.append(window_integral(time, pin_power, start, stop))

            # Search the hold from the setup point, because a bit that moves inside the
            # setup window is as unsafe as one that moves after the capture edge.
            if index + 1 < len(cycles):
                following = [wave.crossings(time, data[output], half, sample, ends[index + 1]) for output in outputs]
                following = [times[0] for times in following if len(times)]
                if following:
                    holds.append(min(following) - stop)

            # find the bitlines of the 1-weights: LBL where w0 is 1, and in a 2-bit compute LBLB where w1 is 1
            lines = []
            for channel in range(channels):
                w0, w1 = cycle.weight_bits(weights, channel)
                if cycle.inputs[channel] and w0:
                    lines.append(("LBL", channel, bitline))
                if cycle.inputs[channel] and w1:
                    lines.append(("LBLB", channel, bitline_b))
            if not lines:
                continue

            # time the slowest of them, and take the whole cycle for one that never falls
            falls = []
            for name, channel, line in lines:
                crossing = wave.crossings(time, data[line.format(channel=channel)], half, start, stop, "fall")
                if len(crossing) == 0:
                    missing.append(f"{name} of channel {channel} never fell in cycle {index}")
                    break
                falls.append(crossing[0])
            if len(falls) != len(lines):
                valid.append(slot)
                delays.append(slot)
                continue
            valid.append(max(falls) - start)

            # time the sum to the last crossing of any bit before the capture edge, and take
            # the whole slot for a sum that is wrong there or never moved
            settles = [wave.crossings(time, data[output], half, start, stop) for output in outputs]
            settles = [times[-1] for times in settles if len(times)]
            captured = result(stop)
            if captured != expected:
                missing.append(f"macv is {captured} at the capture edge of cycle {index}, not {expected}")
                delays.append(slot)
            elif not settles:
                missing.append(f"no settled macv in cycle {index}")
                delays.append(slot)
            else:
                delays.append(max(settles) - max(falls))

        elif cycle.mode == "read":
            # q must hold through the next cycle unless that cycle reads again
            expected = weights[cycle.row]
            last = index + 1 if index + 1 < len(cycles) and cycles[index + 1].mode != "read" else index
            for capture in range(index, last + 1):
                value = bus_value(data, "q", channels, ends[capture] - SETUP_NS * NS, supply)
                figures["wrong_reads"] += bin(value ^ expected).count("1")

    # average the energy over every compute of both modes
    if not energies[False]:
        raise MacroError("the pattern holds no 1-bit compute cycle")
    figures["energy_pj"] = float(np.mean(energies[False] + energies[True])) / 1e-12
    figures["energy_1b_pj"] = float(np.mean(energies[False])) / 1e-12
    if energies[True]:
        figures["energy_2b_pj"] = float(np.mean(energies[True])) / 1e-12
    figures["energy_vdd_pj"] = float(np.mean(vdd_energies)) / 1e-12
    if pins:
        figures["pin_drive_pj"] = float(np.mean(pin_energies)) / 1e-12
    if delays:
        figures["lbl_to_macv_ns"] = max(delays) / NS

    # average both supplies over the end of the stopped-clock time, once the recharge has settled
    if standby_ns:
        standby_stop = min(time[-1], ends[-1] + standby_ns * NS)
        standby_start = standby_stop - min(STANDBY_WINDOW_NS, standby_ns) * NS
        currents, settled = {}, True
        for name, column in (("standby_ua", "i(vvddc)"), ("standby_vdd_ua", "i(vvdd)")):
            mean, change = standby(time, -data[column], standby_start, standby_stop)
            if change > SETTLED:
                missing.append(f"{column} changes by {change:.1%} across the standby window, so it has not settled")
                settled = False
            currents[name] = mean / 1e-6
        if settled:
            figures.update(currents)
            figures["standby_total_ua"] = currents["standby_ua"] + currents["standby_vdd_ua"]

    if holds:
        figures["macv_hold_ns"] = min(holds) / NS
    if valid:
        figures["lbl_valid_ns"] = max(valid) / NS
    return figures, missing


def report(filename, figures_of):
    """Read a waveform file of the current run, print its notes and figures, and exit as a bench script."""
    try:
        folder = wave.run_dir()
        print(f"reading {folder / filename}", flush=True)
        figures, missing = figures_of(wave.load(folder / filename))
    except (wave.WaveError, MacroError, precharge.PrechargeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in missing:
        print(f"note: {problem}", flush=True)
    for name, value in figures.items():
        wave.figure(name, value)
    return 0


def figures(data):
    """Every figure of the macro bench, with the pchb margin after the macro's own wordlines."""
    found, missing = analyse(data, pattern.sequence(), pattern.WEIGHTS)
    margins, notes = precharge.figures(data, "xdut.")
    found.update(margins)
    return found, missing + notes


def main():
    return report("macro.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
