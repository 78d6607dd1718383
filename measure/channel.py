"""Figures of the channel bench from its saved waveforms."""

import sys

from measure import macro, pattern, wave


def figures(data):
    """Wrong products and reads, and the slowest bitline, of one channel."""
    found, missing = macro.analyse(data, pattern.channel_sequence(), pattern.CHANNEL_WEIGHTS,
                                   channels=1, bitline="v(xch.lbl)")
    if "lbl_valid_ns" not in found:
        raise macro.MacroError("no 1-weight bitline fell in a compute")
    result = {"wrong_products": found["wrong_macv"] + found["wrong_reads"], "lbl_valid_ns": found["lbl_valid_ns"]}
    return result, missing


def main():
    folder = wave.run_dir()
    print(f"reading {folder / 'channel.dat'}", flush=True)
    result, missing = figures(wave.load(folder / "channel.dat"))
    for problem in missing:
        print(f"note: {problem}", flush=True)
    for name, value in result.items():
        wave.figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (wave.WaveError, macro.MacroError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
