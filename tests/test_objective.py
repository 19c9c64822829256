import math
from types import SimpleNamespace

import pytest

from fastcarrysizer import liberty, measure, objective
from fastcarrysizer.objective import ObjectiveError
from fastcarrysizer.verilog import nearest

from conftest import ROOT, bench_run

LIBERTY = ROOT / "lib" / "fastcarry_tt_1p20V_25C.lib"
# each slice and the neighbour whose CI loads its CO in the column
SLICES = {"fa_slice": "fa_slice_m", "fa_slice_m": "fa_slice"}


def settings(corners=("tt",), skew=1.0, spread=1.0, area=1.0, energy=1.0, area_um2=81.0, energy_fj=45.0):
    return SimpleNamespace(loop={"corners": list(corners),
                                 "weights": {"skew": skew, "spread": spread, "area": area, "energy": energy}},
                           targets={"area_um2": area_um2, "energy_fj": energy_fj})


def slice_figures(cell, delays=(200.0,) * 8, rise=200.0, fall=200.0, energy=40.0):
    figures = {f"{cell}_d_{pattern}_ps": delay for pattern, delay in zip(measure.PATTERNS, delays, strict=True)}
    return figures | {f"{cell}_ci_co_rise_ps": rise, f"{cell}_ci_co_fall_ps": fall, f"{cell}_energy_fj": energy}


def candidate(corners=("tt",), area=80.0, edits=None):
    """Raw figures of both slices at each corner; edits maps (slice, corner) to changed slice_figures arguments."""
    edits = edits or {}
    raw = {corner: {name: value for cell in SLICES for name, value in
                    slice_figures(cell, **edits.get((cell, corner), {})).items()} for corner in corners}
    return raw | {"area_um2": area}


# sense of the skew

@pytest.mark.parametrize("rise, fall, sense", [(240.0, 200.0, 1), (200.0, 240.0, -1)])
def test_skew_is_positive_when_the_rise_is_slower(rise, fall, sense):
    result = objective.score(candidate(edits={("fa_slice_m", "tt"): {"rise": rise, "fall": fall}}), settings())
    assert result.skew_pct == pytest.approx(sense * 100 * 40 / 220)
    assert result.mismatch_pct == pytest.approx(100 * 40 / 220)
    assert result.skew_at == ("fa_slice_m", "tt")


def test_swapped_rise_and_fall_keep_j():
    slow_rise = objective.score(candidate(edits={("fa_slice", "tt"): {"rise": 240.0, "fall": 200.0}}), settings())
    slow_fall = objective.score(candidate(edits={("fa_slice", "tt"): {"rise": 200.0, "fall": 240.0}}), settings())
    assert slow_rise.skew_pct == -slow_fall.skew_pct > 0
    assert slow_rise.j == slow_fall.j


# worst over slices and corners

PAIRS = [(("fa_slice", "tt"), ("fa_slice_m", "tt")), (("fa_slice_m", "tt"), ("fa_slice", "tt")),
         (("fa_slice", "tt"), ("fa_slice", "ss")), (("fa_slice_m", "ss"), ("fa_slice_m", "tt"))]


@pytest.mark.parametrize("first, second", PAIRS)
def test_each_worst_is_taken_where_it_lies(first, second):
    # the first place has the slowest delay, the second the larger spread, skew magnitude and energy
    edits = {first: {"delays": (300.0,) * 8, "rise": 230.0, "fall": 200.0, "energy": 41.0},
             second: {"delays": (200.0,) * 7 + (260.0,), "rise": 180.0, "fall": 220.0, "energy": 43.0}}
    result = objective.score(candidate(("tt", "ss"), edits=edits), settings(("tt", "ss")))
    assert (result.t_worst_ps, result.t_worst_at) == (300.0, first)
    assert result.spread_pct == pytest.approx(100 * 60 / 207.5)
    assert result.spread_at == second
    assert result.skew_pct == pytest.approx(-20.0)
    assert result.skew_at == second
    assert (result.energy_fj, result.energy_at) == (43.0, second)


@pytest.mark.parametrize("positive, negative, expected", [(240.0, 190.0, "positive"), (210.0, 150.0, "negative")])
@pytest.mark.parametrize("order", [("fa_slice", "fa_slice_m"), ("fa_slice_m", "fa_slice")])
def test_skew_of_larger_magnitude_keeps_its_sign(positive, negative, expected, order):
    edits = {(order[0], "tt"): {"rise": positive, "fall": 200.0}, (order[1], "tt"): {"rise": negative, "fall": 200.0}}
    result = objective.score(candidate(edits=edits), settings())
    wanted = {"positive": (measure.skew_pct(positive, 200.0), order[0]),
              "negative": (measure.skew_pct(negative, 200.0), order[1])}[expected]
    assert (result.skew_pct, result.skew_at[0]) == wanted
    assert result.mismatch_pct == abs(wanted[0])


# penalty

@pytest.mark.parametrize("area, energy, penalty", [
    (81.0, 45.0, 1.0),
    (80.99, 44.99, 1.0),
    (81.01, 45.0, 1 + 2 * 0.01 / 81),
    (81.0, 45.01, 1 + 3 * 0.01 / 45),
    (81.01, 45.01, (1 + 2 * 0.01 / 81) * (1 + 3 * 0.01 / 45)),
])
def test_penalty_starts_past_each_target(area, energy, penalty):
    raw = candidate(area=area, edits={("fa_slice_m", "tt"): {"energy": energy}})
    result = objective.score(raw, settings(area=2.0, energy=3.0))
    assert result.penalty == pytest.approx(penalty, rel=1e-12)
    assert result.j == pytest.approx(200.0 * penalty, rel=1e-12)


# refused input

def remove(name, corner="tt"):
    return lambda raw: raw[corner].pop(name)


def replace(name, value, corner="tt"):
    return lambda raw: raw[corner].__setitem__(name, value)


GARBLED = {
    "missing delay": (remove("fa_slice_m_d_101_ps"), "tt: fa_slice_m_d_101_ps is missing"),
    "missing rise": (remove("fa_slice_ci_co_rise_ps"), "fa_slice_ci_co_rise_ps is missing"),
    "missing fall": (remove("fa_slice_m_ci_co_fall_ps"), "fa_slice_m_ci_co_fall_ps is missing"),
    "missing energy": (remove("fa_slice_energy_fj"), "fa_slice_energy_fj is missing"),
    "text": (replace("fa_slice_d_000_ps", "143.05"), "fa_slice_d_000_ps is not a number"),
    "none": (replace("fa_slice_ci_co_fall_ps", None), "fa_slice_ci_co_fall_ps is not a number"),
    "bool": (replace("fa_slice_energy_fj", True), "fa_slice_energy_fj is not a number"),
    "nan": (replace("fa_slice_m_d_011_ps", math.nan), "fa_slice_m_d_011_ps is not finite"),
    "inf": (replace("fa_slice_ci_co_rise_ps", math.inf), "fa_slice_ci_co_rise_ps is not finite"),
    "zero delay": (replace("fa_slice_d_111_ps", 0.0), "fa_slice_d_111_ps = 0 is not positive"),
    "negative fall": (replace("fa_slice_m_ci_co_fall_ps", -1.0), "fa_slice_m_ci_co_fall_ps = -1 is not positive"),
    "missing in ss": (remove("fa_slice_m_d_000_ps", "ss"), "ss: fa_slice_m_d_000_ps is missing"),
    "no area": (lambda raw: raw.pop("area_um2"), "area_um2 is missing"),
    "zero area": (lambda raw: raw.__setitem__("area_um2", 0), "area_um2 = 0 is not positive"),
    "no corner": (lambda raw: raw.pop("ss"), "no corner ss"),
    "corner not a table": (lambda raw: raw.__setitem__("tt", [1.0]), "tt: figures must be a table"),
    "unknown corner": (lambda raw: raw.__setitem__("ff", {}), "hold ff, which is neither a corner"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_missing_or_garbled_figure_is_refused(case):
    damage, message = GARBLED[case]
    raw = candidate(("tt", "ss"))
    damage(raw)
    with pytest.raises(ObjectiveError, match=message) as caught:
        objective.score(raw, settings(("tt", "ss")))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("raw, template, message", [
    ([], settings(), "must be a table of corners"),
    (candidate(), settings(corners=()), "benches no corner"),
    (candidate(), settings(spread=-0.5), "loop.weights.spread = -0.5 is negative"),
    (candidate(), settings(energy_fj=0.0), "targets.energy_fj = 0 is not positive"),
    (candidate(), SimpleNamespace(loop=settings().loop, targets={"energy_fj": 45.0}), "targets.area_um2 is missing"),
])
def test_unusable_candidate_or_template_is_refused(raw, template, message):
    with pytest.raises(ObjectiveError, match=message):
        objective.score(raw, template)


def test_template_gives_weights_and_targets(template):
    result = objective.score(candidate(template.loop["corners"]), template)
    assert result.penalty == 1.0
    assert result.j == 200.0


# hand calculation

def test_j_by_hand():
    # fa_slice: t_worst 250 ps, spread 100 * 100 / 200 = 50%, skew 100 * 40 / 200 = +20%, energy 40 fJ
    # fa_slice_m: t_worst 200 ps, no spread or skew, energy 50 fJ
    # penalty (1 + 3 * (90 / 75 - 1)) * (1 + 4 * (50 / 40 - 1)) = 1.6 * 2.0
    # J = 250 * (1 + 2 * 0.20 + 0.5 * 0.50) * 3.2 = 250 * 1.65 * 3.2 = 1320 ps
    edits = {("fa_slice", "tt"): {"delays": (150.0,) * 4 + (250.0,) * 4, "rise": 220.0, "fall": 180.0},
             ("fa_slice_m", "tt"): {"energy": 50.0}}
    result = objective.score(candidate(area=90.0, edits=edits),
                             settings(skew=2.0, spread=0.5, area=3.0, energy=4.0, area_um2=75.0, energy_fj=40.0))
    assert result.t_worst_ps == 250.0
    assert result.spread_pct == pytest.approx(50.0)
    assert result.skew_pct == pytest.approx(20.0)
    assert result.penalty == pytest.approx(3.2)
    assert result.j == pytest.approx(1320.0)
    text = objective.describe(result)
    assert "\n" not in text
    assert text.startswith("J 1320.0 ps: t_worst 250.0 ps (fa_slice tt), skew +20.00% (fa_slice tt), "
                           "spread 50.00% (fa_slice tt), area 90.00 um2, energy 50.00 fJ (fa_slice_m tt)")


# sense against the Liberty

def liberty_edges(cell):
    """cell_rise and cell_fall in ps of the CI to CO arc, at the first slew and at the load nearest the CI
    capacitance of the neighbour that the CO drives."""
    library = liberty.read(LIBERTY)
    arcs = [arc for arc in library.cell(cell).arcs("CO") if arc.related_pin == "CI"]
    assert len(arcs) == 1, f"{LIBERTY.name}: {cell} has {len(arcs)} CI to CO arcs"
    rise, fall = arcs[0].tables["cell_rise"], arcs[0].tables["cell_fall"]
    assert rise.loads == fall.loads and rise.slews == fall.slews
    load = nearest(rise.loads, library.cell(SLICES[cell]).pins["CI"].capacitance)
    picoseconds = library.units["time_unit"] * 1e12
    return rise.entry(0, load) * picoseconds, fall.entry(0, load) * picoseconds


def same_sense(skew, rise, fall):
    return skew != 0 and rise != fall and (skew > 0) == (rise > fall)


def test_liberty_arc_gives_the_skew_its_sense():
    for cell in SLICES:
        rise, fall = liberty_edges(cell)
        result = objective.score(candidate(edits={(cell, "tt"): {"rise": rise, "fall": fall}}), settings())
        assert result.skew_at == (cell, "tt")
        assert same_sense(result.skew_pct, rise, fall), (
            f"{cell}: the objective gives a skew of {result.skew_pct:+.2f}% from cell_rise {rise:.1f} ps and "
            f"cell_fall {fall:.1f} ps of the CI to CO arc, the opposite sense of the Liberty")


def test_bench_skew_has_the_sense_of_the_liberty_arc(template):
    names = [f"{cell}_{name}" for cell in SLICES for name in (
        *(f"d_{pattern}_ps" for pattern in measure.PATTERNS),
        "ci_co_rise_ps", "ci_co_fall_ps", "energy_fj", "cout_skew_pct", "cout_spread_pct")]
    figures, _ = bench_run("slice", (*SLICES, "sg13g2_inv_1"), names)
    area = liberty.read(LIBERTY).cell("fa_slice").area
    at_tt = SimpleNamespace(loop=template.loop | {"corners": ["tt"]}, targets=template.targets)
    result = objective.score({"tt": figures, "area_um2": area}, at_tt)

    # the bench printed its own skew and spread, rounded to four places
    cell = result.skew_at[0]
    assert result.skew_pct == pytest.approx(figures[f"{cell}_cout_skew_pct"], abs=0.01)
    assert result.spread_pct == pytest.approx(figures[f"{result.spread_at[0]}_cout_spread_pct"], abs=0.01)

    for reference in dict.fromkeys(("fa_slice", cell)):
        rise, fall = liberty_edges(reference)
        assert same_sense(result.skew_pct, rise, fall), (
            f"the objective gives {cell} a skew of {result.skew_pct:+.2f}% from the slice bench, but the CI to CO "
            f"arc of {reference} has cell_rise {rise:.1f} ps and cell_fall {fall:.1f} ps, the opposite sense of the Liberty")
