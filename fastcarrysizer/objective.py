"""The loop's score of a candidate sizing, from the raw figures that the slice bench printed for it."""

import math
from dataclasses import dataclass

from fastcarrysizer import measure

SLICES = tuple(measure.SLICES)
AREA = "area_um2"


class ObjectiveError(ValueError):
    pass


@dataclass(frozen=True)
class Score:
    j: float
    t_worst_ps: float
    skew_pct: float
    mismatch_pct: float
    spread_pct: float
    area_um2: float
    energy_fj: float
    penalty: float
    # (slice, corner) of each worst
    t_worst_at: tuple
    skew_at: tuple
    spread_at: tuple
    energy_at: tuple


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ObjectiveError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ObjectiveError(f"{what} is not finite: {value!r}")
    return float(value)


def _positive(value, what):
    value = _number(value, what)
    if value <= 0:
        raise ObjectiveError(f"{what} = {value:g} is not positive")
    return value


def _figure(figures, corner, name):
    if name not in figures:
        raise ObjectiveError(f"{corner}: {name} is missing")
    return _positive(figures[name], f"{corner}: {name}")


def _corners(raw, template):
    if not isinstance(raw, dict):
        raise ObjectiveError(f"raw figures must be a table of corners, not {type(raw).__name__}")
    corners = template.loop.get("corners") or []
    if not corners:
        raise ObjectiveError("the template benches no corner")
    if unknown := sorted(set(raw) - set(corners) - {AREA}):
        raise ObjectiveError(f"raw figures hold {', '.join(map(str, unknown))}, which is neither a corner of "
                             f"the template ({', '.join(corners)}) nor {AREA}")
    for corner in corners:
        if corner not in raw:
            raise ObjectiveError(f"raw figures hold no corner {corner}")
        if not isinstance(raw[corner], dict):
            raise ObjectiveError(f"{corner}: figures must be a table of names, not {type(raw[corner]).__name__}")
    return corners


def _settings(template):
    weights = template.loop.get("weights", {})
    for key in ("skew", "spread", "area", "energy"):
        if key not in weights:
            raise ObjectiveError(f"loop.weights.{key} is missing")
        if _number(weights[key], f"loop.weights.{key}") < 0:
            raise ObjectiveError(f"loop.weights.{key} = {weights[key]} is negative")
    for key in (AREA, "energy_fj"):
        if key not in template.targets:
            raise ObjectiveError(f"targets.{key} is missing")
        _positive(template.targets[key], f"targets.{key}")
    return weights, template.targets


def _slice_figures(figures, corner, cell):
    delays = [_figure(figures, corner, f"{cell}_d_{pattern}_ps") for pattern in measure.PATTERNS]
    rise = _figure(figures, corner, f"{cell}_ci_co_rise_ps")
    fall = _figure(figures, corner, f"{cell}_ci_co_fall_ps")
    energy = _figure(figures, corner, f"{cell}_energy_fj")
    return {"t_worst_ps": max(delays), "skew_pct": measure.skew_pct(rise, fall),
            "spread_pct": measure.spread_pct(delays), "energy_fj": energy}


def _excess(value, target):
    return max(0.0, value / target - 1.0)


def score(raw, template):
    """J of a candidate and the figures that make it, each the worst over both slices and every corner."""
    corners = _corners(raw, template)
    weights, targets = _settings(template)
    if AREA not in raw:
        raise ObjectiveError(f"{AREA} is missing")
    area = _positive(raw[AREA], AREA)

    # figures of each slice and corner, in a fixed order so that a tie goes to the first
    places = {(cell, corner): _slice_figures(raw[corner], corner, cell) for corner in corners for cell in SLICES}

    def worst(name, size=float):
        place = max(places, key=lambda where: size(places[where][name]))
        return places[place][name], place

    t_worst, t_worst_at = worst("t_worst_ps")
    skew, skew_at = worst("skew_pct", abs)
    spread, spread_at = worst("spread_pct")
    energy, energy_at = worst("energy_fj")

    mismatch = abs(skew)
    penalty = (1 + weights["area"] * _excess(area, targets[AREA])) * \
              (1 + weights["energy"] * _excess(energy, targets["energy_fj"]))
    j = t_worst * (1 + weights["skew"] * mismatch / 100 + weights["spread"] * spread / 100) * penalty
    return Score(j=j, t_worst_ps=t_worst, skew_pct=skew, mismatch_pct=mismatch, spread_pct=spread,
                 area_um2=area, energy_fj=energy, penalty=penalty, t_worst_at=t_worst_at, skew_at=skew_at,
                 spread_at=spread_at, energy_at=energy_at)


def describe(result):
    def at(place):
        return " ".join(place)

    return (f"J {result.j:.1f} ps: t_worst {result.t_worst_ps:.1f} ps ({at(result.t_worst_at)}), "
            f"skew {result.skew_pct:+.2f}% ({at(result.skew_at)}), spread {result.spread_pct:.2f}% "
            f"({at(result.spread_at)}), area {result.area_um2:.2f} um2, energy {result.energy_fj:.2f} fJ "
            f"({at(result.energy_at)}), penalty {result.penalty:.4f}")
