# Load sweep measurements

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as measure
import load_sweep


def test_rated_codes_follow_the_levels(tmp_path):
    path = tmp_path / "levels.sv"
    path.write_text("localparam int RATED_QUARTER = 12;\nlocalparam int RATED_THIRD = 11;\n"
                    "localparam int RATED_HALF = 7;\nlocalparam int RATED_TWO_THIRDS = 9;\n")
    assert load_sweep.rated_codes(str(path)) == {0: 32, 1: 24, 2: 12, 3: 16}


def test_missing_or_unknown_level_fails(tmp_path):
    path = tmp_path / "levels.sv"
    path.write_text("localparam int RATED_QUARTER = 12;\n")
    with pytest.raises(measure.MeasureError):
        load_sweep.rated_codes(str(path))
    path.write_text("RATED_QUARTER = 15; RATED_THIRD = 1; RATED_HALF = 1; RATED_TWO_THIRDS = 1;")
    with pytest.raises(measure.MeasureError):
        load_sweep.rated_codes(str(path))


def test_model_result_has_sign_and_codes():
    text = ("fr_model_tb: window\nvout_mean_v = 0.553000\npacket phase 1 code 4: 3 periods, 2.0 pC\n"
            "packet phase 3 code 16: 1 periods, 9.0 pC\npacket phase 2 code 4: 3 periods, 2.0 pC\n")
    error, codes = load_sweep.model_result(text, 0.55)
    assert error == pytest.approx(3.0, abs=1e-9)
    assert codes == [4, 16]
    error, _ = load_sweep.model_result(text.replace("0.553000", "0.547000"), 0.55)
    assert error == pytest.approx(-3.0, abs=1e-9)


def test_model_result_without_a_mean_fails():
    with pytest.raises(measure.MeasureError):
        load_sweep.model_result("packet phase 1 code 4: 3 periods, 2.0 pC\n", 0.55)


def test_worst_keeps_the_sign_in_either_order():
    rows = [("a", -7.0), ("b", 5.0)]
    assert load_sweep.worst(rows, 1) == ("a", -7.0)
    assert load_sweep.worst(list(reversed(rows)), 1) == ("a", -7.0)
    with pytest.raises(measure.MeasureError):
        load_sweep.worst([], 1)


def test_transistor_points_cover_every_ratio():
    cases = load_sweep.transistor_cases()
    assert {case[1] for case in cases} == {0, 1, 2, 3}
    assert len(cases) == 24
    light = [case for case in cases if case[3] == 1e-6]
    assert all(case[4] == pytest.approx(40.5e-6) for case in light)


def test_point_logs_take_the_deck_and_the_post_script(tmp_path):
    run = tmp_path / "spec" / "load_point" / "tt_27C_1v80_load_1e-06"
    run.mkdir(parents=True)
    (run / "run.log").write_text("trough_mv = -3\n")
    (run / "post.log").write_text("mean_point_mv = 0.814\n")
    logs = load_sweep.point_logs(str(tmp_path))
    assert [os.path.basename(log) for log in logs] == ["run.log", "post.log"]
    assert load_sweep.point_logs(str(tmp_path / "missing")) == []
