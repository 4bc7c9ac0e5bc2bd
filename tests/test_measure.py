"""Known-answer tests of the bench measurements"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as m


def write(tmp_path, rows, name="wave.txt"):
    path = tmp_path / name
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return str(path)


def ramp(count, stop):
    return [stop * index / (count - 1) for index in range(count)]


# read_columns

def test_read_two_vectors(tmp_path):
    path = write(tmp_path, [(0, 1, 0, 2), (1e-9, 1.5, 1e-9, 2.5)])
    data = m.read_columns(path, ["a", "b"])
    assert data["time"] == [0, 1e-9]
    assert data["a"] == [1, 1.5]
    assert data["b"] == [2, 2.5]


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_columns(str(tmp_path / "absent.txt"), ["a"])


def test_read_wrong_column_count_fails(tmp_path):
    path = write(tmp_path, [(0, 1, 0), (1, 2, 1)])
    with pytest.raises(m.MeasureError):
        m.read_columns(path, ["a", "b"])


def test_read_garbled_number_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 x.5\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(str(path), ["a"])


def test_read_time_backwards_fails(tmp_path):
    path = write(tmp_path, [(1e-9, 1), (0, 2)])
    with pytest.raises(m.MeasureError):
        m.read_columns(path, ["a"])


# mean

def test_mean_of_ramp_is_midpoint():
    times = ramp(11, 10e-6)
    values = [0.5 + 0.1 * t / 10e-6 for t in times]
    assert m.mean(times, values, 0, 10e-6) == pytest.approx(0.55, abs=1e-12)


def test_mean_weights_time_not_samples():
    # 0.4 V for 9 us sampled twice, 0.6 V for 1 us sampled many times
    times = [0, 9e-6 - 1e-12] + [9e-6 + k * 1e-7 for k in range(0, 11)]
    values = [0.4, 0.4] + [0.6] * 11
    assert m.mean(times, values, 0, 10e-6) == pytest.approx(0.42, abs=1e-4)


def test_mean_window_inside_run_only():
    times = ramp(5, 1e-6)
    with pytest.raises(m.MeasureError):
        m.mean(times, [1] * 5, 0, 2e-6)
    with pytest.raises(m.MeasureError):
        m.mean(times, [1] * 5, 0.5e-6, 0.5e-6)


# clock edges and fired periods

def square(period, count, high, low=0.0, edge=1e-9, delay=0.0):
    times, values = [0.0], [low]
    for k in range(count):
        start = delay + k * period
        times += [start, start + edge, start + period / 2, start + period / 2 + edge]
        values += [low, high, high, low]
    return times, values


def test_rising_edges_count_and_place():
    times, values = square(125e-9, 8, 1.8)
    edges = m.rising_edges(times, values, 0.9, 0, 930e-9)
    assert len(edges) == 8
    assert edges[1] == pytest.approx(125e-9 + 0.5e-9)


def test_falling_edges_are_not_rising():
    times, values = square(125e-9, 8, 1.8)
    inverted = [1.8 - value for value in values]
    edges = m.rising_edges(times, inverted, 0.9, 10e-9, 930e-9)
    assert len(edges) == 7
    assert all(abs((edge - 62.5e-9 - 0.5e-9) % 125e-9) < 1e-12 or
               abs((edge - 62.5e-9 - 0.5e-9) % 125e-9 - 125e-9) < 1e-12 for edge in edges)


def test_fired_periods_counts_decision_at_edge():
    clock_t, clock_v = square(125e-9, 9, 1.8)
    # decision high during periods 2, 3 and 6 (it changes 5 ns after an edge)
    times = sorted(set(clock_t + [k * 125e-9 + 5e-9 for k in range(10)] +
                       [k * 125e-9 + 6e-9 for k in range(10)]))
    high_periods = {2, 3, 6}

    def decision(t):
        period = int((t - 5.5e-9) // 125e-9) if t >= 5.5e-9 else -1
        return 1.8 if period in high_periods else 0.0

    clock = [m._value_at(clock_t, clock_v, t) for t in times]
    values = [decision(t) for t in times]
    fired, total = m.fired_periods(times, clock, values, 0.9, 0, 1.06e-6)
    assert (fired, total) == (3, 8)


def burst_pattern(high_periods, count=10):
    clock_t, clock_v = square(125e-9, count, 1.8)
    times = sorted(set(clock_t + [k * 125e-9 + 5e-9 for k in range(count + 1)] +
                       [k * 125e-9 + 6e-9 for k in range(count + 1)]))

    def decision(t):
        period = int((t - 5.5e-9) // 125e-9) if t >= 5.5e-9 else -1
        return 1.8 if period in high_periods else 0.0

    clock = [m._value_at(clock_t, clock_v, t) for t in times]
    return times, clock, [decision(t) for t in times]


def test_burst_starts_and_steady_window():
    # bursts in periods 1-2 and 5-7
    times, clock, decision = burst_pattern({1, 2, 5, 6, 7})
    starts = m.burst_starts(times, clock, decision, 0.9, 0, 1.17e-6)
    assert starts == pytest.approx([125.5e-9, 625.5e-9])
    assert m.steady_window(times, clock, decision, 0.9, 0, 1.17e-6) == pytest.approx((125.5e-9, 625.5e-9))


def test_steady_window_needs_two_bursts():
    times, clock, decision = burst_pattern({2, 3, 4})
    with pytest.raises(m.MeasureError):
        m.steady_window(times, clock, decision, 0.9, 0, 1.17e-6)


def test_fired_periods_needs_edges():
    times = ramp(10, 1e-6)
    with pytest.raises(m.MeasureError):
        m.fired_periods(times, [0] * 10, [0] * 10, 0.9, 0, 1e-6)


# worst and figures

def test_worst_abs_both_orders():
    assert m.worst_abs([3.0, -5.0]) == -5.0
    assert m.worst_abs([-5.0, 3.0]) == -5.0
    assert m.worst_abs([2.0, 7.0]) == 7.0
    assert m.worst_abs([7.0, 2.0]) == 7.0


def test_worst_abs_empty_fails():
    with pytest.raises(m.MeasureError):
        m.worst_abs([])


def test_figures_parse_and_garbled():
    text = "noise\nerror_mv = 3.5\n settle_us=1.2e+00 \n"
    assert m.figures(text) == {"error_mv": 3.5, "settle_us": 1.2}
    with pytest.raises(m.MeasureError):
        m.figures("error_mv = 3.5.1\n")


def test_efficiency_known_answer_and_factor_two():
    assert m.efficiency_pct(17.5e-6, 30e-6, 5e-6) == pytest.approx(50.0)
    assert m.efficiency_pct(17.5e-6, 30e-6, 5e-6) != pytest.approx(100.0)


def test_efficiency_rejects_swapped_powers():
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(35e-6, 17.5e-6, 0)
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(-1e-6, 30e-6, 0)


# gate stress

def test_gate_stress_known_answer_both_orders():
    columns = {"time": [0, 1, 2], "g": [1.8, 0.0, 1.8], "a": [0.5, 0.5, -0.3], "b": [0.2, 1.6, 0.2],
               "h": [0.0, 1.8, 0.0]}
    switches = {"first": ("g", "a", "b"), "second": ("h", "a", "0")}
    assert m.largest_gate_stress(columns, switches)[:2] == (pytest.approx(2.1), "first")
    reordered = {"second": ("h", "a", "0"), "first": ("g", "a", "b")}
    assert m.largest_gate_stress(columns, reordered)[:2] == (pytest.approx(2.1), "first")
    columns["h"] = [0.0, 2.5, 0.0]
    assert m.largest_gate_stress(columns, switches)[:2] == (pytest.approx(2.5), "second")


def test_gate_stress_needs_switches():
    with pytest.raises(m.MeasureError):
        m.largest_gate_stress({"time": [0, 1]}, {})


# charge per phase

def test_charge_per_phase_known_answer():
    # 100 uA over 2.5 us is 250 pC, spread over 10 fired phases
    assert m.charge_per_phase(100e-6, 1e-6, 3.5e-6, 10) == pytest.approx(25e-12)
    assert m.charge_per_phase(100e-6, 1e-6, 3.5e-6, 20) == pytest.approx(12.5e-12)


def test_charge_per_phase_needs_fired_phases_and_a_window():
    with pytest.raises(m.MeasureError):
        m.charge_per_phase(100e-6, 1e-6, 3.5e-6, 0)
    with pytest.raises(m.MeasureError):
        m.charge_per_phase(100e-6, 3.5e-6, 1e-6, 10)


def test_switching_loss_squares_each_rise():
    # three 1 V square pulses in 3 us, each rise in two samples: 3 V^2 in 3 us
    times = [0.0]
    values = [0.0]
    for k in range(3):
        base = k * 1e-6
        times += [base + 0.1e-6, base + 0.105e-6, base + 0.11e-6, base + 0.5e-6, base + 0.51e-6]
        values += [0.0, 0.5, 1.0, 1.0, 0.0]
    times.append(3e-6)
    values.append(0.0)
    assert m.switching_loss(times, values, 0.0, 3e-6) == pytest.approx(1e6)
    inverted = [1.0 - v for v in values]
    assert m.switching_loss(times, inverted, 0.0, 3e-6) == pytest.approx(1e6)
    assert m.switching_loss(times, [2 * v for v in values], 0.0, 3e-6) == pytest.approx(4e6)


def test_switching_loss_splits_at_a_fall():
    # 0 to 1 V, back to 0.5 V, up to 1.5 V: rises of 1 V and 1 V, never one of 1.5 V
    times = [0.0, 1e-6, 2e-6, 3e-6]
    values = [0.0, 1.0, 0.5, 1.5]
    assert m.switching_loss(times, values, 0.0, 3e-6) == pytest.approx(2.0 / 3e-6)


def test_switching_loss_needs_a_window():
    with pytest.raises(m.MeasureError):
        m.switching_loss([0.0, 1e-6], [0.0, 1.0], 0.5e-6, 2e-6)


def first_phase_pattern(high_periods, rising):
    """Bursts as burst_pattern, and an input switch on from 20 ns into period 1 (and 9) to
    20 ns into the next period, which opens no burst."""
    times, clock, decision = burst_pattern(high_periods, count=11)
    marks = [145e-9, 145.5e-9, 269.5e-9, 270e-9, 1145e-9, 1145.5e-9, 1269.5e-9, 1270e-9]
    grid = sorted(set(times + marks))
    clock = [m._value_at(times, clock, t) for t in grid]
    decision = [m._value_at(times, decision, t) for t in grid]
    on = [(145.5e-9 <= t < 270e-9) or (1145.5e-9 <= t < 1270e-9) for t in grid]
    first = [1.8 if level == rising else 0.0 for level in on]
    return grid, clock, decision, first


def test_cycle_window_keeps_bursts_that_open_with_the_first_phase():
    # bursts in periods 1-2, 5-7 and 9; only those of periods 1 and 9 open with the first phase
    times, clock, decision, first = first_phase_pattern({1, 2, 5, 6, 7, 9}, rising=True)
    window = m.cycle_window(times, clock, decision, first, 0.9, 0, 1.3e-6)
    assert window == pytest.approx((125.5e-9, 1125.5e-9))


def test_cycle_window_ignores_a_falling_first_phase():
    # the inverted switch rises only in periods 2 and 10, which open no burst
    times, clock, decision, first = first_phase_pattern({1, 2, 5, 6, 7, 9}, rising=False)
    with pytest.raises(m.MeasureError):
        m.cycle_window(times, clock, decision, first, 0.9, 0, 1.3e-6)


def test_burst_figures_known_answer():
    # bursts in periods 1-2 and 5-7: the window from 125.5 ns up to the edge at 625.5 ns
    # holds three whole periods, two of them fired
    times, clock, decision = burst_pattern({1, 2, 5, 6, 7})
    vout = [0.552 + 0.001 * (k % 2) for k in range(len(times))]
    data = {"time": times, "clk": clock, "cmp": decision, "vout": vout}
    error, duty, packet = m.burst_figures(data, 0.55, 0.9, 0, 1.17e-6, 100e-6)
    assert error == pytest.approx(0.0025, abs=0.0006)
    assert duty == pytest.approx(2 / 3)
    assert packet == pytest.approx(100e-6 * 500e-9 / 2)


def test_burst_figures_sign_follows_vout():
    times, clock, decision = burst_pattern({1, 2, 5, 6, 7})
    data = {"time": times, "clk": clock, "cmp": decision, "vout": [0.54] * len(times)}
    error, _, _ = m.burst_figures(data, 0.55, 0.9, 0, 1.17e-6, 100e-6)
    assert error == pytest.approx(-0.01)


def test_pdk_root_must_be_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(m.MeasureError):
        m.pdk_root()
    monkeypatch.setenv("PDK_ROOT", "/kits")
    assert m.pdk_root() == "/kits"


def test_icarus_folder_needs_the_tools(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(m.MeasureError):
        m.icarus_folder(str(tmp_path))


# burst windows from run parameters

def test_window_takes_numbers_and_parameters():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import burst_window
    environment = {"SIGNOFF_TSTOP": "9.5e-6", "SIGNOFF_LOAD": "2.5e-05"}
    assert burst_window.window("point:1.5e-6:tstop:load", environment) == ("point", 1.5e-6, 9.5e-6, 2.5e-5)
    assert burst_window.window("light:4e-6:13e-6:5e-6", environment) == ("light", 4e-6, 13e-6, 5e-6)


@pytest.mark.parametrize("text", ["point:1.5e-6:tstop", "point:1.5e-6:missing:load", "point:1.5e-6:9e-6:1x"])
def test_window_without_its_parameters_fails(text):
    import argparse
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import burst_window
    with pytest.raises(argparse.ArgumentTypeError):
        burst_window.window(text, {"SIGNOFF_LOAD": "1e-6"})
