"""Datasheet plot inputs"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots

# Made-up figures in the format of the model's load sweep, not results
CASE = ROOT / "tests" / "cases" / "efficiency_load.csv"


# spice_number

def test_spice_suffixes():
    assert plots.spice_number("4.03u") == pytest.approx(4.03e-6)
    assert plots.spice_number("100u") == pytest.approx(1e-4)
    assert plots.spice_number("2meg") == pytest.approx(2e6)
    assert plots.spice_number("1.5e-9") == pytest.approx(1.5e-9)
    assert plots.spice_number("5uA") == pytest.approx(5e-6)


def test_garbled_number_fails():
    with pytest.raises(plots.PlotError):
        plots.spice_number("u5")


# step_load

def test_step_load_from_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.subckt fr_harness vin vout cmp iload=5u istep=5u tstep=1\n.ends\nXbench vin vout cmp fr_harness vref=0.55 ratio=2 iload=5u istep=100u\n"
                    "+ tstep={tstep}\n.param tstep=4.03u\n")
    before, after, step = plots.step_load(deck)
    assert before == pytest.approx(5e-6)
    assert after == pytest.approx(100e-6)
    assert step == pytest.approx(4.03e-6)


def test_step_load_without_step_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.subckt fr_harness vin vout cmp iload=5u istep=5u tstep=1\n.ends\nXbench vin vout cmp fr_harness iload=5u istep=100u\n")
    with pytest.raises(plots.PlotError):
        plots.step_load(deck)
    with pytest.raises(plots.PlotError):
        plots.step_load(tmp_path / "absent.sp")


# read_efficiency and efficiency_curves

def test_case_file_gives_three_levels():
    curves = plots.efficiency_curves(plots.read_efficiency(CASE))
    levels = sorted({key[0] for key in curves})
    print(f"curves: {sorted(curves)}")
    assert levels == [0.35, 0.55, 1.0]
    points = curves[(0.55, 1.98, "1/3")]
    assert [load for load, _ in points] == sorted(load for load, _ in points)
    assert points[0] == (5.0, pytest.approx(36.2))


def test_curves_sort_by_load(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("vin,vref,ratio,iload_ua,vout_mean_v,efficiency_pct\n"
                    "1.8,0.35,1/4,50,0.349,60\n1.8,0.35,1/4,5,0.350,40\n"
                    "1.8,0.55,1/2,5,0.55,45\n1.8,1.0,2/3,5,1.0,70\n")
    curves = plots.efficiency_curves(plots.read_efficiency(path))
    assert curves[(0.35, 1.8, "1/4")] == [(5.0, 40.0), (50.0, 60.0)]


def test_missing_file_names_the_model(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_efficiency(tmp_path / "efficiency_load.csv")


@pytest.mark.parametrize("text", [
    "vin,vref,ratio,iload_ua,efficiency_pct\n1.8,0.35,1/4,5,40\n",
    "vin,vref,ratio,iload_ua,vout_mean_v,efficiency_pct\n1.8,0.35,0.25,5,0.35,40\n",
    "vin,vref,ratio,iload_ua,vout_mean_v,efficiency_pct\n1.8,0.35,1/4,5,0.35,4x0\n",
    "vin,vref,ratio,iload_ua,vout_mean_v,efficiency_pct\n1.8,0.35,1/4,5,0.35,140\n",
    "vin,vref,ratio,iload_ua,vout_mean_v,efficiency_pct\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_efficiency(path)


def test_missing_level_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("vin,vref,ratio,iload_ua,vout_mean_v,efficiency_pct\n1.8,0.35,1/4,5,0.35,40\n")
    with pytest.raises(plots.PlotError, match="0.55"):
        plots.efficiency_curves(plots.read_efficiency(path))


def test_command_fails_without_runs(tmp_path, monkeypatch):
    # Every input missing, so no plot is drawn and the command fails
    monkeypatch.setattr(sys, "argv", ["datasheet_plots.py", "--startup", str(tmp_path / "a"),
                                      "--line-load", str(tmp_path / "b"), "--comparator", str(tmp_path / "c"),
                                      "--efficiency", str(tmp_path / "d.csv")])
    assert plots.main() == 1
