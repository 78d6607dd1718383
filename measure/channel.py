"""Channel bench figures."""

import sys

from measure import macro, pattern, precharge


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
    margins, notes = precharge.figures(data)
    result.update(margins)
    return result, missing + notes


def main():
    return macro.report("channel.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
