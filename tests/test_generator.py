import json
import shutil

import klayout.db as db
import pytest

from fastcarrysizer import build, topology, verilog
from fastcarrysizer.layout import placement, rowcell, slice
from fastcarrysizer.layout.router import M1, M2, POLY, Box, RouteError, Router, Rules, Terminal

from conftest import ROOT


def test_aoi21_needs_no_diffusion_break(template):
    cell = topology.load("aoi21_x1", template)
    columns = placement.orderings(cell)[0]
    assert len(columns) == 3
    assert all(column.nmos and column.pmos for column in columns)


def test_two_fingers_share_diffusion(template, tmp_path):
    shutil.copytree(ROOT / "cells" / "aoi21_x1", tmp_path / "cells" / "aoi21_x1")
    sizing = tmp_path / "cells" / "aoi21_x1" / "sizing.json"
    sizing.write_text(json.dumps({"wn": 0.74, "fn": 2, "wp": 1.12, "fp": 2}))
    cell = topology.load("aoi21_x1", template, tmp_path)
    columns = placement.orderings(cell)[0]
    assert sum(column.nmos is not None for column in columns) == 6
    assert len(columns) == 6


def test_too_wide_for_one_row(template, tmp_path):
    shutil.copytree(ROOT / "cells" / "aoi21_x1", tmp_path / "cells" / "aoi21_x1")
    sizing = tmp_path / "cells" / "aoi21_x1" / "sizing.json"
    sizing.write_text(json.dumps({"wn": 1.0, "fn": 1, "wp": 1.12, "fp": 1}))
    cell = topology.load("aoi21_x1", template, tmp_path)
    with pytest.raises(rowcell.LayoutError, match="too wide"):
        rowcell.Plan(cell, placement.orderings(cell)[0], template)


def test_widest_nmos_that_fits(template, tmp_path):
    rows = rowcell.rows(template)
    width = round(rows.nmos_top_limit - rows.nmos_bottom, 2)
    shutil.copytree(ROOT / "cells" / "aoi21_x1", tmp_path / "cells" / "aoi21_x1")
    sizing = tmp_path / "cells" / "aoi21_x1" / "sizing.json"
    sizing.write_text(json.dumps({"wn": width, "fn": 1, "wp": 1.12, "fp": 1}))
    cell = topology.load("aoi21_x1", template, tmp_path)
    rowcell.Plan(cell, placement.orderings(cell)[0], template)


def test_rows_from_kit_rules(template):
    rows = rowcell.rows(template)
    # tap pSD edge plus the pSD to nmos gate rule, and the pSD edge under the ntap less its rule
    assert rows.nmos_bottom == pytest.approx(0.15 + 0.03 + 0.30)
    assert rows.pmos_top == pytest.approx(3.78 - 0.15 - 0.03 - 0.30)
    assert rows.nmos_top_limit == pytest.approx(1.75 - 0.31)
    assert rows.pmos_bottom_limit == pytest.approx(1.75 + 0.31)


def _router():
    rules = Rules(width={M1: 0.16, M2: 0.2}, space={M1: 0.18, M2: 0.21}, via_size=0.19,
                  via_space=0.22, via_pad={M1: (0.105, 0.145), M2: (0.1, 0.145)})
    return Router([0.0, 1.0], [0.0, 1.0], rules, {})


@pytest.mark.parametrize("gap, fits", [(0.175, False), (0.18, True), (0.185, True)])
def test_spacing_just_past_the_limit(gap, fits):
    router = _router()
    router.add("A", M1, Box(0.0, 0.0, 0.16, 1.0))
    assert router.fits("B", M1, Box(0.16 + gap, 0.0, 0.32 + gap, 1.0)) is fits
    assert router.fits("A", M1, Box(0.16 + gap, 0.0, 0.32 + gap, 1.0))


def test_corner_spacing_is_euclidean():
    router = _router()
    router.add("A", M1, Box(0.0, 0.0, 0.16, 0.16))
    # 0.13 um apart in x and y is 0.184 um corner to corner
    assert router.fits("B", M1, Box(0.29, 0.29, 0.45, 0.45))
    assert not router.fits("B", M1, Box(0.27, 0.27, 0.43, 0.43))


@pytest.mark.parametrize("layer, rule, width", [(M1, "M1_d", 160), (M2, "Mn_d", 200)])
def test_small_metal_refused(template, layer, rule, width):
    # the area check reads only the drawing's metal, so an unrouted plan of aoi21_x1 is enough
    cell = topology.load("aoi21_x1", template)
    drawing = rowcell.Drawing(rowcell.Wiring(rowcell.Plan(cell, placement.orderings(cell)[0], template)))
    limit = round(template.rules[rule] * 1e6)
    under = (limit - 1) // width
    over = under + 1
    assert width * under < limit <= width * over

    drawing.metal[(layer, "probe")] = db.Region(db.Box(0, 0, width, over))
    drawing.check_areas()
    drawing.metal[(layer, "probe")] = db.Region(db.Box(0, 0, width, under))
    with pytest.raises(rowcell.LayoutError, match="under the kit's"):
        drawing.check_areas()


def test_verilog_function():
    assert verilog.expression("!((A1 & A2) | B1)", ("A1", "A2", "B1")) == "~((A1 & A2) | B1)"


@pytest.mark.parametrize("text", ["!(A1 & C)", "A1 + A2", "A1 && A2 ?"])
def test_verilog_refuses(text):
    with pytest.raises(verilog.VerilogError):
        verilog.expression(text, ("A1", "A2"))


def test_cdl_matches_topology(template):
    cell = topology.load("aoi21_x1", template)
    text = topology.cdl(cell)
    assert ".SUBCKT aoi21_x1 A1 A2 B1 Y VDD VSS" in text
    assert "MN_A1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u m=1" in text
    assert (ROOT / "cdl" / "aoi21_x1.cdl").read_text() == text


def test_contacts_keep_spacing_across_fingers(template, tmp_path):
    """Poly contacts of one net on neighbouring fingers keep the contact spacing."""
    # drawn here, because this sizing of two fingers is not the committed one
    shutil.copytree(ROOT / "cells" / "aoi21_x1", tmp_path / "cells" / "aoi21_x1")
    (tmp_path / "cells" / "aoi21_x1" / "sizing.json").write_text(
        json.dumps({"wn": 0.74, "fn": 2, "wp": 1.12, "fp": 2}))
    layout, _ = rowcell.draw(topology.load("aoi21_x1", template, tmp_path), template)
    cut = layout.layer(*template.layer("Cont.drawing"))
    contacts = db.Region(layout.cell("aoi21_x1").begin_shapes_rec(cut))
    space = int(round(template.rules["Cnt_b"] / layout.dbu))
    assert contacts.space_check(space).is_empty()


UNEQUAL = """.subckt mixed A B Y VDD VSS
mn_a Y A n1 VSS sg13_lv_nmos w={{w{first}}} nf={{f}}
mn_b n1 B VSS VSS sg13_lv_nmos w={{w{second}}} nf={{f}}
mp_a Y A VDD VDD sg13_lv_pmos w={{wp}} nf={{f}}
mp_b Y B VDD VDD sg13_lv_pmos w={{wp}} nf={{f}}
.ends
"""


def widths_of(plan):
    return [column.nmos.finger.width for column in plan.columns]


@pytest.mark.parametrize("first, second", [("narrow", "wide"), ("wide", "narrow")])
def test_unequal_fingers_meet_across_a_plain_gap(template, tmp_path, first, second):
    folder = tmp_path / "cells" / "mixed"
    folder.mkdir(parents=True)
    (folder / "topology.sp").write_text(UNEQUAL.format(first=first, second=second))
    (folder / "sizing.json").write_text(json.dumps({"wnarrow": 0.40, "wwide": 0.90, "wp": 1.0, "f": 1}))
    (folder / "cell.toml").write_text('inputs = ["A", "B"]\n[function]\nY = "!(A & B)"\n')
    cell = topology.load("mixed", template, tmp_path)
    plan = rowcell.Plan(cell, placement.orderings(cell)[0], template)
    rows = rowcell.rows(template)
    assert plan.nmos_top == pytest.approx(rows.nmos_bottom + 0.90)
    # the fingers meet across the shared, uncontacted gap, and the wider one stops Gat.d past the narrower gate
    assert plan.gap_height["n"][1] == pytest.approx(0.40)
    assert not plan.contacts["n"][1]
    narrow = widths_of(plan).index(0.40)
    wide = 1 - narrow
    left, right = plan.finger_span("n", wide)
    edge = plan.gate_x(narrow) + (1 if narrow < wide else -1) * (plan.gate_length / 2 + template.rules["Gat_d"])
    assert (left if narrow < wide else right) == pytest.approx(edge)
    # the outer gaps are contacted, at least 0.30 um tall and at least their own finger
    widths = widths_of(plan)
    assert plan.gap_height["n"][0] >= max(widths[0], 0.30)
    assert plan.gap_height["n"][2] >= max(widths[1], 0.30)


def test_vias_of_one_path_keep_spacing():
    router = _router()
    router.xs, router.ys = [0.0, 0.17, 0.34, 0.51], [0.0]
    with pytest.raises(RouteError, match="too close"):
        router.commit("A", [(M1, 0, 0)], {(0, 0), (2, 0)})
    router.commit("A", [(M1, 0, 0)], {(0, 0), (3, 0)})


def test_search_keeps_vias_of_one_path_apart():
    router = _router()
    router.xs, router.ys = [0.0, 0.17, 0.34, 0.51], [0.0]
    came = {(M1, 0, 0): None, (M2, 0, 0): ((M1, 0, 0), True)}
    for ix in range(1, 4):
        came[(M2, ix, 0)] = ((M2, ix - 1, 0), False)
    # 0.17 um from the first via is closer than one via and its spacing, 0.51 um is not
    assert router.via_behind((M2, 1, 0), came)
    assert not router.via_behind((M2, 3, 0), came)
    assert not router.legal("A", (M2, 1, 0), (M1, 1, 0), True, came)


def _crossing():
    """A runs left to right through the node where B has its only terminal."""
    router = _router()
    router.xs, router.ys = [0.0, 0.5, 1.0], [0.0, 0.5, 1.0]

    def terminal(net, ix, iy):
        node = (M1, ix, iy)
        x, y = router.xs[ix], router.ys[iy]
        return Terminal(net, "gate", [node], {node: [(M1, Box.around(x, y, 0.08, 0.08))]})

    terminals = {"A": [terminal("A", 0, 1), terminal("A", 2, 1)], "B": [terminal("B", 1, 1), terminal("B", 1, 2)]}
    return router, terminals


def test_negotiation_moves_a_net_off_another_nets_terminal():
    router, terminals = _crossing()
    router.route_net("A", terminals["A"], ())
    with pytest.raises(RouteError, match="B: "):
        router.route_net("B", terminals["B"], ())

    router, terminals = _crossing()
    passes = router.negotiate(["A", "B"], terminals, {})
    assert passes >= 2
    assert router.conflicts() == set()
    assert router.nodes[(M1, 1, 1)] == "B"


def test_lone_via_landing_is_lengthened(template):
    cell = topology.load("aoi21_x1", template)
    wiring = rowcell.Wiring(rowcell.Plan(cell, placement.orderings(cell)[0], template))
    router = wiring.router
    node = (M1, len(router.xs) // 2, router.ys.index(wiring.plan.band[0]))
    router.commit("probe", [node, (M2,) + node[1:]], {node[1:]})
    limit = template.rules["M1_d"]
    assert rowcell._small_pieces(router, M1, "probe", limit, template.rules["M1_b"])
    wiring.fill_small_pieces()
    assert not rowcell._small_pieces(router, M1, "probe", limit, template.rules["M1_b"])


def rail_wiring(template):
    cell = topology.load("aoi21_x1", template)
    return rowcell.Wiring(rowcell.Plan(cell, placement.orderings(cell)[0], template))


@pytest.mark.parametrize("space, run, fails", [(0.215, 1.2, True), (0.22, 1.2, False), (0.2, 1.0, False),
                                               (0.2, 1.01, True)])
def test_metal1_along_a_rail_keeps_m1_e(template, space, run, fails):
    wiring = rail_wiring(template)
    rail = wiring.plan.rows.rail_half
    wiring.router.add("probe", M1, Box(0.5, rail + space, 0.5 + run, rail + space + 0.16))
    if fails:
        with pytest.raises(RouteError, match="probe"):
            wiring.check_wide_spacing()
    else:
        wiring.check_wide_spacing()


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("second, fails", [(0.51, True), (0.5, False)])
def test_metal1_stepping_along_a_rail_keeps_m1_e(template, order, second, fails):
    # two pieces of one wire, 0.20 and 0.21 um from the rail, 1.01 or 1.00 um long together
    wiring = rail_wiring(template)
    rail = wiring.plan.rows.rail_half
    spaces, lengths = [0.2, 0.21][::order], [0.5, second][::order]
    left = 0.5
    for space, length in zip(spaces, lengths):
        wiring.router.add("probe", M1, Box(left, rail + space, left + length, rail + space + 0.16))
        left += length
    if fails:
        with pytest.raises(RouteError, match="probe runs 1.010 um"):
            wiring.check_wide_spacing()
    else:
        wiring.check_wide_spacing()


@pytest.mark.parametrize("gap, filled", [(0.175, True), (0.18, False)])
def test_poly_of_one_net_closer_than_gat_b_is_filled(template, gap, filled):
    dbu = rowcell.DBU
    region = db.Region()
    region.insert(db.DBox(0, 0, 0.3, 0.3).to_itype(dbu))
    region.insert(db.DBox(0.3 + gap, 0, 0.6 + gap, 0.3).to_itype(dbu))
    result = rowcell._fill_spacing(region, template.rules["Gat_b"])
    assert result.count() == (1 if filled else 2)


@pytest.mark.parametrize("rows_apart, fits", [(0.0, True), (0.17, False), (0.34, False), (0.51, True)])
def test_gate_pads_of_one_net_line_up_or_keep_gat_b(template, rows_apart, fits):
    # pads of two neighbouring gates of one net, each moved toward the other, as CI's in fa_slice_carry
    rules, dbu = template.rules, rowcell.DBU
    pads = [Box.around(0.115, 1.0, 0.15, 0.15), Box.around(0.395, 1.0 - rows_apart, 0.15, 0.15)]
    router = Router([0.0], [0.0], rowcell._router_rules(template), {})
    assert router.fits("CI", POLY, pads[1])
    router.add("CI", POLY, pads[0])
    assert router.fits("CI", POLY, pads[1]) is fits
    if fits:
        lines = [Box(-0.065, 0.0, 0.065, 2.0), Box(0.445, 0.0, 0.575, 2.0)]
        poly = rowcell._fill_spacing(rowcell._region(lines + pads), rules["Gat_b"])
        assert poly.width_check(round(rules["Gat_a"] / dbu)).is_empty()
        assert poly.space_check(round(rules["Gat_b"] / dbu)).is_empty()


def module_plan(template, name, sizing=None):
    cell = topology.load("fa_slice", template, sizing=sizing)
    rows = slice.slice_rows(template, template.slice.pitch)
    part = next(part for part in slice.module_cells(cell, build.modules("fa_slice")) if part.name.endswith(name))
    return slice._plan(part, template, rows)


def widest_module(template, name):
    return module_plan(template, name, ROOT / "tests" / "cases" / "sizings" / "widest.json")


def test_pin_bars_reach_the_pin_length_between_crowded_rows(template):
    plan = widest_module(template, "xor")
    wiring = slice.ModuleWiring(plan)
    bars = [box for terminal in wiring.terminals if terminal.kind == "pin"
            for pads in terminal.pads.values() for layer, box in pads if layer == M1]
    assert bars
    assert min(box.top - box.bottom for box in bars) >= template.row.pin_min_length - 1e-6


def test_open_pins_stand_on_gaps_and_every_row(template):
    plan = widest_module(template, "xor")
    tracks, (low, high) = slice.OpenPinWiring(plan).pin_places()
    assert {plan.gap_x(index) for index in range(len(plan.columns) + 1)} <= set(tracks)
    assert (low, high) == (plan.rows.nmos_bottom, plan.rows.pmos_top)


@pytest.mark.parametrize("module, first", [("xor", "OpenPinWiring"), ("carry", "ModuleWiring")])
def test_a_band_shorter_than_a_pin_tries_open_pins_first(template, monkeypatch, module, first):
    plan = widest_module(template, module) if first == "OpenPinWiring" else module_plan(template, module)
    tried = []
    monkeypatch.setattr(rowcell, "route_plan", lambda plan, failures, kind: tried.append(kind.__name__))
    with pytest.raises(rowcell.LayoutError, match="no net order routed"):
        slice.route_module(plan)
    assert tried[0] == first and len(tried) == 2
    low, high = plan.band
    assert (high - low < template.row.pin_min_length) == (first == "OpenPinWiring")


def own_wiring(template, tmp_path):
    shutil.copytree(ROOT / "tests" / "cases" / "fingers" / "cells" / "fingers_nand2",
                    tmp_path / "cells" / "fingers_nand2")
    cell = topology.load("fingers_nand2", template, tmp_path)
    return rowcell.Wiring(rowcell.Plan(cell, placement.euler_columns(cell), template))


@pytest.mark.parametrize("second, faults", [
    (Box(0.23, 1.215, 0.44, 1.5), True),     # diagonal, 0.07 um across and 0.115 um up, as AN at 4.80 um
    (Box(0.0, 1.215, 0.16, 1.5), False),     # straight above, closed by a full-width fill
    (Box(0.10, 1.215, 0.31, 1.5), True),     # above by less than a width, closed with a neck
    (Box(0.35, 1.215, 0.56, 1.5), False)])   # a spacing away
def test_own_faults_of_a_net_near_itself(template, tmp_path, second, faults):
    wiring = own_wiring(template, tmp_path)
    wiring.router.add("X", M1, Box(0.0, 0.77, 0.16, 1.1))
    assert bool(wiring.own_faults("X", second)) is faults


def test_grow_stops_where_accept_refuses(template):
    router = Router([0.0], [0.0, 0.2, 0.4, 0.6, 0.8], rowcell._router_rules(template),
                    {M1: Box(-1.0, -1.0, 1.0, 2.0), M2: Box(-1.0, -1.0, 1.0, 2.0)})
    router.commit("X", [(M1, 0, 0)], set())
    router.grow("X", (M1, 0, 0), rows={0, 1, 2, 3, 4}, accept=lambda box: box.top < 0.5)
    assert {node[2] for node, net in router.nodes.items() if net == "X"} == {0, 1, 2}
