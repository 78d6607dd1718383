"""Write fight level of the local bitlines"""

import sys

import numpy as np

from measure.wave import WaveError, at, figure, load, run_dir

SIDES = (
    ("lbl", "v(xcha.lbl)", "v(xcha.lblb)", "v(xcha.xd0.x0.q)", "v(gbla)"),
    ("lblb", "v(xchb.lblb)", "v(xchb.lbl)", "v(xchb.xd0.x0.qb)", "v(gblbb)"),
)
SETTLE_NS = 0.5
SETTLED_MV = 0.2


def side_level(data, low, high, node, driven):
    """Settled line, old high node and GBL levels of one side in volts, after checking the write went the right way."""
    for name in (low, high, node, driven, "v(vdd)"):
        if name not in data:
            raise WaveError(f"the waveform has no {name}")
    time = data["time"]
    end = time[-1]
    if end - time[0] < 2 * SETTLE_NS * 1e-9:
        raise WaveError("the waveform is too short to show a settled level")
    supply = float(np.median(data["v(vdd)"]))
    if not 0.5 < supply < 2.0:
        raise WaveError(f"the supply reads {supply:.3f} V")

    # check that the written line is low and its partner high
    level, before = at(time, data[low], [end, end - SETTLE_NS * 1e-9])
    partner = at(time, data[high], end)
    if level > 0.1 * supply:
        raise WaveError(f"the written line {low} ends at {level:.3f} V, not low")
    if partner < 0.9 * supply:
        raise WaveError(f"the other line {high} ends at {partner:.3f} V, not high")

    # check that the held cell still drives its old high node above the line
    held = at(time, data[node], end)
    if held < level:
        raise WaveError(f"the old high node {node} is below the line, so the cell does not fight")
    if abs(level - before) > SETTLED_MV * 1e-3:
        raise WaveError(f"{low} moved {(level - before) * 1e3:.2f} mV in the last {SETTLE_NS} ns")

    # check that the GBL lies between the line and ground
    gbl = at(time, data[driven], end)
    if not -1e-4 < gbl <= level:
        raise WaveError(f"{driven} ends at {gbl * 1e3:.2f} mV, outside 0 to {level * 1e3:.2f} mV")
    return float(level), float(held), float(gbl)


def fight_levels(data):
    """{side: (line level, old high node, GBL level)} in volts for both sides."""
    return {side: side_level(data, *names) for side, *names in SIDES}


def main():
    data = load(run_dir() / "fight.dat")
    print(f"read {len(data['time'])} points up to {data['time'][-1] * 1e9:.2f} ns", flush=True)
    levels = fight_levels(data)
    for side, (level, held, gbl) in levels.items():
        print(f"the {side} side holds {level * 1e3:.2f} mV with the old high node at {held * 1e3:.1f} mV", flush=True)
        print(f"  {(level - gbl) * 1e3:.2f} mV across the HWL switch and {gbl * 1e3:.2f} mV across the GBL driver", flush=True)
    figure("write_fight_mv", max(level for level, _, _ in levels.values()) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
