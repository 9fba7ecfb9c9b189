import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import cm_budget  # noqa: E402
from cm_budget import BudgetError, Device  # noqa: E402

CELLS = """\
* two levels
.subckt pair a b vreg vss
XMn a b vss vss sg13_lv_nmos w=10u l=0.5u ng=2   ; unit
XMp a b vreg vreg sg13_lv_pmos w=30u
+ l=0.5u ng=6
.ends pair
.subckt top a b vreg vss
Xone a b vreg vss pair
XC1 a vss cap_cmim w=44.5u l=44.5u
.ends top
"""


def budget_line(label, *numbers):
    return "BUDGET " + label + " " + " ".join(f"{value:.6e}" for value in numbers)


# netlist reading

def test_spice_values():
    assert cm_budget.spice_value("52.8u") == pytest.approx(52.8e-6)
    assert cm_budget.spice_value("2meg") == pytest.approx(2e6)
    assert cm_budget.spice_value("40f") == pytest.approx(40e-15)
    with pytest.raises(BudgetError):
        cm_budget.spice_value("wide")


def test_expand_paths_sizes_and_continuation():
    devices = cm_budget.expand(cm_budget.read_subcircuits([CELLS]), "top", "xdut.xbq1")
    assert [device.path for device in devices] == ["xdut.xbq1.xone.xmn", "xdut.xbq1.xone.xmp", "xdut.xbq1.xc1"]
    assert devices[1].length == pytest.approx(0.5e-6)
    assert devices[0].osdi_name == "@n.xdut.xbq1.xone.xmn.nsg13_lv_nmos"
    assert devices[2].osdi_name == "@c.xdut.xbq1.xc1.c1"


def test_expand_of_a_missing_cell_fails():
    with pytest.raises(BudgetError):
        cm_budget.expand(cm_budget.read_subcircuits([CELLS]), "nowhere", "xdut")


def test_groups():
    assert cm_budget.group_of(Device("xdut.xbq1.xin.xmn3pc", "sg13_lv_nmos")) == "bq1 input cell diode NMOS"
    assert cm_budget.group_of(Device("xdut.xbq1.xin.xmp4na", "sg13_lv_pmos")) == "bq1 input cell cross PMOS"
    assert cm_budget.group_of(Device("xdut.xbq1.xl1.xmnap", "sg13_lv_nmos")) == "bq1 loads"
    assert cm_budget.group_of(Device("xdut.xreg.xmcp", "sg13_lv_pmos")) == "regulator vcm driver"
    assert cm_budget.group_of(Device("xdut.xbq2.xq.xmn1p", "sg13_lv_nmos")) == "bq2"


# the kit's sigmas

def test_unit_nmos_threshold_step():
    steps = dict(cm_budget.perturbations(Device("x", "sg13_lv_nmos", 10e-6, 0.5e-6)))
    # 3.9 mV um over sqrt(5 um2)
    assert steps["delvto"] == pytest.approx(1.744e-3, rel=1e-3)
    assert steps["dl"] == pytest.approx(2e-9)
    pmos = dict(cm_budget.perturbations(Device("x", "sg13_lv_pmos", 30e-6, 0.5e-6)))
    assert pmos["delvto"] == pytest.approx(2.2e-3 / math.sqrt(15), rel=1e-3)


# results and sums

def test_parse_results_and_conversion():
    log = "\n".join([
        "noise",
        budget_line("nominal", 0, 0, 0.5, 0, 0, 0, 0.4, -0.1),
        budget_line("s0", 0.005, 0.001, 0.5, 0, -0.002, 0.0, 0.4, -0.1),
    ])
    found = cm_budget.parse_results(log)
    gains = cm_budget.conversion(found["s0"], found["nominal"])
    assert gains[0] == pytest.approx(complex(0.01, 0.002))
    # a positive output against a pin level with a phase keeps its sign
    assert gains[1] == pytest.approx(-0.002 / complex(0.4, -0.1))


def test_garbled_result_line_fails():
    with pytest.raises(BudgetError):
        cm_budget.parse_results("BUDGET s1 0.1 0.2")


def test_no_pin_level_fails():
    with pytest.raises(BudgetError):
        cm_budget.conversion([(1e-3, 0j)], [(0j, 0j)])


def test_quadrature_sum_and_shares():
    rows = [
        ("input cell", "delvto", [0.03j, 0.03]),
        ("input cell", "factuo", [0.04, 0.0]),
        ("bq2", "delvto", [0.0, -0.04]),
    ]
    table, total = cm_budget.budget_table(rows, [10.0, 10.0])
    assert total == pytest.approx([0.005, 0.005])
    first = table[0]
    assert first["group"] == "bq2"
    assert first["share"][1] == pytest.approx(0.64)
    cell = table[1]
    assert cell["rms"][0] == pytest.approx(0.005)
    assert cell["vt_rms"][0] == pytest.approx(0.003)


def test_monte_carlo_rms():
    # 40 dB and 46.02 dB are 1 % and 0.5 %
    assert cm_budget.monte_carlo_rms([40.0, 40.0]) == pytest.approx(0.01)
    assert cm_budget.monte_carlo_rms([40.0, 46.0206]) == pytest.approx(math.sqrt((1e-4 + 0.25e-4) / 2), rel=1e-4)
    with pytest.raises(BudgetError):
        cm_budget.monte_carlo_rms([40.0])


def test_sample_figures(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "cmrr,ff_cold sample 1,41.7,dB,schematic\n"
                      "cmrr,ff_cold sample 2,48.1,dB,schematic\n"
                      "cmrr,tt sample 1,50.0,dB,schematic\n"
                      "cmrr_at_cutoff,ff_cold sample 1,39.0,dB,schematic\n")
    assert cm_budget.read_sample_figures(values, "cmrr", "ff_cold") == [41.7, 48.1]
    with pytest.raises(BudgetError):
        cm_budget.read_sample_figures(values, "cmrr", "ss_cold")
