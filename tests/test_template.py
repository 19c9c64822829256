import json
import re

import pytest

from fastcarrysizer import kit
from fastcarrysizer import template as templatemod
from fastcarrysizer.template import TemplateError


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_default_template(template):
    assert template.kit == "ihp-sg13g2"
    assert template.slice.pitch == pytest.approx(4.32)
    assert template.row.height == pytest.approx(3.78)
    assert template.row.site_width == pytest.approx(0.48)
    assert template.rules["M1_b"] == pytest.approx(0.18)
    assert template.layer("Metal1.pin") == (8, 2)


@pytest.mark.parametrize("pitch", ["3.84", "4.8"])
def test_other_pitches_on_grid(template_copy, pitch):
    edit(template_copy, "pitch_um = 4.32", f"pitch_um = {pitch}")
    assert templatemod.load(template_copy).slice.pitch == pytest.approx(float(pitch))


@pytest.mark.parametrize("pitch, words", [("3.77", "outside"), ("5.05", "outside"),
                                          ("3.36", "outside"), ("5.28", "outside"),
                                          ("4.33", "off the"), ("4.56", "off the")])
def test_pitch_refused(template_copy, pitch, words):
    edit(template_copy, "pitch_um = 4.32", f"pitch_um = {pitch}")
    with pytest.raises(TemplateError, match=words):
        templatemod.load(template_copy)


def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        templatemod.load(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, words", [
    ("pitch_um = 4.32", 'pitch_um = "wide"', "slice.pitch_um is not a number"),
    ("pitch_um = 4.32", "pitch_um = 4.32.1", "cannot be read"),
    ("height_um = 3.78\n", "", "row.height_um is missing"),
    ("nwell_bottom_um = 1.75", "nwell_bottom_um = 1.752", "nwell_bottom_um"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ("evaluations = 56", "evaluations = 55", "makes 56"),
    ("evaluations = 56", "evaluations = 57", "makes 56"),
    ("ci_population = 5", "ci_population = 4", "at least five"),
    ('corners = ["tt"]', "corners = []", "loop.corners"),
    ("spread = 1.0\n", "", "skew, spread, area and energy"),
    ("finger_max_um = { n = 0.90, p = 1.35 }", "finger_max_um = { n = 0.90 }", "must give n and p"),
    ("group_max_um = { nx = 0.54, pr = 0.82 }", 'group_max_um = { nx = "wide", pr = 0.82 }',
     "group_max_um.nx is not a number"),
    ("[loop.plans.two_finger]\nfinger_max_um", "[loop.plans.two_finger]\nwidest_um = 1.0\nfinger_max_um",
     "must give finger_max_um"),
    ("group_max_um = { nx = 0.54, pr = 0.82 }", "group_max_um = 0.5", "group_max_um must give a width"),
])
def test_edited_template_refused(template_copy, old, new, words):
    edit(template_copy, old, new)
    with pytest.raises(TemplateError, match=words):
        templatemod.load(template_copy)


def test_rule_table_missing(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(kit.KitError, match="rule table missing"):
        kit.load_rules("ihp-sg13g2", tmp_path)


def fake_rules(root, text):
    table = root / "ihp-sg13g2" / kit.RULE_TABLE
    table.parent.mkdir(parents=True)
    table.write_text(text)


def test_rule_table_garbled(tmp_path):
    fake_rules(tmp_path, '{"drc_rules": {"M1_b": 0.18,')
    with pytest.raises(kit.KitError, match="not JSON"):
        kit.load_rules("ihp-sg13g2", tmp_path)


def test_rule_without_number(tmp_path):
    fake_rules(tmp_path, '{"drc_rules": {"M1_b": "No value"}}')
    rules = kit.load_rules("ihp-sg13g2", tmp_path)
    with pytest.raises(kit.KitError, match="no number"):
        rules["M1_b"]
    with pytest.raises(kit.KitError, match="not in"):
        rules["M1_a"]


def test_rules_are_the_kits(template):
    table = json.loads((kit.kit_root("ihp-sg13g2") / kit.RULE_TABLE).read_text())["drc_rules"]
    assert template.rules.source.endswith("sg13g2_tech_default.json")
    assert template.rules.values == table


# a carry or pin column keeps the Metal2/Metal3 spacing (0.21 um) from the slice's left edge

@pytest.mark.parametrize("old, new, words", [
    ("x_um = 0.96", "x_um = 0.205", "slice.carry.x_um = 0.205"),
    ("x_um = [1.44, 1.92, 2.40]", "x_um = [0.205, 1.92, 2.40]", "slice.pins.x_um of A = 0.205"),
    ("x_um = [1.44, 1.92, 2.40]", "x_um = [1.44, 1.92, 0.205]", "slice.pins.x_um of S = 0.205"),
    ("x_um = 1.44\n", "x_um = 0.205\n", "slice.end.x_um = 0.205"),
])
def test_column_at_the_left_edge_refused(template_copy, old, new, words):
    edit(template_copy, old, new)
    with pytest.raises(TemplateError, match=re.escape(f"{template_copy}: {words} um lies within the kit's Metal2/Metal3")):
        templatemod.load(template_copy)


@pytest.mark.parametrize("old, new", [
    ("x_um = 0.96", "x_um = 0.21"),
    ("x_um = [1.44, 1.92, 2.40]", "x_um = [0.21, 1.92, 2.40]"),
    ("x_um = 1.44\n", "x_um = 0.21\n"),
])
def test_column_at_the_spacing_taken(template_copy, old, new):
    edit(template_copy, old, new)
    assert templatemod.load(template_copy).rules["Mn_b"] == pytest.approx(0.21)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_pin_column_not_a_number_refused(template_copy, value):
    edit(template_copy, "x_um = [1.44, 1.92, 2.40]", f"x_um = [1.44, 1.92, {value}]")
    with pytest.raises(TemplateError, match="one x_um for each"):
        templatemod.load(template_copy)


@pytest.mark.parametrize("value, words", [
    ("4.80", None), ("3.84", None), ("4.56", "--pitch 4.56 um is off the 0.48 um grid"),
    ("3.36", "outside 3.78 to 5.04 um"), ("5.28", "outside"), ("4.8x", "--pitch '4.8x' is not a number"),
    ("nan", "outside")])
def test_pitch_of_a_command(template, value, words):
    if words is None:
        assert templatemod.bit_pitch(value, template.slice, "--pitch") == pytest.approx(float(value))
    else:
        with pytest.raises(TemplateError, match=words):
            templatemod.bit_pitch(value, template.slice, "--pitch")
