"""Comparator figures of the model's block runs"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as measure
import model_blocks as blocks


def printed(**changes):
    values = {"cmp_offset": 4e-5, "cmp_step": 1.29e-3, "cmp_hysteresis": 2.6e-3, "cmp_delay": 5.3e-9,
              "cmp_strobe_lead": 1.2e-10, "cmp_energy_clock": 1.6e-13, "cmp_energy_change": 2e-14,
              "cmp_energy_clock_hyst": 1.8e-13, "cmp_energy_change_hyst": 3e-14, "cells_energy_clock": 4e-14,
              "cells_energy_change": 1e-14, "comparator_failures": 0}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


def test_reads_the_strobe_lead_in_seconds():
    found = blocks.comparator_figures(measure.figures("tclock = 2.7e-07\n" + printed()))
    print(found)
    assert found["cmp_strobe_lead"] == pytest.approx(1.2e-10)
    assert found["cmp_delay"] == pytest.approx(5.3e-9)
    assert "comparator_failures" not in found
    assert list(found) == blocks.COMPARATOR_FIGURES


def test_missing_strobe_lead_fails():
    with pytest.raises(measure.MeasureError, match="cmp_strobe_lead"):
        blocks.comparator_figures(measure.figures(printed(cmp_strobe_lead=None)))


def test_strobe_after_low_fails():
    # A strobe that follows LOW prints a negative lead
    with pytest.raises(measure.MeasureError, match="cmp_strobe_lead"):
        blocks.comparator_figures(measure.figures(printed(cmp_strobe_lead=-1.2e-10)))


def test_lead_in_picoseconds_fails():
    # 120 printed as picoseconds instead of 1.2e-10 seconds is out of range
    with pytest.raises(measure.MeasureError, match="cmp_strobe_lead"):
        blocks.comparator_figures(measure.figures(printed(cmp_strobe_lead=120)))


def test_delay_in_nanoseconds_fails():
    with pytest.raises(measure.MeasureError, match="cmp_delay"):
        blocks.comparator_figures(measure.figures(printed(cmp_delay=5.3)))


def test_reported_failure_fails():
    with pytest.raises(measure.MeasureError, match="failures"):
        blocks.comparator_figures(measure.figures(printed(comparator_failures=1)))


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError):
        blocks.comparator_figures(measure.figures(printed().replace("cmp_strobe_lead = 1.2e-10",
                                                                    "cmp_strobe_lead = 1.2e-1.0")))
