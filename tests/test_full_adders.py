"""Truth tables of the full adders at typical."""

import itertools

import pytest

from spice import CORNERS, circuit, run

COMBINATIONS = list(itertools.product((0, 1), repeat=3))


def truth_table_deck(cell):
    lines = [circuit(cell), "Vdd vddc 0 {vdd}"]
    for index, (a, b, ci) in enumerate(COMBINATIONS):
        nets = ["vddc" if bit else "0" for bit in (a, b, ci)]
        lines.append(f"X{index} {' '.join(nets)} s{index} co{index} vddc 0 {cell}")
        lines.append(f"Xload_s{index} s{index} 0 cparasitic c=2f")
    return lines


@pytest.mark.parametrize("corner", ["typical", "slow", "sf", "fs"])
@pytest.mark.parametrize("cell", ["fa28", "fa14"])
def test_truth_table(tmp_path, cell, corner):
    lines = truth_table_deck(cell)
    lines += [".tran 10p 2n", ".control", "run"]
    lines += [f"let s{index}_v = v(s{index})[length(time)-1]" for index in range(len(COMBINATIONS))]
    lines += [f"let co{index}_v = v(co{index})[length(time)-1]" for index in range(len(COMBINATIONS))]
    lines += [f"echo s{index}_level = $&s{index}_v" for index in range(len(COMBINATIONS))]
    lines += [f"echo co{index}_level = $&co{index}_v" for index in range(len(COMBINATIONS))]
    lines += [".endc"]
    figures = run(tmp_path, "\n".join(lines), corner)

    supply = CORNERS[corner][1]

    # compare every level with the sum and carry bits
    for index, (a, b, ci) in enumerate(COMBINATIONS):
        total = a + b + ci
        for name, bit in ((f"s{index}_level", total & 1), (f"co{index}_level", total >> 1)):
            level = figures[name] / supply
            print(f"{cell} {corner} a={a} b={b} ci={ci} {name} = {level:.3f} of the supply")
            assert (level > 0.9) if bit else (level < 0.1), f"{cell} {name} is {level:.3f} of the supply for a={a} b={b} ci={ci}"


def test_missing_cell_fails():
    with pytest.raises(FileNotFoundError):
        circuit("nocell")
