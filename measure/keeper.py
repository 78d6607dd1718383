"""Keeper share of the read current on LBL"""

import sys

import numpy as np

from measure.bitcell import load_sweep as bitcell_sweep, segment
from measure.wave import WaveError, figure, run_dir

IDLE_CELLS = tuple(f"v(xch.xd{pair}.x{half}.q)" for pair in range(8) for half in range(2))[1:]
COLUMNS = ("v-sweep", "v(xch.lbl)", "i(vmeter)", "v(rwl)", "v(xch.lblb)", "v(vddc)", "v(xch.xd0.x0.q)") + IDLE_CELLS
IDLE = (3, 4.001)
READING = (5, 6.001)


def load_sweep(path):
    """Read the keeper bench's DC sweep into a dict of arrays."""
    return bitcell_sweep(path, COLUMNS)


def currents(sweep):
    """LBL levels from half the supply up, with the keeper's and the reading cell's currents there."""
    supply = float(np.median(sweep["v(vddc)"]))
    if not 0.5 < supply < 2.0:
        raise WaveError(f"the supply reads {supply:.3f} V")
    idle = segment(sweep, *IDLE)
    reading = segment(sweep, *READING)
    lbl = sweep["v(xch.lbl)"]
    into = sweep["i(vmeter)"]

    # check the wordline and the stored states
    if np.any(sweep["v(rwl)"][idle] > 0.1 * supply) or np.any(sweep["v(rwl)"][reading] < 0.9 * supply):
        raise WaveError("rwl0 is not low in the idle sweep and high in the reading sweep")
    if np.any(sweep["v(xch.xd0.x0.q)"][idle] > 0.1 * supply):
        raise WaveError("the reading cell does not hold q low before the read")
    if np.any(sweep["v(xch.xd0.x0.q)"][reading] > 0.5 * supply):
        raise WaveError("the reading cell flipped in the read")
    both = np.concatenate((idle, reading))
    for name in IDLE_CELLS:
        if np.any(sweep[name][both] < 0.9 * supply):
            raise WaveError(f"the idle cell {name} does not hold q high")
    if np.any(sweep["v(xch.lblb)"][both] < 0.9 * supply):
        raise WaveError("LBLB is not held high")

    # check that both sweeps span the supply down to half of it
    for part, name in ((idle, "idle"), (reading, "reading")):
        if lbl[part].max() < 0.99 * supply or lbl[part].min() > 0.51 * supply:
            raise WaveError(f"the {name} sweep does not span LBL from the supply to half of it")
    if np.any(np.diff(lbl[idle]) >= 0) or np.any(np.diff(lbl[reading]) <= 0):
        raise WaveError("LBL does not fall in the idle sweep and rise in the reading sweep")

    # The bench pushes current into LBL. With every wordline low it only takes
    # the keeper's current, and raising rwl0 adds the cell's.
    level = lbl[reading]
    keep = (level >= 0.5 * supply - 1e-9) & (level <= supply + 1e-9)
    level = level[keep]
    idle_into = np.interp(level, lbl[idle][::-1], into[idle][::-1])
    keeper = -idle_into
    cell = into[reading][keep] - idle_into
    if np.any(cell <= 0):
        raise WaveError(f"the reading cell draws no current with LBL at {level[cell <= 0][0]:.3f} V")
    return supply, level, keeper, cell


def worst_share(level, keeper, cell):
    """(share, LBL level) where the keeper's share of the read current peaks."""
    share = keeper / cell
    index = int(np.argmax(share))
    return float(share[index]), float(level[index])


def main():
    sweep = load_sweep(run_dir() / "keeper.dat")
    print(f"read the sweep, {len(sweep['v-sweep'])} points", flush=True)
    supply, level, keeper, cell = currents(sweep)
    share, where = worst_share(level, keeper, cell)
    half = int(np.argmin(np.abs(level - supply / 2)))
    index = int(np.argmin(np.abs(level - where)))
    print(f"read current {cell[half] * 1e6:.2f} uA at half the supply, keeper {keeper[half] * 1e6:.3f} uA", flush=True)
    print(f"keeper {keeper[index] * 1e6:.3f} uA against {cell[index] * 1e6:.2f} uA with LBL at {where:.3f} V", flush=True)
    figure("keeper_share_pct", share * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
