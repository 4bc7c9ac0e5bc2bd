# Regulation bench trim parse

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as measure
import regulation


def trim_log(codes, result):
    lines = [f"trim step {step}: code {code}, cmp 1.8 V" for step, code in enumerate(codes)]
    return "\n".join(lines + [f"trim_code = {result}", ""])


def test_code_of_a_full_search():
    log = trim_log([0, 16, 8, 12, 14, 13], -13)
    assert regulation.trim_code(log) == -13


def test_sign_is_kept():
    assert regulation.trim_code(trim_log([0, -16, -8, -4, -2, -1], 5)) == 5
    assert regulation.trim_code(trim_log([0, -16, -8, -4, -2, -1], -5)) == -5


def test_range_ends():
    assert regulation.trim_code(trim_log([0] * 6, 31)) == 31
    assert regulation.trim_code(trim_log([0] * 6, -32)) == -32


@pytest.mark.parametrize("result", ["32", "-33", "2.5", "nan"])
def test_code_out_of_range_fails(result):
    with pytest.raises(measure.MeasureError):
        regulation.trim_code(trim_log([0] * 6, result))


def test_missing_code_fails():
    log = trim_log([0] * 6, 0).replace("trim_code = 0", "")
    with pytest.raises(measure.MeasureError):
        regulation.trim_code(log)


def test_garbled_code_fails():
    with pytest.raises(measure.MeasureError):
        regulation.trim_code(trim_log([0] * 6, "x7"))


def test_short_search_fails():
    log = trim_log([0, 16, 8], 9)
    with pytest.raises(measure.MeasureError):
        regulation.trim_code(log)
