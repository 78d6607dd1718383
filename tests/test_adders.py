"""Sums of the ripple adders at typical and slow."""

import itertools

import pytest

from spice import CORNERS, circuit, final_levels, read_sum, run

ADDERS = {
    # cell: (bits, full adder cell)
    "add2_14t": (2, "fa14"),
    "add3_28t": (3, "fa28"),
    "add4_14t": (4, "fa14"),
}


def vectors(bits):
    """Every operand pair up to 3 bits, and corners plus a spread above that."""
    top = (1 << bits) - 1
    if bits <= 3:
        return list(itertools.product(range(top + 1), repeat=2))
    return sorted({(0, 0), (top, top), (top, 1), (1, top), (5, 10), (10, 5), (7, 8), (8, 8), (3, 12), (top, 0)})


@pytest.mark.parametrize("corner", ["typical", "slow"])
@pytest.mark.parametrize("cell", sorted(ADDERS))
def test_sums(tmp_path, cell, corner):
    bits, full_adder = ADDERS[cell]
    pairs = vectors(bits)
    lines = [circuit(full_adder), circuit(cell), "Vdd vddc 0 {vdd}"]

    # place one adder per operand pair
    for index, (a, b) in enumerate(pairs):
        nets = ["vddc" if (value >> bit) & 1 else "0" for value in (a, b) for bit in range(bits)]
        outputs = [f"s{index}_{bit}" for bit in range(bits + 1)]
        lines.append(f"X{index} {' '.join(nets + outputs)} vddc 0 {cell}")
    lines += [".tran 10p 3n", ".control", "run"]
    for index in range(len(pairs)):
        lines += final_levels(f"s{index}_{bit}" for bit in range(bits + 1))
    lines.append(".endc")
    figures = run(tmp_path, "\n".join(lines), corner)
    supply = CORNERS[corner][1]

    # read each sum back as a number
    wrong = 0
    for index, (a, b) in enumerate(pairs):
        value, worst = read_sum(figures, [f"s{index}_{bit}" for bit in range(bits + 1)], supply)
        print(f"{cell} {corner} {a} + {b} = {value}, worst level {worst:.3f} of the supply from a rail")
        wrong += value != a + b or worst > 0.1
    assert wrong == 0, f"{cell} at {corner}: {wrong} of {len(pairs)} sums wrong or short of full swing"
