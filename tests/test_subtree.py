"""Products of four HFMCs summed by subtree4."""

import pytest

from spice import CORNERS, circuit, final_levels, read_sum, run

# weight bits and inputs of the four channels
VECTORS = [
    ((1, 1, 1, 1), (3, 3, 3, 3)),
    ((0, 0, 0, 0), (3, 3, 3, 3)),
    ((1, 0, 0, 0), (3, 3, 3, 3)),
    ((1, 1, 1, 1), (1, 2, 1, 2)),
    ((0, 1, 0, 1), (3, 1, 2, 3)),
    ((1, 1, 1, 1), (0, 0, 0, 0)),
    ((1, 0, 1, 0), (2, 3, 1, 0)),
    ((1, 1, 0, 1), (3, 0, 2, 1)),
]


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_products_and_sums(tmp_path, corner):
    lines = [circuit(name) for name in ("fa14", "fa28", "add2_14t", "add3_28t", "subtree4", "hfmc")]
    lines.append("Vdd vddc 0 {vdd}")

    # drive each HFMC from rail levels (LBL low for a 1-weight, GBL = not x)
    for index, (weights, inputs) in enumerate(VECTORS):
        products = []
        for channel, (weight, value) in enumerate(zip(weights, inputs)):
            lbl = "0" if weight else "vddc"
            gbl, gblb = ("0" if value & 1 else "vddc"), ("0" if value & 2 else "vddc")
            p0, p1 = f"p{index}_{channel}_0", f"p{index}_{channel}_1"
            lines.append(f"Xm{index}_{channel} {lbl} vddc {gbl} {gblb} {p0} {p1} o{index}_{channel}_0 o{index}_{channel}_1 vddc 0 hfmc")
            products += [p0, p1]
        outputs = [f"s{index}_{bit}" for bit in range(4)]
        lines.append(f"Xt{index} {' '.join(products + outputs)} vddc 0 subtree4")
    lines += [".tran 10p 3n", ".control", "run"]
    for index in range(len(VECTORS)):
        lines += final_levels(f"s{index}_{bit}" for bit in range(4))
    lines.append(".endc")
    figures = run(tmp_path, "\n".join(lines), corner)
    supply = CORNERS[corner][1]

    # compare each sum with the dot product
    wrong = 0
    for index, (weights, inputs) in enumerate(VECTORS):
        expected = sum(weight * value for weight, value in zip(weights, inputs))
        value, worst = read_sum(figures, [f"s{index}_{bit}" for bit in range(4)], supply)
        print(f"subtree4 {corner} weights {weights} inputs {inputs}: sum {value}, expected {expected}, worst level {worst:.3f} from a rail")
        wrong += value != expected or worst > 0.1
    assert wrong == 0, f"subtree4 at {corner}: {wrong} of {len(VECTORS)} sums wrong or short of full swing"
