"""Comparator mismatch summary"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_samples as samples


def figures(offset=1.0, code=-1, trimmed=(0.1, 0.2, 0.3), failures=0, lsb=1.287):
    values = {"offset_035_mv": offset - 0.2, "offset_055_mv": offset, "offset_100_mv": offset + 0.5,
              "lsb_055_mv": lsb, "trim_code": code, "trimmed_035_mv": trimmed[0],
              "trimmed_055_mv": trimmed[1], "trimmed_100_mv": trimmed[2], "failures": failures}
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def write_run(root, corner, number, text):
    folder = root / "spec" / "comparator_trim" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: comparator\ntclock = 2.7e-07\n" + text)


# read_figures

def test_reads_signed_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise line\n" + figures(offset=-6.76, code=5))
    result = samples.read_figures(path)
    assert result["offset_055_mv"] == -6.76
    assert result["offset_100_mv"] == pytest.approx(-6.26)
    assert result["trim_code"] == 5


def test_missing_log_fails(tmp_path):
    with pytest.raises(samples.SampleError):
        samples.read_figures(tmp_path / "absent.log")


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(figures().replace("trim_code = -1\n", ""))
    with pytest.raises(samples.SampleError, match="trim_code"):
        samples.read_figures(path)


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(figures().replace("offset_055_mv = 1.0", "offset_055_mv = 1.0.3"))
    with pytest.raises(samples.SampleError, match="not a number"):
        samples.read_figures(path)


def test_reported_failure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(figures(failures=1))
    with pytest.raises(samples.SampleError, match="failures"):
        samples.read_figures(path)


# spread and worst

def test_spread_of_known_set():
    mean, sigma = samples.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(1.2910, abs=1e-4)


def test_spread_needs_two_samples():
    with pytest.raises(samples.SampleError):
        samples.spread([3.0])


def test_worst_keeps_sign_in_both_orders():
    # Pick the largest magnitude whichever side of zero and wherever it sits
    assert samples.worst({1: 0.5, 2: -1.6, 3: 1.2}) == (2, -1.6)
    assert samples.worst({1: -1.2, 2: 1.6, 3: -0.5}) == (2, 1.6)
    assert samples.worst({4: 1.6, 9: 0.2}) == (4, 1.6)
    assert samples.worst({4: 0.2, 9: 1.6}) == (9, 1.6)


# read_samples and report

def test_report_groups_corners_and_samples(tmp_path):
    write_run(tmp_path, "tt_27C_1v80", 1, figures(offset=-1.6, code=1, trimmed=(-0.6, -0.3, 0.9)))
    write_run(tmp_path, "tt_27C_1v80", 2, figures(offset=7.7, code=-6, trimmed=(-0.3, 0.0, 1.1)))
    write_run(tmp_path, "ss_n40C_1v62", 1, figures(offset=-1.5, code=1, trimmed=(-0.8, -0.6, 1.6)))
    write_run(tmp_path, "ss_n40C_1v62", 2, figures(offset=7.5, code=-6, trimmed=(0.4, 0.7, 2.7)))
    found = samples.read_samples(tmp_path)
    assert sorted(found) == ["ss_n40C_1v62", "tt_27C_1v80"]
    text = "\n".join(samples.report(found))
    print(text)
    assert "tt_27C_1v80: offset_055_mean_mv = 3.050" in text
    assert "tt_27C_1v80: trimmed_100_worst_mv = 1.100 (sample 2)" in text
    assert "ss_n40C_1v62: trimmed_035_worst_mv = -0.800 (sample 1)" in text


def test_residual_in_steps_both_orders(tmp_path):
    # Half a step below VREF on sample 2 outweighs a larger residual in millivolts on a larger step
    write_run(tmp_path, "tt_27C_1v80", 1, figures(trimmed=(0.1, -0.60, 0.3), lsb=1.5))
    write_run(tmp_path, "tt_27C_1v80", 2, figures(trimmed=(0.1, -0.55, 0.3), lsb=1.0))
    text = "\n".join(samples.report(samples.read_samples(tmp_path)))
    assert "tt_27C_1v80: trimmed_055_worst_steps = -0.550 (sample 2)" in text
    assert samples.residual_steps(samples.read_figures(tmp_path / "spec" / "comparator_trim" /
                                                       "tt_27C_1v80_sample_1" / "run.log")) == pytest.approx(-0.4)


def test_zero_step_fails(tmp_path):
    write_run(tmp_path, "tt_27C_1v80", 1, figures(lsb=0))
    write_run(tmp_path, "tt_27C_1v80", 2, figures())
    with pytest.raises(samples.SampleError, match="step"):
        samples.report(samples.read_samples(tmp_path))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(samples.SampleError):
        samples.read_samples(tmp_path)


def test_command_fails_on_a_bad_run(tmp_path):
    write_run(tmp_path, "tt_27C_1v80", 1, figures())
    write_run(tmp_path, "tt_27C_1v80", 2, figures(failures=2))
    sys.argv = ["comparator_samples.py", str(tmp_path)]
    assert samples.main() == 1
