import pytest

from fastcarrysizer import compare, liberty

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "compare" / "two_arcs.lib"


@pytest.mark.parametrize("cell", ["a_slow", "b_slow"])
def test_worst_arc_and_largest_pin_in_both_orders(cell):
    values = compare.figures(liberty.read(CASE), cell)
    assert values["delay"] == pytest.approx(250.0)
    assert values["slew"] == pytest.approx(250.0)
    assert values["capacitance"] == pytest.approx(3.0)
    # rise plus fall energy of the costlier input, 4 fJ each way
    assert values["energy"] == pytest.approx(8.0)
    assert values["leakage"] == pytest.approx(50.0)
    assert values["point"] == pytest.approx((96.6, 23.4))


def test_input_without_capacitance_fails():
    with pytest.raises(compare.CompareError, match="no capacitance"):
        compare.figures(liberty.read(CASE), "no_cap")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(compare.CompareError, match="PDK_ROOT"):
        compare.kit_library("sg13g2_stdcell_typ_1p20V_25C")


def test_committed_table_is_current(tmp_path):
    output = tmp_path / "kit_comparison.rst"
    compare.write(output)
    assert output.read_text() == (ROOT / "doc" / "kit_comparison.rst").read_text()


def test_blocks_without_a_kit_cell_are_left_out(tmp_path):
    for name in ("aoi21_x1", "fa_slice", "slice_end"):
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / "cell.toml").write_text('inputs = ["A"]\n')
    (tmp_path / "cells" / "slice_end" / "cell.toml").write_text('inputs = ["CI"]\nkit_cell = "sg13g2_buf_1"\n')
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "fastcarry.toml").write_text('[[cell]]\nname = "fa_slice"\nrow = false\n\n'
                                                         '[[cell]]\nname = "slice_end"\nrow = false\n\n'
                                                         '[[cell]]\nname = "aoi21_x1"\nrow = true\n')
    assert compare.pairs(tmp_path) == [("aoi21_x1", ""), ("slice_end", "sg13g2_buf_1")]


def test_missing_configuration_fails(tmp_path):
    (tmp_path / "cells" / "aoi21_x1").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        compare.pairs(tmp_path)


def test_committed_pairs_leave_out_the_slices_and_the_column():
    assert compare.pairs() == [("aoi21_x1", "sg13g2_a21oi_1"), ("carry_direct_x1", ""),
                               ("oai21_x1", "sg13g2_o21ai_1"), ("slice_end", "sg13g2_buf_1")]
