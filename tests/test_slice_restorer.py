"""A restorer 16 times as wide as the pass devices holds H against them. The bench runs on the schematic at
tt; a sizing of 8 times still switched H and gave sum_ps of 626 ps, and 12 times left H unsettled."""

import json
import re
import shutil
import subprocess
import sys

from fastcarrysizer import topology
from conftest import ROOT
from test_slice_hand import bench_header, kit_inverter

CASE = ROOT / "tests" / "cases" / "slice" / "strong_restorer"


def schematic(path, *cdls):
    """The CDL texts with the kit's MOS subcircuits called as such, and the kit's sg13g2_inv_1."""
    texts = [re.sub(r"(?m)^\*\.PININFO.*\n", "", re.sub(r"(?m)^M", "XM", cdl)) for cdl in cdls]
    path.write_text("\n".join(texts) + f"\n{kit_inverter()}\n")
    return path


def mirrored(cdl):
    """A CDL of fa_slice renamed fa_slice_m, which has the same devices."""
    return re.sub(r"(?im)^(\.subckt\s+)fa_slice\b", r"\1fa_slice_m", cdl)


def run_bench(netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "fastcarrysizer.measure", "slice", "benches/slice.sp",
               "--header", str(bench_header(folder / "header.spice")), "--netlist", str(netlist),
               "--folder", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_case_netlist_is_the_sizing_written_by_topology(template, tmp_path):
    folder = tmp_path / "cells" / "fa_slice"
    folder.mkdir(parents=True)
    for name in ("cell.toml", "topology.sp"):
        shutil.copy(ROOT / "cells" / "fa_slice" / name, folder / name)
    shutil.copy(CASE / "sizing.json", folder / "sizing.json")
    assert topology.cdl(topology.load("fa_slice", template, tmp_path)) == (CASE / "fa_slice.cdl").read_text()

    committed = json.loads((ROOT / "cells" / "fa_slice" / "sizing.json").read_text())
    strong = json.loads((CASE / "sizing.json").read_text())
    assert {name for name in strong if strong[name] != committed[name]} == {"wpr"}
    assert strong["wpr"] >= 16 * strong["wnx"]


def test_strong_restorer_holds_h_and_fails_the_sum_steps(tmp_path):
    cdl = (CASE / "fa_slice.cdl").read_text()
    cells = schematic(tmp_path / "cells.spice", cdl, mirrored(cdl))
    done = run_bench(cells, tmp_path / "run")
    assert done.returncode == 1, done.stdout[-3000:]
    assert "h_swing_pct" not in done.stdout and "sum_ps" not in done.stdout

    # S never crosses in the steps that must switch H
    failed = re.search(r"measure (\S+(?:, \S+)*) failed", done.stderr)
    assert failed, done.stderr[-3000:]
    steps = failed[1].split(", ")
    assert steps and all(re.fullmatch(r"(mirror_)?s[ab]_(rise|fall)_\w+_s", step) for step in steps)
    assert {step.startswith("mirror_") for step in steps} == {True, False}

    # and H and HN are left fighting between the rails there
    log = (tmp_path / "run" / "slice_steps.log").read_text()
    name = steps[0].removesuffix("_s")
    levels = {node: float(re.search(rf"(?m)^{name}_{node}_settled\s*=\s*(\S+)", log)[1]) for node in ("h", "hn")}
    assert all(0.2 * 1.2 < level < 0.8 * 1.2 for level in levels.values()), levels
