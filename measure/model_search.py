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
    products = np.asarray(products, dtype=np.int64)
    if products.ndim != 2 or products.shape[1] != channels:
        raise SearchError(f"products must have {channels} columns")
    if products.size and (products.min() < 0 or products.max() > 3):
        raise SearchError("a product lies outside 0 to 3")
    adders, count, outputs = tree_netlist(channels)
    vectors = products.shape[0]

    # start with every net low and the products switched
    state = np.zeros((count, vectors), dtype=bool)
    last = np.zeros((count, vectors), dtype=np.int64)
    for c in range(channels):
        state[2 * c] = products[:, c] & 1
        state[2 * c + 1] = products[:, c] >> 1 & 1
    low = np.zeros(vectors, dtype=bool)

    # step every adder on the previous state until nothing moves
    for step in range(1, len(adders) + 2):
        following = state.copy()
        for a, b, ci, s, co in adders:
            x, y = state[a], state[b]
            z = low if ci is None else state[ci]
            following[s] = x ^ y ^ z
            following[co] = (x & y) | (z & (x ^ y))
        moved = following != state
        if not moved.any():
            return last[outputs].T, state[outputs].T
        last[moved] = step
        state = following
    raise SearchError("the tree did not settle within one step per adder")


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
    print(f"critical vector {vector}: {units} units, {ties} vectors as long")


if __name__ == "__main__":
    main()
