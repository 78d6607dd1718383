"""Unit-delay search for the adder tree's critical product vector."""

import itertools

import numpy as np


class SearchError(ValueError):
    pass


def levels_of(channels):
    """Number of adder levels of a tree over the given channel count."""
    if channels < 2 or channels & (channels - 1):
        raise SearchError(f"{channels} channels is not a power of two of at least 2")
    return channels.bit_length() - 1


def tree_netlist(channels):
    """Full adders of the ripple tree as (a, b, carry in, sum, carry out) net indices.

    Nets 0 and up are the product bits (channel c has bits 2c and 2c + 1), and None stands for a
    carry input tied low. The last list holds the output nets, least significant first.
    """
    levels = levels_of(channels)
    count = 2 * channels
    words = [[2 * c, 2 * c + 1] for c in range(channels)]
    adders = []
    for level in range(1, levels + 1):
        width = level + 1
        following = []
        for j in range(len(words) // 2):
            a, b = words[2 * j], words[2 * j + 1]
            carry = None
            out = []
            for bit in range(width):
                s, co = count, count + 1
                count += 2
                adders.append((a[bit], b[bit], carry, s, co))
                out.append(s)
                carry = co
            out.append(carry)
            following.append(out)
        words = following
    return adders, count, words[0]


def settle_units(products, channels):
    """Last unit step at which each output bit changes, from a tree reset to zero.

    products is an array of shape (vectors, channels) with values 0 to 3. Every full adder takes
    one unit for its sum and one for its carry, and the products switch at step 0.
    """
    products = checked_products(products, channels)
    adders, count, outputs = tree_netlist(channels)
    return settle(adders, count, outputs, product_bits(products, 0))


def checked_products(products, channels):
    products = np.asarray(products, dtype=np.int64)
    if products.ndim != 2 or products.shape[1] != channels:
        raise SearchError(f"products must have {channels} columns")
    if products.size and (products.min() < 0 or products.max() > 3):
        raise SearchError("a product lies outside 0 to 3")
    return products


def product_bits(products, first_net):
    """Product nets of one tree, channel c on nets first_net + 2c and first_net + 2c + 1."""
    bits = {}
    for c in range(products.shape[1]):
        bits[first_net + 2 * c] = (products[:, c] & 1).astype(bool)
        bits[first_net + 2 * c + 1] = (products[:, c] >> 1 & 1).astype(bool)
    return bits


def settle(adders, count, outputs, inputs):
    """Step every adder on the previous state until nothing moves, from every net low
    and the inputs switched at step 0."""
    vectors = len(next(iter(inputs.values())))
    state = np.zeros((count, vectors), dtype=bool)
    last = np.zeros((count, vectors), dtype=np.int64)
    for net, value in inputs.items():
        state[net] = value
    low = np.zeros(vectors, dtype=bool)

    for step in range(1, len(adders) + 2):
        following = state.copy()
        for a, b, ci, s, co in adders:
            x = low if a is None else state[a]
            y = low if b is None else state[b]
            z = low if ci is None else state[ci]
            following[s] = x ^ y ^ z
            following[co] = (x & y) | (z & (x ^ y))
        moved = following != state
        if not moved.any():
            return last[outputs].T, state[outputs].T
        last[moved] = step
        state = following
    raise SearchError("the tree did not settle within one step per adder")


# 2-bit computes

# Products of one channel in a 2-bit compute as (Out0, Out1), in order. Both come
# from the channel's own x, so its nonzero products are equal.
PAIR_STATES = [(0, 0), (0, 1), (0, 2), (0, 3), (1, 0), (1, 1), (2, 0), (2, 2), (3, 0), (3, 3)]


def pair_netlist(channels):
    """Both trees and the final adder as (a, b, carry in, sum, carry out), with the net count,
    the outputs and the first product net of tree 1.

    Tree 0 sums Out0 on nets 0 to 2 channels - 1, and tree 1 sums Out1 on the same nets shifted by
    the first tree's net count. The final adder forms MACV = T0 + 2 T1 from T0 bits 1 and up and
    T1, and the outputs are T0 bit 0 and its sums, least significant first.
    """
    adders, offset, first = tree_netlist(channels)
    shifted = [tuple(None if net is None else net + offset for net in adder) for adder in adders]
    second = [net + offset for net in first]
    adders = adders + shifted
    count = 2 * offset
    carry = None
    sums = []
    for bit in range(len(second)):
        a = first[bit + 1] if bit + 1 < len(first) else None
        s, co = count, count + 1
        count += 2
        adders.append((a, second[bit], carry, s, co))
        sums.append(s)
        carry = co
    return adders, count, [first[0]] + sums + [carry], offset


def settle_pair_units(first, second, channels):
    """Last unit step of each macv bit of 2-bit computes, and the settled bits.

    first and second hold the Out0 and Out1 products, each of shape (vectors, channels).
    """
    first = checked_products(first, channels)
    second = checked_products(second, channels)
    if first.shape != second.shape:
        raise SearchError("Out0 and Out1 hold different vector counts")
    if np.any((first != 0) & (second != 0) & (first != second)):
        raise SearchError("a channel's nonzero Out0 and Out1 products differ, but both are its x")
    adders, count, outputs, offset = pair_netlist(channels)
    inputs = product_bits(first, 0)
    inputs.update(product_bits(second, offset))
    return settle(adders, count, outputs, inputs)


def pair_classes(channels):
    """One (Out0, Out1) vector of each mirror class of 2-bit computes, as two arrays.

    A mirror image swaps the two operands of an adder in both trees at once. Classes are built
    from the sorted classes of each half, so every class appears once.
    """
    levels_of(channels)
    classes = [(state,) for state in range(len(PAIR_STATES))]
    while len(classes[0]) < channels:
        classes = [left + right for index, left in enumerate(classes) for right in classes[index:]]
    codes = np.array(classes, dtype=np.int64)
    states = np.array(PAIR_STATES, dtype=np.int64)
    return states[codes, 0], states[codes, 1]


def carry_chain(first, second):
    """Longest run of final adder cells that one carry crosses, for each 2-bit vector.

    The run starts at a cell whose two inputs are high and goes on through every cell above it
    whose inputs differ. The final adder adds T0 bits 1 and up to T1.
    """
    low = np.asarray(first, dtype=np.int64).sum(axis=1) >> 1
    high = np.asarray(second, dtype=np.int64).sum(axis=1)
    longest = np.zeros(len(low), dtype=np.int64)
    run = np.zeros(len(low), dtype=np.int64)
    for bit in range(int(max(low.max(initial=0), high.max(initial=0))).bit_length()):
        a, b = low >> bit & 1, high >> bit & 1
        run = np.where(a & b, 1, np.where((a ^ b) & (run > 0), run + 1, 0))
        longest = np.maximum(longest, run)
    return longest


def critical_pair(channels=8, first=None, second=None, chunk=100000):
    """The 2-bit vector with the longest unit-delay settling, its length, and every vector as long.

    Ties are listed by the longest carry chain through the final adder, whose 28T cells are
    slower than the 14T last level that feeds them, then by the largest MACV, then in order.
    The first of them is returned.
    """
    if first is None:
        first, second = pair_classes(channels)
    first = np.asarray(first, dtype=np.int64)
    second = np.asarray(second, dtype=np.int64)
    if len(first) == 0:
        raise SearchError("no vectors to search")
    units = np.zeros(len(first), dtype=np.int64)
    for start in range(0, len(first), chunk):
        part = slice(start, start + chunk)
        last, values = settle_pair_units(first[part], second[part], channels)
        macv = values @ (1 << np.arange(values.shape[1]))
        if not np.array_equal(macv, first[part].sum(axis=1) + 2 * second[part].sum(axis=1)):
            raise SearchError("the unit-delay trees returned a wrong MACV")
        units[part] = last.max(axis=1)
    longest = units.max()
    tied = np.nonzero(units == longest)[0]
    macv = first[tied].sum(axis=1) + 2 * second[tied].sum(axis=1)
    chain = carry_chain(first[tied], second[tied])
    tied = tied[np.lexsort((-macv, -chain))]
    ties = [([int(p) for p in first[index]], [int(p) for p in second[index]]) for index in tied]
    return ties[0], int(longest), ties
def canonical(vector):
    """The vector with each adder's two operands in order, so that mirror images of the tree coincide."""
    vector = tuple(int(p) for p in vector)
    if len(vector) == 1:
        return vector
    half = len(vector) // 2
    left, right = canonical(vector[:half]), canonical(vector[half:])
    return left + right if left <= right else right + left


def mirror_classes(vectors):
    """One vector of each mirror class, in the order of first appearance."""
    seen = {}
    for vector in vectors:
        seen.setdefault(canonical(vector), None)
    return np.array(list(seen), dtype=np.int64).reshape(-1, len(vectors[0]) if len(vectors) else 0)


def all_vectors(channels):
    return np.array(list(itertools.product(range(4), repeat=channels)), dtype=np.int64)


def critical_vector(channels=8, vectors=None):
    """The product vector with the longest unit-delay settling, and that length in units.

    Ties go to the vector with the largest sum, which switches the most nets, and then to the
    first in order.
    """
    vectors = all_vectors(channels) if vectors is None else np.asarray(vectors, dtype=np.int64)
    if len(vectors) == 0:
        raise SearchError("no vectors to search")
    last, values = settle_units(vectors, channels)
    sums = values @ (1 << np.arange(values.shape[1]))
    if not np.array_equal(sums, vectors.sum(axis=1)):
        raise SearchError("the unit-delay tree returned a wrong sum")
    units = last.max(axis=1)
    longest = units.max()
    candidates = np.nonzero(units == longest)[0]
    best = candidates[np.argmax(vectors.sum(axis=1)[candidates])]
    return [int(p) for p in vectors[best]], int(longest), int(len(candidates))


def main():
    vector, units, ties = critical_vector()
    print(f"1-bit critical vector {vector}: {units} units, {ties} vectors as long")
    print("searching the mirror classes of 2-bit computes", flush=True)
    (first, second), units, ties = critical_pair()
    print(f"2-bit critical vector {first} and {second}: {units} units, {len(ties)} vectors as long")


if __name__ == "__main__":
    main()
