import re
import shutil
from pathlib import Path

import pytest

from fastcarrysizer import column as columnmod
from fastcarrysizer.column import ColumnError

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = '''[column]
end = "slice_end"
slices = ["fa_slice", "fa_slice_m"]
bits = 8
'''
WHERE = "cells/column8/cell.toml"

CDL = """* column8, written by fastcarrysizer.column from cells/column8
.SUBCKT column8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I B0:I B1:I B2:I B3:I B4:I B5:I B6:I B7:I CI:I \
S0:O S1:O S2:O S3:O S4:O S5:O S6:O S7:O CO:O VDD:B VSS:B
XEND CI C0 VDD VSS slice_end
XBIT0 A0 B0 C0 S0 C1 VDD VSS fa_slice
XBIT1 A1 B1 C1 S1 C2 VDD VSS fa_slice_m
XBIT2 A2 B2 C2 S2 C3 VDD VSS fa_slice
XBIT3 A3 B3 C3 S3 C4 VDD VSS fa_slice_m
XBIT4 A4 B4 C4 S4 C5 VDD VSS fa_slice
XBIT5 A5 B5 C5 S5 C6 VDD VSS fa_slice_m
XBIT6 A6 B6 C6 S6 C7 VDD VSS fa_slice
XBIT7 A7 B7 C7 S7 CO VDD VSS fa_slice_m
.ENDS
"""


@pytest.fixture(scope="module")
def column():
    return columnmod.load()


def tree(tmp_path, description=DESCRIPTION):
    """A root with the slices' and the end's descriptions and one column description."""
    for name in ("fa_slice", "fa_slice_m", "slice_end"):
        shutil.copytree(ROOT / "cells" / name, tmp_path / "cells" / name)
    (tmp_path / "cells" / "column8").mkdir()
    if description is not None:
        (tmp_path / "cells" / "column8" / "cell.toml").write_text(description)
    return tmp_path


# the committed description

def test_committed_description(column):
    assert (column.name, column.end, column.bits) == ("column8", "slice_end", 8)
    assert column.slices == ("fa_slice", "fa_slice_m")
    assert " ".join(column.ports) == ("A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI "
                                      "S0 S1 S2 S3 S4 S5 S6 S7 CO VDD VSS")
    assert [instance.name for instance in column.instances] == ["XEND"] + [f"XBIT{bit}" for bit in range(8)]
    assert column.carries() == tuple(f"C{bit}" for bit in range(8))


def test_instances(column):
    end, bit0, bit1, *_, bit7 = column.instances
    assert tuple(end) == ("XEND", "slice_end", ("CI", "C0", "VDD", "VSS"))
    assert tuple(bit0) == ("XBIT0", "fa_slice", ("A0", "B0", "C0", "S0", "C1", "VDD", "VSS"))
    assert tuple(bit1) == ("XBIT1", "fa_slice_m", ("A1", "B1", "C1", "S1", "C2", "VDD", "VSS"))
    assert tuple(bit7) == ("XBIT7", "fa_slice_m", ("A7", "B7", "C7", "S7", "CO", "VDD", "VSS"))
    assert column.connections(bit1) == {"A": "A1", "B": "B1", "CI": "C1", "S": "S1", "CO": "C2",
                                        "VDD": "VDD", "VSS": "VSS"}


def test_cdl(column):
    text = columnmod.cdl(column)
    assert text == CDL
    lines = text.splitlines()
    assert "XBIT0 A0 B0 C0 S0 C1 VDD VSS fa_slice" in lines
    assert "XBIT1 A1 B1 C1 S1 C2 VDD VSS fa_slice_m" in lines
    assert "XBIT7 A7 B7 C7 S7 CO VDD VSS fa_slice_m" in lines


def test_verilog(column):
    text = columnmod.verilog(column)
    lines = text.splitlines()
    assert lines[0] == "// column8: written by fastcarrysizer.column from cells/column8/cell.toml"
    ports = ", ".join([f"A{bit}" for bit in range(8)] + [f"B{bit}" for bit in range(8)] + ["CI"]
                      + [f"S{bit}" for bit in range(8)] + ["CO"])
    assert f"module column8 ({ports});" in lines
    assert "  wire C0, C1, C2, C3, C4, C5, C6, C7;" in lines
    assert "  slice_end XEND (.CI(CI), .CO(C0));" in lines
    assert "  fa_slice XBIT0 (.A(A0), .B(B0), .CI(C0), .S(S0), .CO(C1));" in lines
    assert "  fa_slice_m XBIT1 (.A(A1), .B(B1), .CI(C1), .S(S1), .CO(C2));" in lines
    assert "  fa_slice_m XBIT7 (.A(A7), .B(B7), .CI(C7), .S(S7), .CO(CO));" in lines
    assert len([line for line in lines if re.match(r"  \w+ X\w+ \(", line)]) == 9
    for absent in ("specify", "celldefine", "VDD", "VSS", "assign"):
        assert absent not in text


def test_other_description(tmp_path):
    """Three slices over two bits: the slices cycle in the given order, and bit 1 drives CO."""
    description = DESCRIPTION.replace('["fa_slice", "fa_slice_m"]', '["fa_slice_m", "fa_slice", "fa_slice_m"]')
    root = tree(tmp_path, description.replace("bits = 8", "bits = 2"))
    column = columnmod.load(root=root)
    assert [(instance.cell, instance.nets) for instance in column.instances] == [
        ("slice_end", ("CI", "C0", "VDD", "VSS")),
        ("fa_slice_m", ("A0", "B0", "C0", "S0", "C1", "VDD", "VSS")),
        ("fa_slice", ("A1", "B1", "C1", "S1", "CO", "VDD", "VSS"))]
    assert " ".join(column.ports) == "A0 A1 B0 B1 CI S0 S1 CO VDD VSS"


def test_one_bit(tmp_path):
    column = columnmod.load(root=tree(tmp_path, DESCRIPTION.replace("bits = 8", "bits = 1")))
    assert [instance.nets for instance in column.instances] == [("CI", "C0", "VDD", "VSS"),
                                                               ("A0", "B0", "C0", "S0", "CO", "VDD", "VSS")]


# port orders

def test_ports_from_topology(tmp_path):
    root = tree(tmp_path)
    assert columnmod.subcircuit_ports("fa_slice", root) == ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    assert columnmod.subcircuit_ports("fa_slice_m", root) == ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    assert columnmod.subcircuit_ports("slice_end", root) == ("CI", "CO", "VDD", "VSS")
    assert columnmod.subcircuit_ports("nand9", root) is None


def test_ports_on_continuation_lines(tmp_path):
    folder = tmp_path / "cells" / "slice_end"
    folder.mkdir(parents=True)
    (folder / "topology.sp").write_text("* end cap\n.SUBCKT slice_end CO\n+ CI VSS\n+ VDD\n"
                                        "MN1 a CI VSS VSS sg13_lv_nmos\n.ENDS\n")
    assert columnmod.subcircuit_ports("slice_end", tmp_path) == ("CO", "CI", "VSS", "VDD")


def test_topology_of_another_cell_fails(tmp_path):
    folder = tmp_path / "cells" / "slice_end"
    folder.mkdir(parents=True)
    (folder / "topology.sp").write_text(".subckt slice_cap CI CO VDD VSS\n.ends\n")
    with pytest.raises(ColumnError, match="cells/slice_end/topology.sp has no .subckt slice_end"):
        columnmod.subcircuit_ports("slice_end", tmp_path)


def test_ports_in_another_order_are_followed(tmp_path):
    root = tree(tmp_path)
    (root / "cells" / "slice_end" / "topology.sp").write_text(".subckt slice_end VDD VSS CO CI\n.ends\n")
    column = columnmod.load(root=root)
    assert column.instances[0].nets == ("VDD", "VSS", "C0", "CI")
    assert "XEND VDD VSS C0 CI slice_end" in columnmod.cdl(column).splitlines()
    assert "  slice_end XEND (.CO(C0), .CI(CI));" in columnmod.verilog(column).splitlines()


# errors in the description

@pytest.mark.parametrize("description, message", [
    (None, "cells/column8/cell.toml is missing"),
    ("[column\nend = 1\n", "cells/column8/cell.toml: "),
    ('end = "slice_end"\n', "has no \\[column\\] table"),
    (DESCRIPTION.replace('end = "slice_end"\n', ""), r"\[column\] has no end"),
    (DESCRIPTION.replace('slices = ["fa_slice", "fa_slice_m"]\n', ""), r"\[column\] has no slices"),
    (DESCRIPTION.replace("bits = 8\n", ""), r"\[column\] has no bits"),
    (DESCRIPTION.replace("bits = 8\n", "bit = 8\n"), r"\[column\] has no bits"),
    (DESCRIPTION + "pitch = 4.32\n", "unknown keys pitch"),
    (DESCRIPTION.replace("bits = 8", "bits = 0"), "bits must be a positive whole number, not 0"),
    (DESCRIPTION.replace("bits = 8", "bits = -8"), "bits must be a positive whole number, not -8"),
    (DESCRIPTION.replace("bits = 8", "bits = 8.0"), "bits must be a positive whole number, not 8.0"),
    (DESCRIPTION.replace("bits = 8", 'bits = "8"'), "bits must be a positive whole number, not '8'"),
    (DESCRIPTION.replace("bits = 8", "bits = true"), "bits must be a positive whole number, not True"),
    (DESCRIPTION.replace('"slice_end"', '"slice_cap"'), "unknown cell slice_cap"),
    (DESCRIPTION.replace('"fa_slice_m"]', '"fa_slice_x"]'), "unknown cell fa_slice_x"),
    (DESCRIPTION.replace('["fa_slice", "fa_slice_m"]', '["fa_slice"]'), "at least two cells"),
    (DESCRIPTION.replace('["fa_slice", "fa_slice_m"]', "[]"), "at least two cells"),
    (DESCRIPTION.replace('["fa_slice", "fa_slice_m"]', '"fa_slice"'), "at least two cells"),
    (DESCRIPTION.replace('["fa_slice", "fa_slice_m"]', '["fa_slice", 7]'), "7 is not a cell name"),
    (DESCRIPTION.replace('end = "slice_end"', 'end = "fa_slice"'), "fa_slice has ports A B CI S CO VDD VSS, but"),
    (DESCRIPTION.replace('"fa_slice_m"]', '"slice_end"]'), "slice_end has ports CI CO VDD VSS, but")])
def test_description_errors(tmp_path, description, message):
    root = tree(tmp_path, description)
    with pytest.raises(ColumnError, match=message) as raised:
        columnmod.load(root=root)
    assert str(raised.value).startswith(WHERE)


def test_two_slices_and_one_bit_are_enough(tmp_path):
    description = DESCRIPTION.replace("bits = 8", "bits = 1").replace('"fa_slice_m"]', '"fa_slice"]')
    column = columnmod.load(root=tree(tmp_path, description))
    assert (column.slices, column.bits) == (("fa_slice", "fa_slice"), 1)
