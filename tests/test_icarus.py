import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from fastcarrysizer import topology, verilog

ROOT = Path(__file__).resolve().parent.parent
CASE_LIB = ROOT / "tests" / "cases" / "liberty" / "rowcells_tt.lib"
ADDER_LIB = ROOT / "tests" / "cases" / "liberty" / "fa_slice_tt.lib"
SETTLE_FACTOR = 2
TIMEOUT = 120
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


class SimulationFailed(Exception):
    pass


def row_cells(root=ROOT):
    """Every described cell but a column, which has neither a function of its own nor Liberty."""
    return sorted(path.parent.name for path in (Path(root) / "cells").glob("*/cell.toml")
                  if "column" not in tomllib.loads(path.read_text()))


ROW_CELLS = row_cells()


# the function, read apart from fastcarrysizer.verilog

def evaluate(function, values):
    """Value of a cell.toml function; ! binds first, then &, ^ and |."""
    tokens = []
    position = 0
    while position < len(function.rstrip()):
        match = TOKEN.match(function, position)
        if not match:
            raise SimulationFailed(f"cannot read {function!r} at {function[position:]!r}")
        tokens.append(match[1] or match[2])
        position = match.end()
    tokens.append(None)
    place = [0]

    def take():
        token = tokens[place[0]]
        place[0] += 1
        return token

    def binary(operator, lower):
        result = lower()
        while tokens[place[0]] == operator:
            take()
            right = lower()
            result = {"|": result | right, "^": result ^ right, "&": result & right}[operator]
        return result

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            result = either()
            if take() != ")":
                raise SimulationFailed(f"unbalanced parentheses in {function!r}")
            return result
        if token not in values:
            raise SimulationFailed(f"{token!r} in {function!r} is not an input")
        return values[token]

    def both():
        return binary("&", unary)

    def differ():
        return binary("^", both)

    def either():
        return binary("|", differ)

    result = either()
    if tokens[place[0]] is not None:
        raise SimulationFailed(f"text left over in {function!r}")
    return result


def walk(count):
    """Input vectors from all zeros that take every single-input change once, both ways (an Euler circuit)."""
    unused = {vector: list(range(count)) for vector in range(1 << count)}
    stack, circuit = [0], []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(vector ^ (1 << unused[vector].pop(0)))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def bits(vector, inputs):
    """{input: level}; the first input is the vector's highest bit."""
    return {name: (vector >> (len(inputs) - 1 - place)) & 1 for place, name in enumerate(inputs)}


def specify_delays(text):
    """(fastest, slowest) path delay in ns; every statement of the block must read as a path."""
    block = re.search(r"(?s)\bspecify\b(.*?)\bendspecify\b", text)
    if not block:
        raise SimulationFailed("the Verilog has no specify block")
    delays = []
    for statement in filter(str.strip, block[1].split(";")):
        path = re.fullmatch(r"\s*(?:if\s*\(.*?\)\s*)?\([^()]*=>[^()]*\)\s*=\s*\(?([^()]*)\)?\s*", statement, re.S)
        if not path:
            raise SimulationFailed(f"cannot read {statement.strip()!r} in the specify block")
        for value in re.split("[,:]", path[1]):
            try:
                delays.append(float(value))
            except ValueError:
                raise SimulationFailed(f"cannot read the delay {value.strip()!r} in {statement.strip()!r}") from None
    if not delays or min(delays) <= 0:
        raise SimulationFailed(f"no positive delays in the specify block: {delays}")
    return min(delays), max(delays)


def bench_text(name, inputs, outputs, vectors, early, settle):
    picked = "{" + ", ".join(inputs) + "}"
    shown = " ".join(["%b"] * len(outputs))
    lines = ["`timescale 1ns/1ps", f"module test_{name};",
             f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             f"  {name} dut ({', '.join(f'.{pin}({pin})' for pin in (*outputs, *inputs))});",
             "  initial begin"]
    for step, vector in enumerate(vectors):
        lines.append(f"    {picked} = {len(inputs)}'b{vector:0{len(inputs)}b};")
        if step:
            lines.append(f'    #{early:.3f} $display("early {step} {shown}", {", ".join(outputs)});')
            lines.append(f'    #{settle - early:.3f} $display("settled {step} {shown}", {", ".join(outputs)});')
        else:
            lines.append(f'    #{settle:.3f} $display("settled {step} {shown}", {", ".join(outputs)});')
    lines += ['    $display("done");', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{what} took longer than {TIMEOUT} s") from None
    if done.returncode or re.search(r"\berror\b", done.stderr, re.I):
        raise SimulationFailed(f"{what} failed ({done.returncode}): {done.stdout}{done.stderr}")
    return done.stdout


def simulate(name, model, description, folder):
    """Runs every vector through the model under -gspecify and returns what differs from the function."""
    tools = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in tools.items() if not path]
    if missing:
        raise SimulationFailed(f"{', '.join(missing)} not found")
    inputs, functions = description["inputs"], description["function"]
    outputs = list(functions)
    fastest, slowest = specify_delays(Path(model).read_text())
    early = math.floor(fastest / 2 * 1000) / 1000
    settle = math.ceil(slowest * SETTLE_FACTOR * 1000) / 1000
    if early < 0.001:
        raise SimulationFailed(f"the fastest path, {fastest} ns, leaves no time to look before it")
    vectors = walk(len(inputs))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench_text(name, inputs, outputs, vectors, early, settle))
    run([tools["iverilog"], "-gspecify", "-o", "bench.vvp", str(model), "bench.v"], folder, "iverilog")
    log = run([tools["vvp"], "-n", "bench.vvp"], folder, "vvp")

    expected = [tuple(evaluate(functions[output], bits(vector, inputs)) for output in outputs) for vector in vectors]
    seen = {}
    for line in log.splitlines():
        if match := re.fullmatch(r"(early|settled) (\d+) ([01xz ]+)", line.strip()):
            seen[match[1], int(match[2])] = tuple(int(level) if level in "01" else level for level in match[3].split())
    if "done" not in log.split():
        raise SimulationFailed(f"the bench stopped early:\n{log}")
    faults = []
    for step, vector in enumerate(vectors):
        shown = " ".join(f"{pin}={level}" for pin, level in bits(vector, inputs).items())
        checks = [("settled", expected[step], f"after {settle} ns")]
        if step:
            checks.append(("early", expected[step - 1], f"at {early} ns, before the fastest path"))
        for kind, wanted, when in checks:
            got = seen.get((kind, step))
            if got != wanted:
                faults.append(f"step {step} ({shown}) {when}: {dict(zip(outputs, got or ()))}, "
                              f"expected {dict(zip(outputs, wanted))}")
    return faults


def check(name, model, description, folder):
    faults = simulate(name, model, description, folder)
    if faults:
        raise SimulationFailed(f"{name}: {len(faults)} wrong outputs\n" + "\n".join(faults))


def description_of(folder):
    return tomllib.loads((folder / "cell.toml").read_text())


# every built row cell, through its committed Verilog

@pytest.mark.parametrize("name", ROW_CELLS)
def test_committed_verilog(name, tmp_path):
    check(name, ROOT / "verilog" / f"{name}.v", description_of(ROOT / "cells" / name), tmp_path)


def test_columns_are_left_out(tmp_path):
    for name, text in (("stack4", '[column]\nend = "slice_end"\nslices = ["fa_slice", "fa_slice_m"]\nbits = 4\n'),
                       ("fa_slice_m", 'mirror_of = "fa_slice"\ninputs = ["A", "B", "CI"]\n'),
                       ("slice_end", 'inputs = ["CI"]\n[function]\nCO = "CI"\n[block]\nend = true\n')):
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / "cell.toml").write_text(text)
    assert row_cells(tmp_path) == ["fa_slice_m", "slice_end"]


# the bench itself

def test_walk_takes_every_change():
    for count in (1, 2, 3, 4):
        vectors = walk(count)
        steps = list(zip(vectors, vectors[1:]))
        assert vectors[0] == 0
        assert set(vectors) == set(range(1 << count))
        assert all(bin(first ^ second).count("1") == 1 for first, second in steps)
        assert sorted(steps) == sorted((vector, vector ^ (1 << bit)) for vector in range(1 << count)
                                       for bit in range(count))


@pytest.mark.parametrize("function, values, result", [
    ("!A & B", {"A": 0, "B": 1}, 1), ("!A & B", {"A": 1, "B": 1}, 0), ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0), ("A & B | C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A ^ B | C", {"A": 1, "B": 1, "C": 0}, 0), ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("(A & B) | (A & CI) | (B & CI)", {"A": 1, "B": 0, "CI": 1}, 1)])
def test_evaluate(function, values, result):
    assert evaluate(function, values) == result


@pytest.mark.parametrize("function", ["A &", "(A | B", "A + B", "A & Q"])
def test_evaluate_refuses(function):
    with pytest.raises(SimulationFailed):
        evaluate(function, {"A": 0, "B": 1})


@pytest.fixture
def modelled(template, tmp_path):
    """aoi21_x1 written with specify delays from the case Liberty, and a copy of its cell folder."""
    cell = topology.load("aoi21_x1", template)
    model = tmp_path / "aoi21_x1.v"
    model.write_text(verilog.module(cell, CASE_LIB))
    folder = tmp_path / "cells" / "aoi21_x1"
    shutil.copytree(ROOT / "cells" / "aoi21_x1", folder)
    return model, folder


def test_case_model_passes(modelled, tmp_path):
    model, folder = modelled
    check("aoi21_x1", model, description_of(folder), tmp_path / "run")


def test_wrong_function_fails(modelled, tmp_path):
    model, folder = modelled
    toml = folder / "cell.toml"
    toml.write_text(toml.read_text().replace('Y = "!((A1 & A2) | B1)"', 'Y = "!((A1 | A2) & B1)"'))
    assert description_of(folder)["function"]["Y"] == "!((A1 | A2) & B1)"
    with pytest.raises(SimulationFailed, match=r"wrong outputs\nstep \d+ \(A1=\d A2=\d B1=\d\) after"):
        check("aoi21_x1", model, description_of(folder), tmp_path / "run")


def test_path_without_delay_fails(modelled, tmp_path):
    # Icarus passes an input that has no specify path through at once
    model, folder = modelled
    model.write_text(model.read_text().replace("    (A1 -=> Y) = (0.075, 0.068);\n", ""))
    faults = simulate("aoi21_x1", model, description_of(folder), tmp_path / "run")
    assert faults
    assert all("before the fastest path" in fault for fault in faults)


def test_no_specify_block_fails(modelled, tmp_path):
    model, folder = modelled
    model.write_text(re.sub(r"(?s)\n  specify.*endspecify", "", model.read_text()))
    with pytest.raises(SimulationFailed, match="no specify block"):
        check("aoi21_x1", model, description_of(folder), tmp_path / "run")


@pytest.mark.parametrize("text, fastest, slowest", [
    ("specify\n (A => Y) = (0.03, 0.05);\n (B -=> Y) = 0.04;\nendspecify", 0.03, 0.05),
    ("specify\n (A => Y) = (0.05, 0.03);\n (B +=> Y) = (0.02:0.06:0.07);\nendspecify", 0.02, 0.07),
    ("specify\n if (~B & C | B & ~C) (A -=> Y) = (0.05, 0.08);\n if (!(B ^ C)) (A +=> Y) = (0.01, 0.04);\nendspecify", 0.01, 0.08)])
def test_specify_delays(text, fastest, slowest):
    assert specify_delays(text) == (fastest, slowest)


@pytest.mark.parametrize("text, message", [
    ("module m; endmodule", "no specify block"),
    ("specify\n (A => Y) = (0.03, fast);\nendspecify", "cannot read the delay 'fast'"),
    ("specify\n $width(posedge A, 0.1);\nendspecify", "cannot read '\\$width"),
    ("specify\n (A => Y) = (0, 0);\nendspecify", "no positive delays")])
def test_specify_delays_refused(text, message):
    with pytest.raises(SimulationFailed, match=message):
        specify_delays(text)


def test_compile_error_fails(modelled, tmp_path):
    model, folder = modelled
    model.write_text(model.read_text().replace("endmodule", ""))
    with pytest.raises(SimulationFailed, match="iverilog failed"):
        check("aoi21_x1", model, description_of(folder), tmp_path / "run")


def test_missing_iverilog_fails(modelled, tmp_path, monkeypatch):
    model, folder = modelled
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationFailed, match="iverilog, vvp not found"):
        check("aoi21_x1", model, description_of(folder), tmp_path / "run")


# fa_slice: two outputs, and a conditional path for each sense of A, B and CI to S

@pytest.fixture
def adder(template, tmp_path):
    cell = topology.load("fa_slice", template)
    model = tmp_path / "fa_slice.v"
    model.write_text(verilog.module(cell, ADDER_LIB))
    return model, description_of(ROOT / "cells" / "fa_slice")


def test_adder_case_model_passes(adder, tmp_path):
    model, description = adder
    assert "if (~B & CI | B & ~CI) (A -=> S)" in model.read_text()
    check("fa_slice", model, description, tmp_path / "run")


def test_adder_without_one_conditional_path_fails(adder, tmp_path):
    """Without its path for B ^ CI, A reaches S at once in those side states, and only there."""
    model, description = adder
    text = model.read_text()
    line = "    if (~B & CI | B & ~CI) (A -=> S) = (0.157, 0.168);\n"
    assert line in text
    model.write_text(text.replace(line, ""))
    faults = simulate("fa_slice", model, description, tmp_path / "run")
    assert faults
    assert all("before the fastest path" in fault for fault in faults)
    changed = [re.search(r"\((A=\d) (B=\d) (CI=\d)\)", fault).groups() for fault in faults]
    assert all(b[-1] != ci[-1] for _, b, ci in changed)
    assert len(faults) == 4


def test_adder_wrong_carry_fails(adder, tmp_path):
    model, description = adder
    description["function"]["CO"] = "(A & B) | (A & CI)"
    with pytest.raises(SimulationFailed, match=r"wrong outputs\nstep \d+ \(A=\d B=\d CI=\d\) after"):
        check("fa_slice", model, description, tmp_path / "run")
