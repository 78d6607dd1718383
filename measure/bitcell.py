"""Bitcell margins."""

from pathlib import Path

import numpy as np

from measure.wave import WaveError, figure, run_dir

COLUMNS = ("v-sweep", "v(xcell.q)", "v(xcell.qb)", "v(lbl)", "v(lblb)", "v(vddc)")


def load_sweep(path, columns=COLUMNS):
    """Read the DC sweep that the bench wrote with wrdata into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise WaveError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: the sweep column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def segment(sweep, first, last):
    """Indices of the sweep points with first <= path < last."""
    path = sweep["v-sweep"]
    index = np.nonzero((path >= first - 1e-9) & (path < last - 1e-9))[0]
    if len(index) < 10 or path[index[0]] - first > 0.01 or last - path[index[-1]] > 0.01:
        raise WaveError(f"the sweep does not cover the span from {first} to {last}")
    return index


def lobe_squares(forced_a, out_b, forced_b, out_a):
    """Sides of the largest squares in the two butterfly lobes.

    The first curve is b = f(a) with a forced, the second a = g(b) with b forced.
    Both are rotated by 45 degrees, so that a square's diagonal runs along v at a
    fixed u, and the side is the largest gap in v over the square root of two.
    """
    curves = []
    for x, y in ((forced_a, out_b), (out_a, forced_b)):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if len(x) < 2 or len(x) != len(y) or not np.all(np.isfinite(x) & np.isfinite(y)):
            raise WaveError("a transfer curve is empty, ragged or not finite")
        u = (x - y) / np.sqrt(2)
        v = (x + y) / np.sqrt(2)
        order = np.argsort(u, kind="stable")
        u, v = u[order], v[order]
        keep = np.concatenate(([True], np.diff(u) > 0))
        curves.append((u[keep], v[keep]))

    # compare on the common span of u
    low = max(curves[0][0][0], curves[1][0][0])
    high = min(curves[0][0][-1], curves[1][0][-1])
    if high <= low:
        raise WaveError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, *curves[0]) - np.interp(grid, *curves[1])
    return gap.max() / np.sqrt(2), (-gap).max() / np.sqrt(2)


def read_snm(forced_a, out_b, forced_b, out_a):
    """Static noise margin: the side of the square in the smaller lobe (negative if a lobe is missing)."""
    return min(lobe_squares(forced_a, out_b, forced_b, out_a))


def flip_level(bitline, falling, rising):
    """Bitline level at which the stored high node falls below its partner, swept down from the supply."""
    bitline = np.asarray(bitline, dtype=float)
    difference = np.asarray(falling, dtype=float) - np.asarray(rising, dtype=float)
    if len(bitline) < 2 or len(difference) != len(bitline):
        raise WaveError("a write sweep is empty or ragged")
    if np.any(np.diff(bitline) >= 0):
        raise WaveError("the bitline of a write sweep does not fall")
    if difference[0] <= 0:
        raise WaveError("the cell does not hold the complement of the write at the start of the sweep")
    index = np.nonzero(difference <= 0)[0]
    if len(index) == 0:
        return None
    k = index[0]
    share = difference[k - 1] / (difference[k - 1] - difference[k])
    return bitline[k - 1] + share * (bitline[k] - bitline[k - 1])


def write_margins(sweep):
    """Flip levels of the LBLB side (q = 0 written to 1) and the LBL side (q = 1 written to 0)."""
    side_lblb = segment(sweep, 2, 3)
    side_lbl = segment(sweep, 4, 5.001)
    q, qb = sweep["v(xcell.q)"], sweep["v(xcell.qb)"]
    return (
        flip_level(sweep["v(lblb)"][side_lblb], qb[side_lblb], q[side_lblb]),
        flip_level(sweep["v(lbl)"][side_lbl], q[side_lbl], qb[side_lbl]),
    )


def margins(sweep):
    """Both lobe squares and both write flip levels of one sweep, in volts."""
    q, qb = sweep["v(xcell.q)"], sweep["v(xcell.qb)"]
    force_q = segment(sweep, 0, 1)
    force_qb = segment(sweep, 1, 2)
    lobes = lobe_squares(q[force_q], qb[force_q], qb[force_qb], q[force_qb])
    return lobes, write_margins(sweep)


def main():
    sweep = load_sweep(run_dir() / "bitcell.dat")
    supply = float(np.median(sweep["v(vddc)"]))
    print(f"read the sweep, {len(sweep['v-sweep'])} points at {supply:.3f} V", flush=True)
    lobes, sides = margins(sweep)

    # butterfly from the two half-cell curves
    print(f"lobe squares {lobes[0] * 1e3:.1f} mV and {lobes[1] * 1e3:.1f} mV", flush=True)
    figure("read_snm_mv", min(lobes) * 1e3)

    # write flips on both sides
    for name, level in zip(("lblb", "lbl"), sides):
        if level is None:
            print(f"the {name} side never flipped, so its margin is at most zero", flush=True)
        else:
            print(f"the {name} side flipped at {level * 1e3:.1f} mV", flush=True)
    figure("write_margin_mv", min(0.0 if level is None else level for level in sides) * 1e3)


if __name__ == "__main__":
    main()
