"""Known-answer tests of the model's block-run measurements"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as m
import model_agreement as agreement
import model_blocks as blocks

HALF = 2


def half_charges(conductance, plate, cycles=3, vdd=1.8, vout=0.55):
    """Output, input and driver charge of 1/2 over the window, signed as ngspice gives them."""
    window = cycles * 4 * blocks.PERIOD
    output = conductance * window * (0.5 * vdd - vout)
    drawn = -(0.5 * output + plate * vout * cycles)
    return output, drawn, -1e-12


# stage_parameters

def test_stage_conductance_and_plate_known_answer():
    charges = {12: half_charges(6e-4, 1.6e-12), 24: half_charges(1.1e-3, 1.6e-12)}
    conductance, plate, plates = blocks.stage_parameters(HALF, 1.8, 0.55, charges, 3)
    assert conductance[12] == pytest.approx(6e-4, rel=1e-9)
    assert conductance[24] == pytest.approx(1.1e-3, rel=1e-9)
    assert plate == pytest.approx(1.6e-12, rel=1e-6)


def test_stage_plate_is_the_mean_over_codes():
    charges = {12: half_charges(6e-4, 1.0e-12), 24: half_charges(1.1e-3, 2.0e-12)}
    _, plate, plates = blocks.stage_parameters(HALF, 1.8, 0.55, charges, 3)
    assert plate == pytest.approx(1.5e-12, rel=1e-6)
    assert sorted(plates) == pytest.approx([1.0e-12, 2.0e-12], rel=1e-6)


def test_stage_quarter_uses_its_own_ratio_and_phases():
    window = 3 * 3 * blocks.PERIOD
    output = 1e-3 * window * (0.45 - 0.35)
    conductance, plate, _ = blocks.stage_parameters(0, 1.8, 0.35, {32: (output, -0.25 * output, 0.0)}, 3)
    assert conductance[32] == pytest.approx(1e-3, rel=1e-9)
    assert plate == pytest.approx(0.0, abs=1e-18)


def test_stage_rejects_swapped_signs():
    output, drawn, drive = half_charges(6e-4, 1.6e-12)
    with pytest.raises(m.MeasureError):
        blocks.stage_parameters(HALF, 1.8, 0.55, {12: (-output, drawn, drive)}, 3)
    with pytest.raises(m.MeasureError):
        blocks.stage_parameters(HALF, 1.8, 0.55, {12: (output, -drawn, drive)}, 3)


def test_stage_rejects_no_headroom():
    with pytest.raises(m.MeasureError):
        blocks.stage_parameters(HALF, 1.0, 0.55, {12: half_charges(6e-4, 1.6e-12)}, 3)


# parse_stage

LOG = "\n".join(f"stage code {code} output_charge 1e-10 input_charge -6e-11 drive_charge -2e-12"
                for code in (2, 3))


def test_parse_stage_reads_every_code():
    found = blocks.parse_stage(LOG, [2, 3])
    assert found[3] == (1e-10, -6e-11, -2e-12)


def test_parse_stage_missing_code_fails():
    with pytest.raises(m.MeasureError):
        blocks.parse_stage(LOG, [2, 3, 4])


def test_parse_stage_garbled_value_fails():
    with pytest.raises(m.MeasureError):
        blocks.parse_stage(LOG.replace("1e-10", "1e-10x", 1), [2, 3])


def test_parse_stage_empty_log_fails():
    with pytest.raises(m.MeasureError):
        blocks.parse_stage("stage code 2: no output charge", [2])


# logic_parameters and the replay patterns

def test_logic_energies_known_answer():
    found = blocks.logic_parameters({"idle": 0.8e-6, "fire": 5.6e-6, "alternate": 4.8e-6})
    assert found["logic_energy_clock"] == pytest.approx(0.1e-12, rel=1e-9)
    assert found["logic_energy_phase"] == pytest.approx(0.6e-12, rel=1e-9)
    assert found["logic_energy_change"] == pytest.approx(0.2e-12, rel=1e-9)


def test_logic_levels_put_the_strobe_ahead_of_low():
    delay = 5e-9
    period = 40 * blocks.PERIOD
    before = blocks.logic_levels(period + delay - 0.4e-9, "alternate", HALF, delay, 1.8)
    strobe = blocks.logic_levels(period + delay - 0.1e-9, "alternate", HALF, delay, 1.8)
    after = blocks.logic_levels(period + delay + 0.1e-9, "alternate", HALF, delay, 1.8)
    assert before[0] == 1.8 and before[4] == 0.0 and before[5] == 0.0
    assert strobe[5] == 1.8 and strobe[4] == 0.0
    assert strobe[3] == before[3] != after[3]
    fired = blocks.logic_levels(period + blocks.PERIOD + delay + 0.1e-9, "alternate", HALF, delay, 1.8)
    assert fired[4] == 1.8 and fired[5] == 0.0 and fired[3] == 1.8


def test_logic_levels_drop_the_strobes_after_the_falling_edge():
    delay = 5e-9
    period = 41 * blocks.PERIOD
    assert blocks.logic_levels(period + 62.6e-9, "fire", HALF, delay, 1.8)[4] == 1.8
    low = blocks.logic_levels(period + 62.8e-9, "fire", HALF, delay, 1.8)
    assert low[0] == 0.0 and low[4] == 0.0 and low[5] == 0.0


def test_logic_levels_set_the_ratio_pins():
    levels = blocks.logic_levels(1e-6, "fire", 1, 5e-9, 1.8)
    assert levels[6:8] == [1.8, 0.0]
    assert levels[3] == 1.8


# error_pts

def test_error_is_the_distance_in_either_order():
    assert agreement.error_pts(51.5, 48.25) == pytest.approx(3.25)
    assert agreement.error_pts(48.25, 51.5) == pytest.approx(3.25)


@pytest.mark.parametrize("model, transistor", [(None, 50.0), (50.0, None), (0.0, 50.0), (50.0, 120.0)])
def test_error_without_both_efficiencies_fails(model, transistor):
    with pytest.raises(m.MeasureError):
        agreement.error_pts(model, transistor)


# the model's parameter file

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return blocks.build_model("test", str(tmp_path_factory.mktemp("model")))


def test_model_reads_written_parameters(program, tmp_path):
    path = tmp_path / "fr_params.txt"
    blocks.write_parameters(str(path), {"cmp_step": 1.3e-3, "conductance_half_12": 6e-4})
    found = blocks.run_model(program, str(path), 1.8, 0.55, 50e-6, HALF, 2e-6, 6e-6, vout_start=0.55)
    assert abs(found["vout_mean_v"] - 0.55) < 0.008
    assert 20 < found["efficiency_pct"] < 80


def test_model_takes_the_table_of_its_supply(program, tmp_path):
    path = tmp_path / "fr_params.txt"
    blocks.write_parameters(str(path), {"energy_supply": 1.8, "conductance_half_12": 6e-4,
                                        "conductance_half_12_at_1v98": 1e-6})
    held = blocks.run_model(program, str(path), 1.8, 0.55, 50e-6, HALF, 2e-6, 6e-6, vout_start=0.55)
    starved = blocks.run_model(program, str(path), 1.98, 0.55, 50e-6, HALF, 2e-6, 6e-6, vout_start=0.55)
    assert abs(held["vout_mean_v"] - 0.55) < 0.008
    assert starved["vout_mean_v"] < 0.45


def test_stage_supply_names_and_vout():
    assert blocks.supply_suffix(1.98) == "_at_1v98"
    assert blocks.supply_suffix(1.62) == "_at_1v62"
    assert blocks.stage_vout(1, 1.62) == pytest.approx(0.49)
    assert blocks.stage_vout(1, 1.98) == pytest.approx(0.55)
    assert blocks.stage_vout(2, 1.8) == pytest.approx(0.55)


def test_supply_header_needs_one_supply_line():
    assert ".param vdd=1.98" in blocks.supply_header(".temp 27\n.param vdd=1.8\n", 1.98)
    with pytest.raises(m.MeasureError):
        blocks.supply_header(".temp 27\n", 1.98)


@pytest.mark.parametrize("text", ["cmp_step 1.3e-3 extra\n", "cmp_stepp 1.3e-3\n", "conductance_half_x 1e-3\n",
                                  "conductance_half_12_at_1v9 1e-3\n", "conductance_half_12_at_x 1e-3\n",
                                  "cmp_step\n", ""])
def test_model_garbled_parameters_fail(program, tmp_path, text):
    path = tmp_path / "fr_params.txt"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        blocks.run_model(program, str(path), 1.8, 0.55, 50e-6, HALF, 2e-6, 6e-6)


def test_model_missing_parameters_fail(program, tmp_path):
    with pytest.raises(m.MeasureError):
        blocks.run_model(program, str(tmp_path / "absent.txt"), 1.8, 0.55, 50e-6, HALF, 2e-6, 6e-6)
