"""Class bound of the model's delay, for ranking vector classes."""

from dataclasses import dataclass

import numpy as np

from measure import model_search

CLASSES = ["fa14_first", "fa28", "fa14_last", "fa28_final"]
ARCS = ["sum_from_data", "sum_from_carry", "carry_from_data", "carry_from_pair", "carry_from_carry",
        "sum_fall_from_carry"]

# A 28T cell drives its sum from an inverter, so its rising arc times both edges, and only
# the 14T classes have a falling sum arc of their own.
FALLING = ["fa14_first", "fa14_last"]
FINAL = 3

# times are whole ps, as Icarus rounds every delay of the 1 ns / 1 ps model to its precision
NEVER = -(10 ** 12)
NONE = 10 ** 12

# changes a net may list before it falls back to its arrival bound
CHANGES = 6


class BoundError(ValueError):
    pass


@dataclass
class Net:
    """Changes of one net over a set of vectors.

    events holds each vector's changes in ps, ascending, padded with NONE. Where loose is set,
    the list is not kept and latest is only an upper bound of the last change.
    """
    events: np.ndarray
    loose: np.ndarray
    latest: np.ndarray


def quiet(vectors):
    return Net(np.full((vectors, CHANGES), NONE), np.zeros(vectors, dtype=bool), np.full(vectors, NEVER))


def level_class(level):
    """Arc class of a tree level: 14T at odd levels, 28T at even ones, level 1 on its own arcs."""
    if level < 1:
        raise BoundError(f"level {level} is not a tree level")
    if level == 1:
        return 0
    return 1 if level % 2 == 0 else 2


def tree_classes(channels):
    """Arc class of every full adder of one tree, in the order of model_search.tree_netlist."""
    classes = []
    for level in range(1, model_search.levels_of(channels) + 1):
        classes += [level_class(level)] * ((channels >> level) * (level + 1))
    return classes


def arc_name(cell, arc):
    """Parameter that times one arc of a class; a 28T class's falling sum takes its rising arc."""
    if arc == "sum_fall_from_carry" and cell not in FALLING:
        arc = "sum_from_carry"
    return f"{cell}_{arc}_ns"


def arc_names():
    """Every arc parameter, once, class by class."""
    names = []
    for cell in CLASSES:
        for arc in ARCS:
            if arc_name(cell, arc) not in names:
                names.append(arc_name(cell, arc))
    return names


def picoseconds(params):
    """hfmc, buffer and the arcs of the four classes in whole ps, as the model's delays land."""
    names = ["hfmc_ns", "buffer_ns"] + arc_names()
    missing = [name for name in names if name not in params]
    if missing:
        raise BoundError(f"no value for {', '.join(missing)}")
    values = {name: float(params[name]) for name in names}
    negative = [name for name, value in values.items() if not value >= 0]
    if negative:
        raise BoundError(f"{', '.join(negative)} is not a delay")
    whole = {name: int(np.floor(value * 1000 + 0.5)) for name, value in values.items()}
    table = np.array([[whole[arc_name(cell, arc)] for arc in ARCS] for cell in CLASSES], dtype=np.int64)
    return whole["hfmc_ns"], whole["buffer_ns"], table


def arrival_bound(a, b, carry, arcs):
    """Latest change of the sum and carry from the latest change of each input.

    An output lands at the arc of the inputs that moved in a time step, or later when an
    earlier value is still in flight. Two inputs move in one step only before both have
    stopped, so a joint arc starts at the earlier of their last changes. A sum after the
    carry takes the slower of its rising and falling arcs.
    """
    sum_data, sum_rise, carry_data, carry_pair, carry_carry, sum_fall = (int(arc) for arc in arcs)
    sum_carry = max(sum_rise, sum_fall)
    data = np.maximum(a, b)
    pair = np.minimum(a, b)
    both = np.minimum(data, carry)
    total = np.maximum.reduce([data + sum_data, carry + sum_carry, both + max(sum_data, sum_carry)])
    out = np.maximum.reduce([data + carry_data, pair + carry_pair, carry + carry_carry,
                             both + max(carry_data, carry_carry),
                             np.minimum(pair, carry) + max(carry_pair, carry_carry)])
    return np.where(total < 0, NEVER, total), np.where(out < 0, NEVER, out)


def level_after(events, time, inclusive):
    """Level of a net that starts low and toggles at each listed change, just after or before time."""
    crossed = events <= time[:, None] if inclusive else events < time[:, None]
    return (crossed.sum(axis=1) & 1).astype(bool)


def full_adder(a, b, carry, arcs):
    """Sum and carry of one full adder, stepped through its input changes as the model schedules them.

    Each step takes the arc of the inputs that moved, the falling one for a sum that the carry
    turns low, and lands no earlier than the value in flight. A value due at the time of the next step lands first, and one still in flight then
    is replaced. A vector with more changes than a list holds falls back to its bound.
    """
    vectors = len(a.loose)
    sum_data, sum_rise, carry_data, carry_pair, carry_carry, sum_fall = (int(arc) for arc in arcs)
    exact = ~(a.loose | b.loose | carry.loose)
    steps = np.sort(np.concatenate([a.events, b.events, carry.events], axis=1), axis=1)

    outputs = []
    for _ in range(2):
        outputs.append({"events": np.full((vectors, CHANGES), NONE), "count": np.zeros(vectors, dtype=np.int64),
                        "level": np.zeros(vectors, dtype=bool), "due": np.zeros(vectors, dtype=np.int64),
                        "value": np.zeros(vectors, dtype=bool), "pending": np.zeros(vectors, dtype=bool)})
    unsure = np.zeros(vectors, dtype=bool)
    rows = np.arange(vectors)

    def land(output, where):
        change = where & output["pending"] & (output["value"] != output["level"])
        slot = np.minimum(output["count"], CHANGES - 1)
        full = change & (output["count"] >= CHANGES)
        output["events"][rows[change & ~full], slot[change & ~full]] = output["due"][change & ~full]
        output["count"] += change
        output["level"] = np.where(change, output["value"], output["level"])
        return full

    previous = np.full(vectors, NEVER)
    for column in range(steps.shape[1]):
        time = steps[:, column]
        active = exact & (time < NONE) & (time != previous)
        previous = np.where(time < NONE, time, previous)
        if not active.any():
            continue

        # land what is due by now, and replace what is still in flight
        for output in outputs:
            unsure |= land(output, active & (output["due"] <= time))
            output["pending"] &= ~active

        # take the arc of the inputs that moved in this step
        levels, moved = [], []
        for net in (a, b, carry):
            after = level_after(net.events, time, True)
            levels.append(after)
            moved.append(after != level_after(net.events, time, False))
        x, y, z = levels
        total = x ^ y ^ z
        data = moved[0] | moved[1]
        pair = moved[0] & moved[1]
        carried = moved[2]
        sum_carry = np.where(total, sum_rise, sum_fall)
        sum_arc = np.where(data & carried, np.maximum(sum_data, sum_carry),
                           np.where(data, sum_data, np.where(carried, sum_carry, 0)))
        data_arc = np.where(pair, carry_pair, carry_data)
        carry_arc = np.where(data & carried, np.maximum(data_arc, carry_carry),
                             np.where(data, data_arc, np.where(carried, carry_carry, 0)))
        for output, arc, value in ((outputs[0], sum_arc, total), (outputs[1], carry_arc, (x & y) | (z & (x ^ y)))):
            output["due"] = np.where(active, np.maximum(time + arc, output["due"]), output["due"])
            output["value"] = np.where(active, value, output["value"])
            output["pending"] |= active

    # land the last values
    bounds = arrival_bound(a.latest, b.latest, carry.latest, arcs)
    nets = []
    for output, bound in zip(outputs, bounds):
        unsure |= land(output, exact)
        loose = ~exact | unsure
        last = np.where(output["count"] > 0,
                        output["events"][rows, np.clip(output["count"] - 1, 0, CHANGES - 1)], NEVER)
        events = np.where(loose[:, None], NONE, output["events"])
        nets.append(Net(events, loose, np.where(loose, bound, last)))
    return nets


def run_adders(adders, classes, count, inputs, table, vectors):
    """Every net of a netlist of full adders from its product nets."""
    nets = [None] * count
    for net, value in inputs.items():
        nets[net] = value
    low = quiet(vectors)
    for (a, b, carry, total, out), cell in zip(adders, classes):
        pick = [low if net is None else nets[net] for net in (a, b, carry)]
        nets[total], nets[out] = full_adder(*pick, table[cell])
    return nets


def product_nets(products, hfmc):
    """Product nets of one tree: a product bit at 1 rises once, hfmc after LBL valid."""
    vectors = len(products)
    nets = {}
    for net, bits in model_search.product_bits(products, 0).items():
        events = np.full((vectors, CHANGES), NONE)
        events[:, 0] = np.where(bits, hfmc, NONE)
        nets[net] = Net(events, np.zeros(vectors, dtype=bool), np.where(bits, hfmc, NEVER))
    return nets


def take(net, index):
    return Net(net.events[index], net.loose[index], net.latest[index])


def tree_table(params, channels=8, products=None):
    """Output nets of one tree for every product vector, row v for the vector whose base-4 digits are v,
    or for the listed vectors only."""
    hfmc, _, table = picoseconds(params)
    products = model_search.all_vectors(channels) if products is None else products
    adders, count, outputs = model_search.tree_netlist(channels)
    nets = run_adders(adders, tree_classes(channels), count, product_nets(products, hfmc), table, len(products))
    return [nets[net] for net in outputs]


def vector_rows(products, channels=8):
    products = model_search.checked_products(products, channels)
    return products @ (4 ** np.arange(channels - 1, -1, -1))


def final_netlist(width):
    """The final adder as (a, b, carry in, sum, carry out) over nets 0 to width - 1 (T0),
    width to 2 width - 1 (T1) and its own, with its outputs: T0 bit 0, the sums and the carry."""
    adders, carry, outputs = [], None, [0]
    count = 2 * width
    for bit in range(width):
        a = bit + 1 if bit + 1 < width else None
        adders.append((a, width + bit, carry, count, count + 1))
        outputs.append(count)
        carry = count + 1
        count += 2
    return adders, count, outputs + [carry]


def class_bound(first, second, params, channels=8, table=None):
    """Upper bound of the model's delay from LBL valid to the last macv change, in ns, per 2-bit vector.

    first and second hold Out0 and Out1 (all zero for a 1-bit compute). A vector whose macv
    never moves reads 0, as the testbench reads it.
    """
    _, buffer, arcs = picoseconds(params)
    first = model_search.checked_products(first, channels)
    second = model_search.checked_products(second, channels)
    if first.shape != second.shape:
        raise BoundError("Out0 and Out1 hold different vector counts")

    # Run the trees on the listed vectors when a table of every vector would be larger,
    # else the final adder once for each pair of distinct tree outcomes.
    if table is None and 4 ** channels > 2 * len(first):
        width = model_search.levels_of(channels) + 2
        inputs = {bit: net for bit, net in enumerate(tree_table(params, channels, first))}
        inputs.update({width + bit: net for bit, net in enumerate(tree_table(params, channels, second))})
        inverse = np.arange(len(first))
        rows = len(first)
    else:
        table = tree_table(params, channels) if table is None else table
        low, high = vector_rows(first, channels), vector_rows(second, channels)
        outcome = outcome_ids(table)
        keys, inverse = np.unique(outcome[low] * (outcome.max() + 1) + outcome[high], return_inverse=True)
        first_row = np.zeros(len(keys), dtype=np.int64)
        first_row[inverse] = np.arange(len(low))
        width = len(table)
        inputs = {bit: take(net, low[first_row]) for bit, net in enumerate(table)}
        inputs.update({width + bit: take(net, high[first_row]) for bit, net in enumerate(table)})
        rows = len(keys)
    adders, count, outputs = final_netlist(width)
    nets = run_adders(adders, [FINAL] * len(adders), count, inputs, arcs, rows)
    latest = np.max([nets[net].latest for net in outputs], axis=0)
    delay = np.where(latest >= 0, latest + buffer, 0) / 1000.0
    return delay[inverse.reshape(-1)]


def outcome_ids(table):
    """An id per tree row that is equal for rows whose outputs change alike."""
    parts = [np.concatenate([net.events, net.loose[:, None], net.latest[:, None]], axis=1) for net in table]
    _, ids = np.unique(np.concatenate(parts, axis=1), axis=0, return_inverse=True)
    return ids.reshape(-1)


def ranked(bounds, timed, best):
    """Vectors not timed yet whose bound reaches best, highest bound first."""
    bounds = np.asarray(bounds)
    waiting = np.nonzero((bounds >= best) & ~np.asarray(timed, dtype=bool))[0]
    return waiting[np.argsort(-bounds[waiting], kind="stable")]


def untimed(bounds, timed, best):
    """Vectors whose bound exceeds the best model delay but that the model did not time."""
    return int(np.count_nonzero((np.asarray(bounds) > best) & ~np.asarray(timed, dtype=bool)))


def scaled(params, cell, factor):
    """Parameters with every arc of one class scaled by factor."""
    if cell not in CLASSES:
        raise BoundError(f"{cell} is not an arc class")
    if not factor > 0:
        raise BoundError(f"scale {factor} is not positive")
    result = dict(params)
    for name in {arc_name(cell, arc) for arc in ARCS}:
        result[name] = params[name] * factor
    return result
