import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

from fastcarrysizer import column as columnmod
from fastcarrysizer import topology, verilog
from test_icarus import SimulationFailed, run, specify_delays

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "column8"
VECTORS = CASES / "vectors.txt"
ADDER_LIB = ROOT / "tests" / "cases" / "liberty" / "fa_slice_tt.lib"
SETTLE_FACTOR = 2
VECTOR = re.compile(r"([0-9a-f]{2}) ([0-9a-f]{2}) ([01]) ([0-9a-f]{3})")


def generator():
    spec = importlib.util.spec_from_file_location("column8_vectors", CASES / "vectors.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_vectors(path):
    """[(A, B, CI, sum)] of a vector file, whose every line but a comment must be a vector that adds up."""
    path = Path(path)
    if not path.is_file():
        raise SimulationFailed(f"no vector file at {path}")
    vectors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        match = VECTOR.fullmatch(line.strip())
        if not match:
            raise SimulationFailed(f"{path}:{number}: cannot read {line!r}")
        a, b, ci, total = (int(field, 16) for field in match.groups())
        if total != a + b + ci:
            raise SimulationFailed(f"{path}:{number}: {total:#x} is not {a:#x} + {b:#x} + {ci}")
        vectors.append((a, b, ci, total))
    if not vectors:
        raise SimulationFailed(f"{path} has no vectors")
    return vectors


def ripple(a, b, bits=8):
    """Number of propagating bits from bit 0 up, which is how far a change of CI travels."""
    length = 0
    while length < bits and (a ^ b) >> length & 1:
        length += 1
    return length


def committed_models(column, folder=ROOT / "verilog"):
    models = {}
    for cell in dict.fromkeys((column.end, *column.slices)):
        path = Path(folder) / f"{cell}.v"
        if not path.is_file():
            raise SimulationFailed(f"no Verilog of {cell} at {path}")
        models[cell] = path
    return models


def settle_time(column, models):
    """Twice the slowest path, taken as the end cap's slowest delay and the slowest slice delay in every bit."""
    end = specify_delays(Path(models[column.end]).read_text())[1]
    each = max(specify_delays(Path(models[cell]).read_text())[1] for cell in column.slices)
    return math.ceil((end + column.bits * each) * SETTLE_FACTOR * 1000) / 1000


def bench_text(column, vectors, settle):
    bits = column.bits
    pins = [f".A{bit}(a[{bit}])" for bit in range(bits)] + [f".B{bit}(b[{bit}])" for bit in range(bits)]
    pins += [".CI(ci)"] + [f".S{bit}(s[{bit}])" for bit in range(bits)] + [".CO(co)"]
    lines = ["`timescale 1ns/1ps", f"module test_{column.name};",
             f"  reg [{bits - 1}:0] a, b;", "  reg ci;", f"  wire [{bits - 1}:0] s;", "  wire co;",
             f"  {column.name} dut ({', '.join(pins)});", "", "  initial begin"]
    for step, (a, b, ci, _) in enumerate(vectors):
        lines.append(f"    a = {bits}'h{a:x}; b = {bits}'h{b:x}; ci = 1'b{ci};")
        lines.append(f'    #{settle:.3f} $display("settled {step} %b", {{co, s}});')
    lines += ['    $display("done");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(column, column_model, models, vectors, folder, settle=None):
    """Runs the vectors through the column and its cells under -gspecify and returns the wrong sums."""
    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in tools.items() if not path]
    if missing:
        raise SimulationFailed(f"{', '.join(missing)} not found")
    if settle is None:
        settle = settle_time(column, models)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench_text(column, vectors, settle))
    # the column includes its cells' files from the include path, as signoff compiles it
    folders = dict.fromkeys(f"-I{Path(path).parent}" for path in models.values())
    for cell, path in models.items():
        if Path(path).name != f"{cell}.v":
            raise SimulationFailed(f"the model of {cell} must be named {cell}.v, not {Path(path).name}")
    run([tools["iverilog"], "-gspecify", *folders, "-o", "bench.vvp", str(column_model), "bench.v"], folder,
        "iverilog")
    log = run([tools["vvp"], "-n", "bench.vvp"], folder, "vvp")
    if "done" not in log.split():
        raise SimulationFailed(f"the bench stopped early:\n{log}")

    seen = {}
    for line in log.splitlines():
        if match := re.fullmatch(r"settled (\d+) ([01xz]+)", line.strip()):
            seen[int(match[1])] = match[2]
    faults = []
    for step, (a, b, ci, total) in enumerate(vectors):
        wanted = f"{total:0{column.bits + 1}b}"
        if seen.get(step) != wanted:
            faults.append(f"step {step} (A={a:02x} B={b:02x} CI={ci}) after {settle} ns: "
                          f"{{CO, S}} = {seen.get(step)}, expected {wanted}")
    return faults


def check(column, column_model, models, vectors, folder, settle=None):
    faults = simulate(column, column_model, models, vectors, folder, settle)
    if faults:
        raise SimulationFailed(f"{column.name}: {len(faults)} wrong sums\n" + "\n".join(faults))


def swap_carries(text, column, bit):
    """The column Verilog with the carry-in and carry-out nets of one bit exchanged."""
    instance = column.instances[bit + 1]
    nets = column.connections(instance)
    inside, outside = nets["CI"], nets["CO"]
    line = next(line for line in text.splitlines() if f" {instance.name} " in line)
    swapped = line.replace(f".CI({inside})", f".CI({outside})").replace(f".CO({outside})", f".CO({inside})")
    assert swapped != line
    return text.replace(line, swapped)


@pytest.fixture(scope="module")
def column():
    return columnmod.load()


@pytest.fixture
def column_model(column, tmp_path):
    path = tmp_path / f"{column.name}.v"
    path.write_text(columnmod.verilog(column))
    return path


pytestmark = pytest.mark.shared_fixtures("case_models")


@pytest.fixture(scope="module")
def case_models(template, tmp_path_factory):
    """fa_slice from the case Liberty, the same model renamed fa_slice_m, and a hand-written slice_end."""
    folder = tmp_path_factory.mktemp("case_models")
    text = verilog.module(topology.load("fa_slice", template), ADDER_LIB)
    (folder / "fa_slice.v").write_text(text)
    (folder / "fa_slice_m.v").write_text(re.sub(r"\bfa_slice\b", "fa_slice_m", text).replace("_FA_SLICE_V", "_FA_SLICE_M_V"))
    shutil.copy(CASES / "slice_end.v", folder / "slice_end.v")
    return {cell: folder / f"{cell}.v" for cell in ("slice_end", "fa_slice", "fa_slice_m")}


# the committed column

def test_committed_column(column, column_model, tmp_path):
    """The column as build.py writes it, over the committed Verilog of its cells."""
    check(column, column_model, committed_models(column), read_vectors(VECTORS), tmp_path / "run")


def test_committed_column_with_swapped_carries_fails(column, column_model, tmp_path):
    column_model.write_text(swap_carries(column_model.read_text(), column, 3))
    with pytest.raises(SimulationFailed, match=r"wrong sums\nstep \d+ "):
        check(column, column_model, committed_models(column), read_vectors(VECTORS), tmp_path / "run")


def test_missing_slice_model_fails(column, tmp_path):
    folder = tmp_path / "verilog"
    folder.mkdir()
    for cell in ("slice_end", "fa_slice"):
        (folder / f"{cell}.v").write_text("")
    with pytest.raises(SimulationFailed, match=r"no Verilog of fa_slice_m at .*fa_slice_m\.v"):
        committed_models(column, folder)


# the vectors

def test_vector_file_is_generated():
    assert VECTORS.read_text() == generator().text()
    assert VECTORS.read_text().splitlines()[0].startswith("# written by tests/cases/column8/vectors.py")


def test_vectors_cover_every_run_length():
    vectors = read_vectors(VECTORS)
    assert len(vectors) == 34 + 256
    assert {(ripple(a, b), ci) for a, b, ci, _ in vectors} >= {(length, ci) for length in range(9) for ci in (0, 1)}

    # a step of CI alone ripples through the run, up for every length and down for every stopped one
    edges = {(ripple(a, b), before[2], ci) for before, (a, b, ci, _) in zip(vectors, vectors[1:])
             if before[:2] == (a, b) and before[2] != ci}
    assert {(length, 0, 1) for length in range(9)} <= edges
    assert {(length, 1, 0) for length in range(8)} <= edges


@pytest.mark.parametrize("a, b, length", [(0x00, 0x00, 0), (0x01, 0x01, 0), (0x01, 0x00, 1), (0x00, 0x02, 0),
                                          (0x55, 0xaa, 8), (0x55, 0x2a, 7), (0xd5, 0xaa, 7)])
def test_ripple(a, b, length):
    assert ripple(a, b) == length


@pytest.mark.parametrize("text, message", [
    ("# header\n", "has no vectors"),
    ("# header\n01 01 0 002\n01 01 0 003\n", r":3: 0x3 is not 0x1 \+ 0x1 \+ 0"),
    ("# header\n01 01 0 002\n1 01 0 002\n", r":3: cannot read '1 01 0 002'"),
    ("# header\n01 01 2 004\n", r":2: cannot read"),
    ("# header\n01 01 0 2\n", r":2: cannot read"),
    ("# header\n0g 01 0 002\n", r":2: cannot read")])
def test_garbled_vectors_fail(tmp_path, text, message):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    with pytest.raises(SimulationFailed, match=message):
        read_vectors(path)


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(SimulationFailed, match="no vector file"):
        read_vectors(tmp_path / "vectors.txt")


# the bench itself, on case models

def test_case_column_passes(column, column_model, case_models, tmp_path):
    check(column, column_model, case_models, read_vectors(VECTORS), tmp_path / "run")


@pytest.mark.parametrize("bit", [0, 3, 7])
def test_swapped_carries_fail(column, column_model, case_models, tmp_path, bit):
    column_model.write_text(swap_carries(column_model.read_text(), column, bit))
    with pytest.raises(SimulationFailed, match=r"wrong sums\nstep \d+ "):
        check(column, column_model, case_models, read_vectors(VECTORS), tmp_path / "run")


def test_sampling_before_the_full_ripple_fails(column, column_model, case_models, tmp_path):
    """Sampled 1 ps before a rising carry can cross eight slices, the run of eight must be caught."""
    rise = {}
    for cell in ("slice_end", "fa_slice"):
        found = re.search(r"\(CI \+=> CO\) = \(([\d.]+), [\d.]+\);", case_models[cell].read_text())
        rise[cell] = float(found[1])
    across = rise["slice_end"] + column.bits * rise["fa_slice"]
    vectors = read_vectors(VECTORS)
    faults = simulate(column, column_model, case_models, vectors, tmp_path / "run", settle=across - 0.001)
    full = vectors.index((0x55, 0xaa, 1, 0x100))
    assert any(fault.startswith(f"step {full} ") and "{CO, S} = 0" in fault for fault in faults)


@pytest.mark.parametrize("slower", ["fa_slice", "fa_slice_m"])
def test_settle_time_takes_the_slower_slice(column, tmp_path, slower):
    models = {}
    for cell, delays in (("slice_end", "(0.05, 0.07)"), ("fa_slice", "(0.2, 0.3)"), ("fa_slice_m", "(0.2, 0.3)")):
        if cell == slower:
            delays = "(0.4, 0.25)"
        models[cell] = tmp_path / f"{cell}.v"
        models[cell].write_text(f"specify\n (CI => CO) = {delays};\nendspecify\n")
    assert settle_time(column, models) == pytest.approx(2 * (0.07 + 8 * 0.4))


def test_settle_time_of_unreadable_model_fails(column, case_models, tmp_path):
    models = dict(case_models, slice_end=tmp_path / "slice_end.v")
    models["slice_end"].write_text("module slice_end (CO, CI); endmodule\n")
    with pytest.raises(SimulationFailed, match="no specify block"):
        settle_time(column, models)


def test_compile_error_fails(column, column_model, case_models, tmp_path):
    column_model.write_text(column_model.read_text().replace("endmodule", ""))
    with pytest.raises(SimulationFailed, match="iverilog failed"):
        check(column, column_model, case_models, read_vectors(VECTORS), tmp_path / "run")


def test_missing_iverilog_fails(column, column_model, case_models, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationFailed, match="iverilog, vvp not found"):
        check(column, column_model, case_models, read_vectors(VECTORS), tmp_path / "run")
