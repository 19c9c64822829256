"""Sizings of fa_slice spread over the bounds of its finger plan, written to tests/cases/reach."""

import argparse
import sys

from scipy.stats import qmc

from fastcarrysizer import candidate, corners
from fastcarrysizer import template as templatemod
from fastcarrysizer.template import ROOT

FOLDER = ROOT / "tests" / "cases" / "reach"
SEED = 1
SAMPLES = 12


def corner_vectors(found, limits):
    """Every width least, every width widest, and least and widest alternating from group to group within
    each kind, both ways round."""
    position = {group.name: [other.name for other in found if other.kind == group.kind].index(group.name)
                for group in found}
    picks = {"least": lambda group: 0,
             "widest": lambda group: 1,
             "least_widest": lambda group: position[group.name] % 2,
             "widest_least": lambda group: 1 - position[group.name] % 2}
    return {corner: [limit[pick(group)] for group, limit in zip(found, limits)] for corner, pick in picks.items()}


def samples(limits, count=SAMPLES, seed=SEED):
    """A Latin hypercube of count vectors, scaled to the bounds."""
    least, widest = zip(*limits)
    unit = qmc.LatinHypercube(d=len(limits), rng=seed).random(count)
    return [[float(width) for width in vector] for vector in qmc.scale(unit, least, widest)]


def reach_sizings(template, root=ROOT):
    """The four corners of the committed plan's bounds and the hypercube's vectors, each snapped."""
    found = candidate.groups(root)
    plan = candidate.plan_of(found, root)
    limits = candidate.bounds(template, found, plan)
    vectors = corner_vectors(found, limits)
    vectors |= {f"lhs_{number:02d}": vector for number, vector in enumerate(samples(limits), start=1)}
    return {name: candidate.snap(vector, template, found, plan) for name, vector in vectors.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fastcarrysizer.reach")
    parser.add_argument("--output", default=str(FOLDER))
    arguments = parser.parse_args(argv)
    corners.write(arguments.output, reach_sizings(templatemod.load()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
