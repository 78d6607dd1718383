"""Model's worst case from the outcome sets of its subtrees."""

from dataclasses import dataclass

import numpy as np

from measure import model_bound, model_search

# random pairs that seed the search, and the climbs from the best of them
SAMPLE = 100000
SEED = 32
ASCENT = 4

# pairs bounded or timed at once, and the most pairs bounded
CHUNK = 500000
CAP = 5000000

# unsure pairs listed for timing in the model; those past it count as open
UNSURE_LISTED = 200


class OutcomeError(ValueError):
    pass


@dataclass
class Outcomes:
    """Distinct output changes of one subtree, each with the first product vector that gives it."""
    nets: list
    vectors: np.ndarray


@dataclass
class Worst:
    """Slowest classes of the top level, in ps, with how the search went.

    vectors lists the slowest exact classes and then the unsure ones, whose delays are bounds.
    opened counts the pairs that could pass delay but were neither timed nor listed.
    """
    delay: int
    bound: int
    vectors: np.ndarray
    delays: np.ndarray
    loose: np.ndarray
    unsure: int
    opened: int
    bounded: int
    timed: int


def ripple(width):
    """One level's ripple adder as (a, b, carry in, sum, carry out) over nets 0 to 2 width - 1,
    with the net count and its outputs, least significant first."""
    adders, outputs, carry, count = [], [], None, 2 * width
    for bit in range(width):
        adders.append((bit, width + bit, carry, count, count + 1))
        outputs.append(count)
        carry = count + 1
        count += 2
    return adders, count, outputs + [carry]


def pick(nets, index):
    return [model_bound.take(net, index) for net in nets]


def loosened(nets, index):
    """The nets of the listed rows, known only by their latest change."""
    return [model_bound.Net(np.full((len(index), model_bound.CHANGES), model_bound.NONE),
                            np.ones(len(index), dtype=bool), net.latest[index]) for net in nets]


def add(left, right, level, table):
    """Output nets of a tree level's ripple adder, row by row over two lists of input nets."""
    if len(left) != len(right):
        raise OutcomeError(f"words of {len(left)} and {len(right)} bits meet at level {level}")
    width = len(left)
    adders, count, outputs = ripple(width)
    inputs = dict(enumerate(left))
    inputs.update({width + bit: net for bit, net in enumerate(right)})
    cell = model_bound.level_class(level)
    nets = model_bound.run_adders(adders, [cell] * width, count, inputs, table, len(left[0].loose))
    return [nets[net] for net in outputs]


def distinct(nets, vectors):
    """One row of each outcome, the first that gives it."""
    ids = model_bound.outcome_ids(nets)
    first = np.full(ids.max() + 1, len(ids))
    np.minimum.at(first, ids, np.arange(len(ids)))
    return Outcomes(pick(nets, first), vectors[first])


def leaf_outcomes(params, channels):
    """Outcomes of a tree over every product vector of its channels."""
    vectors = model_search.all_vectors(channels)
    return distinct(model_bound.tree_table(params, channels, vectors), vectors)


def combine(outcomes, level, table):
    """Outcomes of a level over every unordered pair of the outcomes below it.

    The model times both orders of an adder's operands alike, so one order of each pair is kept.
    """
    first, second = np.triu_indices(len(outcomes.vectors))
    nets = add(pick(outcomes.nets, first), pick(outcomes.nets, second), level, table)
    vectors = np.concatenate([outcomes.vectors[first], outcomes.vectors[second]], axis=1)
    return distinct(nets, vectors)


def tail(nets, buffer, table):
    """Delay in ps from LBL valid to the last macv change, and whether it is only a bound.

    In a 1-bit compute T1 stays 0, so no carry of the final adder ever moves, and each tree
    bit above bit 0 crosses one final cell on its own. Taking the cells one by one keeps the
    bound off a carry chain that never switches. A macv that never moves reads 0.
    """
    low = model_bound.quiet(len(nets[0].loose))
    outputs = [nets[0]] + [model_bound.full_adder(net, low, low, table[model_bound.FINAL])[0] for net in nets[1:]]
    latest = np.max([net.latest for net in outputs], axis=0)
    loose = np.any([net.loose for net in outputs], axis=0)
    return np.where(latest >= 0, latest + buffer, 0), loose


def pair_delays(outcomes, first, second, level, buffer, table, exact):
    """Delay of every listed pair through the top level and the tail, exact or from the latest changes."""
    delays = np.zeros(len(first), dtype=np.int64)
    loose = np.zeros(len(first), dtype=bool)
    take = pick if exact else loosened
    for start in range(0, len(first), CHUNK):
        part = slice(start, start + CHUNK)
        nets = add(take(outcomes.nets, first[part]), take(outcomes.nets, second[part]), level, table)
        delays[part], loose[part] = tail(nets, buffer, table)
    return delays, loose


def top(outcomes, level, params, ties=20):
    """The slowest pairs of outcomes through the top level, by branch and bound.

    Each outcome is bounded against the widest outcome (every bit at its latest change over
    the set), so no pair can pass the slower of its two bounds. A fixed random sample of
    pairs and an ascent that times one side of the best pair against every outcome find a
    slow pair. Where that pair stops short of every bound, the pairs of the outcomes still
    above it are bounded and timed from the highest bound down, up to a cap; the pairs
    left above it count as open. A pair whose nets change more often than the lists hold
    keeps its bound and counts as unsure.
    """
    _, buffer, table = model_bound.picoseconds(params)
    count = len(outcomes.vectors)
    if count == 0:
        raise OutcomeError("no outcomes to pair")
    every = np.arange(count)
    widest = [model_bound.Net(np.full((count, model_bound.CHANGES), model_bound.NONE), np.ones(count, dtype=bool),
                              np.full(count, net.latest.max())) for net in outcomes.nets]
    reach = tail(add(loosened(outcomes.nets, every), widest, level, table), buffer, table)[0]
    timed = {"first": [], "second": [], "delays": [], "loose": []}

    def time_pairs(first, second):
        first, second = np.minimum(first, second), np.maximum(first, second)
        delays, loose = pair_delays(outcomes, first, second, level, buffer, table, True)
        for name, value in (("first", first), ("second", second), ("delays", delays), ("loose", loose)):
            timed[name].append(value)
        exact = ~loose
        if not exact.any():
            return None, -1
        index = int(np.argmax(np.where(exact, delays, -1)))
        return (int(first[index]), int(second[index])), int(delays[index])

    # seed from a fixed sample, then climb one side at a time
    rng = np.random.default_rng(SEED)
    size = min(SAMPLE, count * (count + 1) // 2)
    pair, best = time_pairs(rng.integers(0, count, size), rng.integers(0, count, size))
    for _ in range(ASCENT):
        if best >= reach.max() or pair is None:
            break
        found = [time_pairs(np.full(count, side), every) for side in pair]
        step = max(found, key=lambda item: item[1])
        if step[1] <= best:
            break
        pair, best = step

    # bound and time the pairs that can still pass it
    alive = np.nonzero(reach > best)[0]
    pairs = len(alive) * (len(alive) + 1) // 2
    bounded, opened = 0, 0
    if pairs > CAP:
        opened = pairs
    elif pairs:
        left, right = np.triu_indices(len(alive))
        first, second = alive[left], alive[right]
        bounds, _ = pair_delays(outcomes, first, second, level, buffer, table, False)
        bounded = len(bounds)
        order = np.argsort(-bounds, kind="stable")
        first, second, bounds = first[order], second[order], bounds[order]
        while len(bounds) and bounds[0] > best:
            stop = min(CHUNK, int(np.count_nonzero(bounds > best)))
            step = time_pairs(first[:stop], second[:stop])
            best = max(best, step[1])
            first, second, bounds = first[stop:], second[stop:], bounds[stop:]

    # list the slowest exact pairs, ties to the larger MACV and then in order, and the unsure ones above them
    first, second = np.concatenate(timed["first"]), np.concatenate(timed["second"])
    delays, loose = np.concatenate(timed["delays"]), np.concatenate(timed["loose"])
    _, unique = np.unique(first * count + second, return_index=True)
    first, second, delays, loose = first[unique], second[unique], delays[unique], loose[unique]
    vectors = np.concatenate([outcomes.vectors[first], outcomes.vectors[second]], axis=1)
    macv = vectors.sum(axis=1)
    slowest = np.nonzero((delays >= best) & ~loose)[0]
    slowest = slowest[np.lexsort((slowest, -macv[slowest]))][:ties]
    unsure = np.nonzero(loose & (delays > best))[0]
    unsure = unsure[np.lexsort((unsure, -macv[unsure], -delays[unsure]))]
    listed = np.concatenate([slowest, unsure[:UNSURE_LISTED]])
    return Worst(best, int(reach.max()), vectors[listed], delays[listed], loose[listed], len(unsure),
                 opened + max(0, len(unsure) - UNSURE_LISTED), bounded, len(delays))


def worst_case(params, channels, leaf_channels, ties=20):
    """The model's slowest 1-bit classes at a channel count, from the outcome sets of its subtrees."""
    top_level = model_search.levels_of(channels)
    leaf_level = model_search.levels_of(leaf_channels)
    if leaf_level >= top_level:
        raise OutcomeError(f"subtrees of {leaf_channels} channels leave no level to add at {channels} channels")
    _, _, table = model_bound.picoseconds(params)
    outcomes = leaf_outcomes(params, leaf_channels)
    sizes = [len(outcomes.vectors)]
    for level in range(leaf_level + 1, top_level):
        outcomes = combine(outcomes, level, table)
        sizes.append(len(outcomes.vectors))
    return top(outcomes, top_level, params, ties), sizes


def exhaustive(params, channels):
    """Delay in ps of every mirror class of 1-bit products, with the classes."""
    _, buffer, table = model_bound.picoseconds(params)
    vectors = model_search.mirror_classes(model_search.all_vectors(channels))
    delays, loose = tail(model_bound.tree_table(params, channels, vectors), buffer, table)
    return delays, loose, vectors


def without_final(params):
    """Parameters of the tree alone: in a 1-bit compute the final adder passes each bit on its
    sum from data arc, so that arc at zero leaves the tree and its buffers."""
    result = dict(params)
    result["fa28_final_sum_from_data_ns"] = 0.0
    return result
