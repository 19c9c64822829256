import re

import pytest

from fastcarrysizer import liberty

from conftest import KIT, ROOT, extracted_cell, run_plain_deck

LIBERTY = ROOT / "lib" / "fastcarry_ss_1p08V_125C.lib"
VDD = 1.08

# signoff's arcs check allows 5% or 2 ps
RELATIVE, ABSOLUTE_PS = 0.05, 2.0

DECK = """hand check of the {cell} CI to CO side states at ss
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerMOShv.lib mos_ss
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option seed=1
.temp 125
.include "{netlist}"

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* straight ramps whose full swing lasts the slew over 0.6, from 100 ps
{sources}

* A and B held at 10 and at 01, every output loaded by the table's least load
{instances}

.option method=gear reltol=1e-4
.tran 1p {stop_ns}n 0 5p
{measures}
.end
"""


def plain_figures(cell, slews_ns, load_pf, folder):
    """{(slew index, edge, side): (delay ps, slew ps)} of CI to CO, each side state from its own operating point."""
    netlist = extracted_cell(cell)
    ports = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist.read_text())[1].split()
    sources, instances, measures, names = [], [], [], []
    for index, slew in enumerate(slews_ns):
        end = 0.1 + slew / 0.6
        sources.append(f"vup{index} up{index} 0 pwl(0 0 0.1n 0 {end:.6g}n {VDD})")
        sources.append(f"vdown{index} down{index} 0 pwl(0 {VDD} 0.1n {VDD} {end:.6g}n 0)")
        for edge, source in (("rise", "up"), ("fall", "down")):
            for side, (a, b) in (("10", ("high", "low")), ("01", ("low", "high"))):
                tag = f"{edge}{side}_{index}"
                nets = {"A": a, "B": b, "CI": f"{source}{index}", "VDD": "vdd", "VSS": "0"}
                outputs = [port for port in ports if port not in nets]
                instances.append(f"x{tag} {' '.join(nets.get(port, f'{port.lower()}_{tag}') for port in ports)} {cell}")
                instances += [f"c{port.lower()}_{tag} {port.lower()}_{tag} 0 {load_pf}p" for port in outputs]
                co, low, high = f"v(co_{tag})", f"{0.2 * VDD:.6g}", f"{0.8 * VDD:.6g}"
                first, second = (low, high) if edge == "rise" else (high, low)
                measures.append(f".meas tran delay_{tag} trig v({source}{index}) val={VDD / 2:.6g} {edge}=1 "
                                f"targ {co} val={VDD / 2:.6g} {edge}=1")
                measures.append(f".meas tran slew_{tag} trig {co} val={first} {edge}=1 targ {co} val={second} {edge}=1")
                names += [f"delay_{tag}", f"slew_{tag}"]
    text = DECK.format(cell=cell, models=KIT / "libs.tech" / "ngspice" / "models", netlist=netlist, vdd=VDD,
                       sources="\n".join(sources), instances="\n".join(instances),
                       stop_ns=f"{0.1 + max(slews_ns) / 0.6 + 1.5:.6g}", measures="\n".join(measures))
    values = run_plain_deck(text, folder, names)
    return {(index, edge, side): (values[f"delay_{edge}{side}_{index}"] * 1e12, values[f"slew_{edge}{side}_{index}"] * 1e12)
            for index in range(len(slews_ns)) for edge in ("rise", "fall") for side in ("10", "01")}


@pytest.mark.parametrize("cell", ["carry_direct_x1", "fa_slice", "fa_slice_m"])
def test_ci_to_co_tables_hold_the_slower_side_state(cell, tmp_path):
    """At the largest and the least slew and 1 fF, each CI to CO table holds the greater of the two side states."""
    arc, = [arc for arc in liberty.read(LIBERTY).cell(cell).arcs("CO") if arc.related_pin == "CI"]
    assert arc.when == ""
    table = arc.tables["rise_transition"]
    rows = (len(table.slews) - 1, 0)
    found = plain_figures(cell, [table.slews[row] for row in rows], table.loads[0], tmp_path)

    missed = []
    for (index, row), edge in ((pair, edge) for pair in enumerate(rows) for edge in ("rise", "fall")):
        for kind, column in ((f"cell_{edge}", 0), (f"{edge}_transition", 1)):
            plain = max(found[index, edge, side][column] for side in ("10", "01"))
            value = arc.tables[kind].entry(row, 0) * 1e3
            if abs(value - plain) > max(RELATIVE * plain, ABSOLUTE_PS):
                sides = ", ".join(f"{side}: {found[index, edge, side][column]:.1f}" for side in ("10", "01"))
                missed.append(f"{kind} at slew {table.slews[row]} ns: table {value:.1f} ps, plain deck {sides} ps")
    assert not missed, "\n".join(missed)
