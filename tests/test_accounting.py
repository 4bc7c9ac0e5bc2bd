"""Known-answer tests of the loss accounting"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import efficiency
import fr_measure as m
import logic_replay as replay
import quarter_gain

PERIOD = 125e-9
SUPPLY = 1.8


def write(path, columns):
    """A wrdata file: a time column before every vector."""
    rows = zip(*columns)
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return str(path)


def clocked_run(count, fired_periods, step=1e-9):
    """Time, clock and a latched decision high during the listed periods."""
    times = [index * step for index in range(int(round(count * PERIOD / step)) + 1)]
    clock = [SUPPLY if (t % PERIOD) < PERIOD / 2 else 0.0 for t in times]
    decision = [SUPPLY if int((t - 5e-9) // PERIOD) in fired_periods and t >= 5e-9 else 0.0 for t in times]
    return times, clock, decision


def square_wave(times, rises):
    """A 0 to 1.8 V wave that rises at the start of each listed period and falls halfway."""
    return [SUPPLY if int(t // PERIOD) in rises and (t % PERIOD) < PERIOD / 2 else 0.0 for t in times]


# Liberty by corner

@pytest.mark.parametrize("process, name, volts", [
    ("ss", "ss_n40C_1v60", 1.60), ("tt", "tt_025C_1v80", 1.80), ("ff", "ff_100C_1v95", 1.95)])
def test_liberty_follows_the_process(process, name, volts):
    path, found = replay.liberty_for(process)
    assert path.endswith(f"sky130_fd_sc_hd__{name}.lib")
    assert os.path.isfile(path)
    assert found == volts


def test_liberty_reads_the_run_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert replay.liberty_for()[0].endswith("ff_100C_1v95.lib")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert replay.liberty_for()[0].endswith("ss_n40C_1v60.lib")


def test_liberty_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(m.MeasureError):
        replay.liberty_for()


def test_liberty_of_an_unknown_process_fails():
    with pytest.raises(m.MeasureError):
        replay.liberty_for("sf")


def test_missing_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(m.MeasureError):
        replay.liberty_for("tt")


# OpenSTA power parts

STA_LOG = """Annotated 400 pin activities
logic_replay_internal_uw = 2.000000
logic_replay_switching_uw = 1.000000
logic_replay_leakage_uw = 0.500000
logic_replay_power_uw = 3.500000
"""


def test_power_parts_known_answer():
    parts = replay.power_parts(STA_LOG)
    assert parts == pytest.approx({"internal": 2e-6, "switching": 1e-6, "leakage": 0.5e-6, "power": 3.5e-6})


def test_power_parts_missing_leakage_fails():
    with pytest.raises(m.MeasureError):
        replay.power_parts(STA_LOG.replace("logic_replay_leakage_uw = 0.500000\n", ""))


def test_power_parts_garbled_line_fails():
    with pytest.raises(m.MeasureError):
        replay.power_parts(STA_LOG.replace("= 0.500000", "= 0.5x"))


def test_power_parts_that_do_not_add_up_fail():
    with pytest.raises(m.MeasureError):
        replay.power_parts(STA_LOG.replace("= 3.500000", "= 7.000000"))


def test_dynamic_goes_with_the_square_and_leakage_with_the_supply():
    parts = {"internal": 2e-6, "switching": 1e-6, "leakage": 0.5e-6, "power": 3.5e-6}
    scaled = replay.scale_to_supply(parts, 1.0, 2.0)
    assert scaled["dynamic"] == pytest.approx(12e-6)
    assert scaled["leakage"] == pytest.approx(1e-6)
    assert scaled["total"] == pytest.approx(13e-6)
    lower = replay.scale_to_supply(parts, 2.0, 1.0)
    assert lower["dynamic"] == pytest.approx(0.75e-6)
    assert lower["leakage"] == pytest.approx(0.25e-6)


def test_scale_to_an_implausible_supply_fails():
    with pytest.raises(m.MeasureError):
        replay.scale_to_supply({"internal": 0, "switching": 0, "leakage": 0, "power": 0}, 1.8, 18.0)


# The replay's leakage at each corner

def idle_logic(tmp_path, stop=1e-6, step=1e-9):
    """logic.txt of an enabled idle macro: clock only, everything else still."""
    columns = []
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    for name in replay.NETS:
        if name == "clk_core":
            wave = [SUPPLY if (t % PERIOD) < PERIOD / 2 else 0.0 for t in times]
        elif name in ("rst_n_buf", "en_buf"):
            wave = [SUPPLY if t >= 250e-9 else 0.0 for t in times]
        else:
            wave = [0.0] * len(times)
        columns += [times, wave]
    return write(tmp_path / "logic.txt", columns)


def test_leakage_follows_the_corner_liberty(tmp_path):
    # The routed cells leak about 0.4 nW in the tt file and 1.3 uW in the ff file
    path = idle_logic(tmp_path)
    typical = replay.replay_split(path, SUPPLY, (0.5e-6, 1e-6), process="tt")
    fast = replay.replay_split(path, SUPPLY, (0.5e-6, 1e-6), process="ff")
    print(f"leakage tt {typical['leakage'] * 1e9:.2f} nW, ff {fast['leakage'] * 1e9:.1f} nW")
    assert typical["leakage"] < 5e-9
    assert 0.8e-6 < fast["leakage"] < 2.0e-6
    assert typical["liberty"].endswith("tt_025C_1v80.lib")
    assert fast["total"] == pytest.approx(fast["dynamic"] + fast["leakage"])


# Operating point and no-load arithmetic

def efficiency_run(tmp_path, monkeypatch, vin=1.8, current=50e-6, vout=0.55):
    times, clock, decision = clocked_run(16, {2, 3, 4, 9, 10})
    path = write(tmp_path / "efficiency.txt",
                 [times, [vout] * len(times), times, [vin] * len(times), times, [current] * len(times),
                  times, decision, times, clock])
    logic = {"total": 5e-6, "dynamic": 4e-6, "leakage": 1e-6, "liberty": "tt"}
    monkeypatch.setattr(efficiency.logic_replay, "replay_split", lambda *arguments, **options: logic)
    return path


def test_operating_point_known_answer(tmp_path, monkeypatch):
    path = efficiency_run(tmp_path, monkeypatch)
    point = efficiency.operating_point(path, 100e-6, 100e-9, 1.9e-6, whole_bursts=False)
    assert point["power_in"] == pytest.approx(90e-6)
    assert point["power_out"] == pytest.approx(55e-6)
    assert point["logic"] == pytest.approx(5e-6)
    assert point["logic_dynamic"] + point["logic_leakage"] == pytest.approx(point["logic"])
    assert point["fired"] == 5
    assert point["fire_rate"] == pytest.approx(5 / 14)
    assert point["packet"] == pytest.approx(100e-6 * 1.8e-6 / 5)
    assert m.efficiency_pct(point["power_out"], point["power_in"], point["logic"]) == pytest.approx(
        100 * 55 / 95)


def test_noload_current_adds_the_logic_at_the_supply(tmp_path, monkeypatch):
    path = efficiency_run(tmp_path, monkeypatch, current=1.5e-6)
    point = efficiency.operating_point(path, 0.0, 100e-9, 1.9e-6, whole_bursts=False)
    assert efficiency.supply_current(point) == pytest.approx(1.5e-6 + 5e-6 / 1.8)
    half = efficiency_run(tmp_path, monkeypatch, vin=0.9, current=1.5e-6)
    point = efficiency.operating_point(half, 0.0, 100e-9, 1.9e-6, whole_bursts=False)
    assert efficiency.supply_current(point) == pytest.approx(1.5e-6 + 5e-6 / 0.9)


def test_noload_with_a_negative_logic_power_fails():
    with pytest.raises(m.MeasureError):
        efficiency.supply_current({"current_in": 1e-6, "logic": -1e-6, "supply": 1.8})


def test_operating_point_with_a_garbled_file_fails(tmp_path, monkeypatch):
    path = efficiency_run(tmp_path, monkeypatch)
    text = open(path).read().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "efficiency.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(m.MeasureError):
        efficiency.operating_point(path, 100e-6, 100e-9, 1.9e-6, whole_bursts=False)


# Quarter gain

def point(output, drawn, logic):
    return {"power_out": output, "power_in": drawn, "logic": logic}


def test_quarter_gain_known_answer_both_orders():
    quarter = point(17.5e-6, 33e-6, 2e-6)
    third = point(17.5e-6, 41.75e-6, 2e-6)
    assert quarter_gain.gain_points(quarter, third) == pytest.approx(10.0)
    assert quarter_gain.gain_points(third, quarter) == pytest.approx(-10.0)


def test_quarter_gain_counts_the_logic():
    quarter = point(17.5e-6, 30e-6, 5e-6)
    third = point(17.5e-6, 43.75e-6, 0.0)
    assert quarter_gain.gain_points(quarter, third) == pytest.approx(10.0)


def test_quarter_gain_rejects_an_impossible_point():
    with pytest.raises(m.MeasureError):
        quarter_gain.gain_points(point(40e-6, 30e-6, 0.0), point(17.5e-6, 43.75e-6, 0.0))


# Wire capacitors

TOP = """* top
.subckt funnel_rail_core VIN VSS
Cw_e1_0 e1_0 VSS 27.5f $ 321 um
Cw_low low VSS 1.7f $ 20 um
Cw_clk CLK VSS 0.02p $ 208 um
.ends funnel_rail_core
.subckt other a b
Cw_e7 e7 VSS 1p
.ends other
"""


def test_wire_loads_of_the_core_only(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    assert efficiency.wire_loads(str(path)) == pytest.approx({"e1_0": 27.5e-15, "low": 1.7e-15, "clk": 20e-15})


@pytest.mark.parametrize("line", ["Cw_e8 e8 VSS 1x5f", "Cw_e8 e8 VOUT 2f", "Cw_low low VSS 3f"])
def test_a_garbled_or_doubled_wire_fails(tmp_path, line):
    path = tmp_path / "top.spice"
    path.write_text(TOP.replace("Cw_clk", line + "\nCw_clk"))
    with pytest.raises(m.MeasureError):
        efficiency.wire_loads(str(path))


def test_a_netlist_without_wires_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt funnel_rail_core VIN VSS\n.ends\n")
    with pytest.raises(m.MeasureError):
        efficiency.wire_loads(str(path))


def test_the_macro_carries_a_wire_on_every_listed_net():
    loads = efficiency.wire_loads(efficiency.TOP_NETLIST)
    enables = {"e" + gate[1:] for gate in efficiency.STRESS_VECTORS if gate.startswith("g")}
    expected = enables | {f"dac{bit}" for bit in range(7)} | {"low", "below", "above", "clk", "clk_core", "cmp", "vout",
                                                             "vref", "rst_n", "en", "ratio0", "ratio1"}
    expected |= {f"trim{bit}" for bit in range(6)}
    assert len(enables) == 25
    assert expected <= set(loads)
    assert all(0 < value < 100e-15 for value in loads.values())


# Wiring term

def wire_waves(rises_gate, rises_low):
    times = [index * 1e-9 for index in range(2001)]
    stress = {"time": times, "g7": square_wave(times, rises_gate)}
    logic = {"time": times, "low_buf": square_wave(times, rises_low)}
    efficiency_columns = {"time": times, "clk": square_wave(times, set(range(1, 16))), "cmp": [0.0] * len(times)}
    return {"stress": stress, "logic": logic, "efficiency": efficiency_columns}


def test_wiring_known_answer_by_branch():
    waves = wire_waves({1, 3, 5, 7}, {2, 6})
    loads = {"e7": 20e-15, "g7": 2e-15, "low": 5e-15, "clk_core": 3e-15, "clk": 50e-15, "dac3": 9e-15}
    power = efficiency.wiring_power(loads, waves, 0.0, 2e-6)
    swing = SUPPLY ** 2 / 2e-6
    assert power["cells"] == pytest.approx((20e-15 * 4 + 3e-15 * 15) * swing)
    assert power["drive"] == pytest.approx(2e-15 * 4 * swing)
    assert power["cmp"] == pytest.approx(5e-15 * 2 * swing)


def test_wiring_of_an_unknown_net_fails():
    with pytest.raises(m.MeasureError):
        efficiency.wiring_power({"mystery": 1e-15}, wire_waves({1}, {1}), 0.0, 2e-6)


def test_wiring_without_its_waveform_fails():
    waves = wire_waves({1}, {1})
    del waves["logic"]["low_buf"]
    with pytest.raises(m.MeasureError):
        efficiency.wiring_power({"low": 1e-15}, waves, 0.0, 2e-6)


def test_energy_per_phase_known_answer():
    assert efficiency.energy_per_phase(2e-6, 40, 0.0, 4e-6) == pytest.approx(0.2e-12)
    with pytest.raises(m.MeasureError):
        efficiency.energy_per_phase(2e-6, 0, 0.0, 4e-6)


# Loss table

PREDICTED = {"ideal stage": 90e-6, "plate parasitics": 1.0e-6, "stage leakage": 0.02e-6, "gate charge": 0.5e-6}
MEASURED = {"stage": 91.5e-6, "drive": 1.2e-6, "cells": 1.5e-6, "cmp": 2.4e-6}
LOGIC = {"logic_dynamic": 4.0e-6, "logic_leakage": 0.3e-6}


def test_table_takes_each_wire_from_its_own_branch():
    wiring = {"cells": 0.4e-6, "drive": 0.1e-6, "cmp": 0.2e-6}
    table = efficiency.assemble_table(PREDICTED, MEASURED, wiring, LOGIC)
    assert table["drivers"] == pytest.approx(1.2e-6 - 0.5e-6 - 0.1e-6)
    assert table["kit cells"] == pytest.approx(1.1e-6)
    assert table["comparator"] == pytest.approx(2.2e-6)
    assert table["wiring"] == pytest.approx(0.7e-6)
    assert table["logic leakage"] == pytest.approx(0.3e-6)
    swapped = efficiency.assemble_table(PREDICTED, MEASURED, {"cells": 0.2e-6, "drive": 0.1e-6, "cmp": 0.4e-6}, LOGIC)
    assert swapped["comparator"] == pytest.approx(2.0e-6)
    assert swapped["kit cells"] == pytest.approx(1.3e-6)


def test_table_sums_to_the_branches_and_the_logic():
    wiring = {"cells": 0.4e-6, "drive": 0.1e-6, "cmp": 0.2e-6}
    table = efficiency.assemble_table(PREDICTED, MEASURED, wiring, LOGIC)
    stage = PREDICTED["ideal stage"] + PREDICTED["plate parasitics"] + PREDICTED["stage leakage"]
    expected = stage + MEASURED["drive"] + MEASURED["cells"] + MEASURED["cmp"] + 4.3e-6
    assert sum(table.values()) == pytest.approx(expected)
    assert len(table) == 10


def test_table_without_its_branch_currents_fails(tmp_path):
    point = {"supply": 1.8, "logic_dynamic": 4e-6, "logic_leakage": 0.0}
    with pytest.raises(m.MeasureError):
        efficiency.loss_table(str(tmp_path), point, 100e-6, 0.5, 2e-6, 10e-6, efficiency.STAGE_NETLIST)


def test_power_parts_take_a_slightly_negative_idle_internal_power():
    log = STA_LOG.replace("= 2.000000", "= -0.000092").replace("= 3.500000", "= 1.499908")
    assert replay.power_parts(log)["internal"] == pytest.approx(-0.092e-9, rel=1e-6)


@pytest.mark.parametrize("name", ["internal", "switching", "leakage"])
def test_power_parts_with_a_real_negative_part_fail(name):
    values = {"internal": "2.000000", "switching": "1.000000", "leakage": "0.500000"}
    log = STA_LOG.replace(f"{name}_uw = {values[name]}", f"{name}_uw = -0.5")
    with pytest.raises(m.MeasureError):
        replay.power_parts(log)
