import shutil
import subprocess

from fastcarrysizer import topology

from conftest import ROOT


def _patched(tmp_path, patch):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / patch)],
                   check=True)
    return tmp_path


def _terminals(cell):
    return {(device.name, role): net for device in cell.devices
            for role, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source))}


def test_p2_cut_opens_only_the_a_bn_ci_branch(template, tmp_path):
    whole = topology.load("carry_direct_x1", template)
    cut = topology.load("carry_direct_x1", template, _patched(tmp_path, "carry_direct_p2_cut.patch"))
    before, after = _terminals(whole), _terminals(cut)
    changed = {key for key in before if before[key] != after[key]}
    assert changed == {("MN_P2_BN", "drain")}
    new_net = after[("MN_P2_BN", "drain")]
    assert new_net not in whole.nets()
    assert [key for key, net in after.items() if net == new_net] == [("MN_P2_BN", "drain")]
    # the node it left still joins the CI device of the same branch
    assert before[("MN_P2_BN", "drain")] == after[("MN_P2_CI", "source")]
