"""Comparator charge split by node"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_charge as split
import fr_measure as measure

GROUPS = {"clkb": ["XCK1"], "dp": ["XM9"]}

NETLIST = """* cells
.subckt other A Y VDD VSS
XCK1 A Y VDD VSS inv
.ends other
.subckt fr_comparator INP INM CLK LOW VDD VSS
XCK1 CLK CLKB VDD VSS fr_comparator_inv wp=0.42
XM9 DP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ; precharge
XM1 DP GP TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9
.ends fr_comparator
"""


def log(code=0, toggled=1, total=8e-14, charges=(2e-14, 4e-14), swings=(1.8, 1.8), rises=(8, 8)):
    lines = [f"toggled {code} = {toggled}", f"total {code} = {total}"]
    for label, charge, swing, count in zip(GROUPS, charges, swings, rises):
        lines += [f"charge {code} {label} = {charge}", f"swing {code} {label} = {swing}",
                  f"rises {code} {label} = {count}"]
    return "noise = 1\n" + "\n".join(lines) + "\n"


# split_cell

def test_split_moves_only_the_listed_supplies():
    text = split.split_cell(NETLIST, GROUPS)
    print(text)
    assert "XCK1 CLK CLKB VDD_clkb VSS fr_comparator_inv wp=0.42" in text
    assert "XM9 DP CLKD VDD_dp VDD sky130_fd_pr__pfet_01v8" in text
    assert "Vsplit_clkb VDD VDD_clkb 0" in text and "Vsplit_dp VDD VDD_dp 0" in text
    # The other subcircuit's XCK1 keeps its supply
    assert "XCK1 A Y VDD VSS inv" in text
    assert text.index("Vsplit_dp") < text.index(".ends fr_comparator")


def test_split_fails_on_a_missing_device():
    with pytest.raises(measure.MeasureError, match="XM10"):
        split.split_cell(NETLIST, {"dm": ["XM10"]})


def test_split_fails_on_a_pmos_without_vdd_source():
    with pytest.raises(measure.MeasureError, match="source"):
        split.split_cell(NETLIST.replace("XM9 DP CLKD VDD VDD", "XM9 DP CLKD DQ VDD"), GROUPS)


def test_split_fails_without_the_cell():
    with pytest.raises(measure.MeasureError):
        split.split_cell(NETLIST.replace("fr_comparator INP", "fr_other INP"), GROUPS)


# charge_table

def test_table_known_answer():
    # 4e-14 C over 8 periods at 1.8 V is 9 fJ a clock, and 8 rises of 1.8 V give 2.78 fF
    rows, rest, energy = split.charge_table(split.read_log(log()), 0, 1.8, GROUPS)
    found = {row[0]: row for row in rows}
    assert found["dp"][1] == pytest.approx(4e-14 / 8 / 1.8)
    assert found["dp"][3] == 1.0
    assert found["dp"][4] == pytest.approx(9e-15)
    assert found["clkb"][4] == pytest.approx(4.5e-15)
    assert energy == pytest.approx(18e-15)
    assert rest == pytest.approx(4.5e-15)


def test_table_sorts_the_largest_first_in_both_orders():
    for charges in ((2e-14, 4e-14), (4e-14, 2e-14)):
        rows, rest, energy = split.charge_table(split.read_log(log(charges=charges)), 0, 1.8, GROUPS)
        lines = split.format_table(0, rows, rest, energy)
        first = "DP" if charges[1] > charges[0] else "CLKB"
        assert lines[4].startswith(f"| {first} ")


def test_node_without_rises_has_no_capacitance():
    rows, rest, energy = split.charge_table(split.read_log(log(rises=(8, 0))), 0, 1.8, GROUPS)
    assert dict((row[0], row[1]) for row in rows)["dp"] is None


def test_wiggle_is_not_a_rise():
    rows, rest, energy = split.charge_table(split.read_log(log(swings=(1.8, 0.06))), 0, 1.8, GROUPS)
    found = {row[0]: row for row in rows}
    assert found["dp"][1] is None and found["dp"][3] == 0
    assert found["clkb"][3] == 1.0


def test_no_toggle_fails():
    with pytest.raises(measure.MeasureError, match="toggle"):
        split.charge_table(split.read_log(log(toggled=0)), 0, 1.8, GROUPS)


def test_missing_node_fails():
    text = log().replace("swing 0 dp = 1.8\n", "")
    with pytest.raises(measure.MeasureError, match="swing of dp"):
        split.charge_table(split.read_log(text), 0, 1.8, GROUPS)


def test_other_code_fails():
    with pytest.raises(measure.MeasureError):
        split.charge_table(split.read_log(log(code=15)), 0, 1.8, GROUPS)


def test_garbled_value_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        split.read_log(log().replace("charge 0 dp = 4e-14", "charge 0 dp = 4e-1.4"))


# measures

def test_pins_are_probed_outside_the_cell():
    text = split.measures({"low": ["XSR2"], "dp": ["XM9"]}, split.cell_ports(NETLIST))
    assert "let wave = v(low)" in text
    assert "let wave = v(xdut.dp)" in text
    assert "i(v.xdut.vsplit_dp)" in text
