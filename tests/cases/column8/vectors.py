"""Writes vectors.txt beside this file (python tests/cases/column8/vectors.py)."""

import random
from pathlib import Path

BITS = 8
RANDOM_VECTORS = 256
SEED = 8
OUTPUT = Path(__file__).with_name("vectors.txt")


def runs():
    """(A, B, CI) whose carry ripples through exactly k bits, for k from 0 to BITS.

    Bits 0 to k-1 propagate (A = 1, B = 0 on even bits, A = 0, B = 1 on odd bits), bit k generates
    (A = B = 1) or kills (A = B = 0), and every bit above it is 0. For each k the order is generate with
    CI 0, generate with CI 1, kill with CI 1, kill with CI 0, so that a step of CI alone drives the
    carry up and then down through the run. The run of BITS has no stopping bit and takes CI 0, then 1.
    """
    vectors = []
    for length in range(BITS + 1):
        a = sum(1 << bit for bit in range(0, length, 2))
        b = sum(1 << bit for bit in range(1, length, 2))
        if length == BITS:
            vectors += [(a, b, 0), (a, b, 1)]
            continue
        stop = 1 << length
        vectors += [(a | stop, b | stop, 0), (a | stop, b | stop, 1), (a, b, 1), (a, b, 0)]
    return vectors


def randoms():
    generator = random.Random(SEED)
    return [(generator.getrandbits(BITS), generator.getrandbits(BITS), generator.getrandbits(1))
            for _ in range(RANDOM_VECTORS)]


def text():
    lines = ["# written by tests/cases/column8/vectors.py: A, B, CI and the sum A + B + CI (CO S7..S0), in hex"]
    for a, b, ci in runs() + randoms():
        lines.append(f"{a:02x} {b:02x} {ci} {a + b + ci:03x}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUTPUT.write_text(text())
