import pytest

from conftest import KIT, bench_run, extracted_cell, run_plain_deck

# the decks differ in time step, start time and the drivers of A and B, which moved the delays
# by less than 1 ps on the schematic and on the extracted netlist
TOLERANCE_PS = 2.0

DECK = """hand check of the carry_direct_x1 carry at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option seed=1
.temp 25
.include "{carry}"
.include "{inverter}"

vdd vdd 0 1.2

* ci sources: 96.6 ps from 20 to 80%, starting at 0.5 ns
* every edge starts from the operating point, as in the bench, because a second edge
* finds the stack nodes charged by the first and is a few ps faster
vup up_source 0 pwl(0 1.2 0.5n 1.2 0.661n 0)
vdown down_source 0 pwl(0 0 0.5n 0 0.661n 1.2)
vhigh high_source 0 0
vlow low_source 0 1.2
xhigh high high_source vdd 0 sg13g2_inv_1
xlow low low_source vdd 0 sg13g2_inv_1

* A low, B high
xci_rise01 ci_driver_rise01 up_source vdd 0 sg13g2_inv_1
xdriver_rise01 vdd 0 ci_driver_rise01 ci_rise01 vdd 0 carry_direct_x1
xdut_rise01 low high ci_rise01 co_rise01 vdd 0 carry_direct_x1
xload_rise01 0 vdd co_rise01 spare_rise01 vdd 0 carry_direct_x1
xci_fall01 ci_driver_fall01 down_source vdd 0 sg13g2_inv_1
xdriver_fall01 vdd 0 ci_driver_fall01 ci_fall01 vdd 0 carry_direct_x1
xdut_fall01 low high ci_fall01 co_fall01 vdd 0 carry_direct_x1
xload_fall01 0 vdd co_fall01 spare_fall01 vdd 0 carry_direct_x1

* A high, B low
xci_rise10 ci_driver_rise10 up_source vdd 0 sg13g2_inv_1
xdriver_rise10 vdd 0 ci_driver_rise10 ci_rise10 vdd 0 carry_direct_x1
xdut_rise10 high low ci_rise10 co_rise10 vdd 0 carry_direct_x1
xload_rise10 0 vdd co_rise10 spare_rise10 vdd 0 carry_direct_x1
xci_fall10 ci_driver_fall10 down_source vdd 0 sg13g2_inv_1
xdriver_fall10 vdd 0 ci_driver_fall10 ci_fall10 vdd 0 carry_direct_x1
xdut_fall10 high low ci_fall10 co_fall10 vdd 0 carry_direct_x1
xload_fall10 0 vdd co_fall10 spare_fall10 vdd 0 carry_direct_x1

* ngspice 45 with the OSDI models can fail a tiny last step just short of the stop time, so a breakpoint
* half a step before the stop sets the last step
vmark mark 0 pwl(0 0 2.999n 0 3n 0)
rmark mark 0 1
.tran 2p 3n 0 2p
.meas tran rise01 trig v(ci_rise01) val=0.6 rise=1 targ v(co_rise01) val=0.6 rise=1
.meas tran fall01 trig v(ci_fall01) val=0.6 fall=1 targ v(co_fall01) val=0.6 fall=1
.meas tran rise10 trig v(ci_rise10) val=0.6 rise=1 targ v(co_rise10) val=0.6 rise=1
.meas tran fall10 trig v(ci_fall10) val=0.6 fall=1 targ v(co_fall10) val=0.6 fall=1
.end
"""


def hand_delays(carry, inverter, folder):
    """CI to CO rise and fall in ps, the slower side state of each edge."""
    text = DECK.format(models=KIT / "libs.tech" / "ngspice" / "models", carry=carry, inverter=inverter)
    values = {name: value * 1e12 for name, value in
              run_plain_deck(text, folder, ("rise01", "rise10", "fall01", "fall10")).items()}
    return max(values["rise01"], values["rise10"]), max(values["fall01"], values["fall10"])


def test_hand_check_of_carry_delays(tmp_path):
    bench, _ = bench_run("carry_cell", ("carry_direct_x1", "sg13g2_inv_1"), ("ci_co_rise_ps", "ci_co_fall_ps"))
    rise, fall = hand_delays(extracted_cell("carry_direct_x1"), extracted_cell("sg13g2_inv_1"), tmp_path)
    assert TOLERANCE_PS < abs(rise - fall) / 2, (
        f"rise {rise:.1f} ps and fall {fall:.1f} ps are too close for this check to tell them apart")
    assert bench["ci_co_rise_ps"] == pytest.approx(rise, abs=TOLERANCE_PS)
    assert bench["ci_co_fall_ps"] == pytest.approx(fall, abs=TOLERANCE_PS)
