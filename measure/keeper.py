"""Keeper share of the read current on LBL and LBLB"""

import sys

import numpy as np

from measure.bitcell import load_sweep as bitcell_sweep, segment
from measure.wave import WaveError, figure, run_dir

CELLS = tuple(f"v(xch.xd{pair}.x{half}.q)" for pair in range(8) for half in range(2))
COLUMNS = ("v-sweep", "v(xch.lbl)", "i(vmeter)", "v(rwl)", "v(xch.lblb)", "i(vmeterb)", "v(wl1)", "v(vddc)") + CELLS

# Row 0 reads LBL through its rwl gate with q low, and row 1 reads LBLB through
# its wl gate with qb low (q high). Every other cell holds the state that keeps
# it off the swept line. Each side is its own sweep of the same sample.
IDLE = (3, 4.001)
READING = (5, 6.001)
SIDES = {
    "lbl": {
        "file": "keeper.dat",
        "line": "v(xch.lbl)", "meter": "i(vmeter)", "word": "v(rwl)", "other_word": "v(wl1)",
        "other_line": "v(xch.lblb)", "reader": "v(xch.xd0.x0.q)", "reader_q": "low",
    },
    "lblb": {
        "file": "keeper_lblb.dat",
        "line": "v(xch.lblb)", "meter": "i(vmeterb)", "word": "v(wl1)", "other_word": "v(rwl)",
        "other_line": "v(xch.lbl)", "reader": "v(xch.xd0.x1.q)", "reader_q": "high",
    },
}


def load_sweep(path):
    """Read the keeper bench's DC sweep into a dict of arrays."""
    return bitcell_sweep(path, COLUMNS)


def holds(level, state, supply, margin):
    """True where a cell's q is at its stored state, within margin of the supply."""
    return level < margin * supply if state == "low" else level > (1 - margin) * supply


def currents(sweep, side="lbl"):
    """Line levels from half the supply up, with the keeper's and the reading cell's currents there."""
    if side not in SIDES:
        raise WaveError(f"no bitline side {side}")
    setup = SIDES[side]
    supply = float(np.median(sweep["v(vddc)"]))
    if not 0.5 < supply < 2.0:
        raise WaveError(f"the supply reads {supply:.3f} V")
    idle = segment(sweep, *IDLE)
    reading = segment(sweep, *READING)
    both = np.concatenate((idle, reading))
    line = sweep[setup["line"]]
    into = sweep[setup["meter"]]
    name = side.upper()

    # check the wordlines and the stored states
    word = sweep[setup["word"]]
    if np.any(word[idle] > 0.1 * supply) or np.any(word[reading] < 0.9 * supply):
        raise WaveError(f"the reading wordline of {name} is not low in the idle sweep and high in the reading sweep")
    if np.any(sweep[setup["other_word"]][both] > 0.1 * supply):
        raise WaveError(f"the other side's wordline is not low while {name} is swept")
    reader = sweep[setup["reader"]]
    if not np.all(holds(reader[idle], setup["reader_q"], supply, 0.1)):
        raise WaveError(f"the reading cell of {name} does not hold its state before the read")
    if not np.all(holds(reader[reading], setup["reader_q"], supply, 0.5)):
        raise WaveError(f"the reading cell of {name} flipped in the read")
    idle_state = "high" if setup["reader_q"] == "low" else "low"
    for cell in CELLS:
        if cell != setup["reader"] and not np.all(holds(sweep[cell][both], idle_state, supply, 0.1)):
            raise WaveError(f"the idle cell {cell} does not hold q {idle_state} while {name} is swept")
    if np.any(sweep[setup["other_line"]][both] < 0.9 * supply):
        raise WaveError(f"the other local line is not held high while {name} is swept")

    # check that both sweeps span the supply down to half of it
    for part, label in ((idle, "idle"), (reading, "reading")):
        if line[part].max() < 0.99 * supply or line[part].min() > 0.51 * supply:
            raise WaveError(f"the {label} sweep does not span {name} from the supply to half of it")
    if np.any(np.diff(line[idle]) >= 0) or np.any(np.diff(line[reading]) <= 0):
        raise WaveError(f"{name} does not fall in the idle sweep and rise in the reading sweep")

    # The bench pushes current into the line. With every wordline low it only
    # takes the keeper's current, and raising the reading wordline adds the cell's.
    level = line[reading]
    keep = (level >= 0.5 * supply - 1e-9) & (level <= supply + 1e-9)
    level = level[keep]
    idle_into = np.interp(level, line[idle][::-1], into[idle][::-1])
    keeper = -idle_into
    cell = into[reading][keep] - idle_into
    if np.any(cell <= 0):
        raise WaveError(f"the reading cell of {name} draws no current at {level[cell <= 0][0]:.3f} V")
    return supply, level, keeper, cell


def worst_share(level, keeper, cell):
    """(share, level) where the keeper's share of the read current peaks."""
    share = keeper / cell
    index = int(np.argmax(share))
    return float(share[index]), float(level[index])


def main():
    shares = {}
    for side, setup in SIDES.items():
        sweep = load_sweep(run_dir() / setup["file"])
        print(f"read the {side.upper()} sweep, {len(sweep['v-sweep'])} points", flush=True)
        supply, level, keeper, cell = currents(sweep, side)
        share, where = worst_share(level, keeper, cell)
        half = int(np.argmin(np.abs(level - supply / 2)))
        index = int(np.argmin(np.abs(level - where)))
        name = side.upper()
        print(f"{name}: read current {cell[half] * 1e6:.2f} uA at half the supply, keeper {keeper[half] * 1e6:.3f} uA",
              flush=True)
        print(f"{name}: keeper {keeper[index] * 1e6:.3f} uA against {cell[index] * 1e6:.2f} uA at {where:.3f} V",
              flush=True)
        figure(f"read_{side}_ua", cell[half] * 1e6)
        figure(f"keeper_share_{side}_pct", share * 100)
        shares[side] = share
    figure("keeper_share_pct", max(shares.values()) * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
