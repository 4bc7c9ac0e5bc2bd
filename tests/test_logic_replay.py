"""Known-answer tests of the logic power replay"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fr_measure as m
import logic_replay as replay

PERIOD = 125e-9


@pytest.fixture(autouse=True)
def typical_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")


SUPPLY = 1.8
STEP = 1e-9
RUN = 4e-6
WINDOW = (1e-6, 4e-6)


def levels(at, busy):
    """ctl_in levels at a time: reset for 250 ns, then enabled at ratio 1/4.

    A busy run fires in every other period. The strobe of each decision
    rises 10 ns after the rising clock edge, LOW follows it 1 ns later, and
    the strobe falls 1 ns after the falling edge. An idle run decides idle in
    every period, as at no load.
    """
    phase = at % PERIOD
    period = int(at // PERIOD)
    clock = phase < PERIOD / 2
    strobe = 10e-9 <= phase < PERIOD / 2 + 1e-9
    fired = busy and period % 2 == 1
    low = fired if phase >= 11e-9 else busy and period % 2 == 0
    trim = [1, 0, 1, 0, 0, 0]
    return ([clock, at >= 250e-9, True, low, strobe and fired, strobe and not fired, False, False] +
            [bool(bit) for bit in trim])


def write_logic(tmp_path, busy, name="logic.txt", stop=RUN):
    """A wrdata file of the 14 nets, sampled every ns with 1 ns ramps."""
    rows = []
    for index in range(int(round(stop / STEP)) + 1):
        at = index * STEP
        row = []
        for high in levels(at, busy):
            row += [at, SUPPLY if high else 0.0]
        rows.append(row)
    path = tmp_path / name
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# Idle power from the tt Liberty and the routed SPEF: the idle strobe gate,
# which ABOVE toggles in every period, and the three count gates behind it,
# with every enable low. The pins and wire behind the inputs are the macro
# netlist's load on its receivers.
IDLE_WATTS = 0.42e-6


# input_words

def columns(times, waves):
    data = {name: [0.0] * len(times) for name in replay.NETS}
    data.update(waves)
    data["time"] = times
    return data


def test_words_cross_at_half_supply_to_the_picosecond():
    times = [0.0, 10e-9, 20e-9, 30e-9, 40e-9]
    cmp = [0.0, 0.0, 1.8, 1.8, 0.0]
    words = replay.input_words(columns(times, {"low_buf": cmp}), 0.9, 40e-9)
    assert words == [(0, 0), (15000, 1 << 3), (35000, 0)]


def test_words_keep_bit_order_and_initial_levels():
    times = [0.0, 1e-9, 2e-9]
    waves = {"clk_core": [1.8, 1.8, 0.0], "trim5_buf": [1.8, 1.8, 1.8], "ratio0_buf": [0.0, 0.4, 1.2]}
    words = replay.input_words(columns(times, waves), 0.9, 2e-9)
    assert words[0] == (0, 1 | 1 << 13)
    assert words[1] == (1500, 1 << 13)
    assert words[2] == (1625, 1 << 13 | 1 << 6)


def test_words_stop_at_the_window_end():
    times = [0.0, 10e-9, 20e-9]
    words = replay.input_words(columns(times, {"above_buf": [0.0, 1.8, 0.0]}), 0.9, 12e-9)
    assert words == [(0, 0), (5000, 1 << 5)]


# replay_power

def test_idle_clock_is_near_the_clock_gates_and_below_busy(tmp_path):
    idle = replay.replay_power(str(write_logic(tmp_path, busy=False, name="idle.txt")), SUPPLY, window=WINDOW)
    busy = replay.replay_power(str(write_logic(tmp_path, busy=True, name="busy.txt")), SUPPLY, window=WINDOW)
    print(f"replay idle {idle * 1e6:.3f} uW, busy {busy * 1e6:.3f} uW")
    assert IDLE_WATTS / 1.5 < idle < IDLE_WATTS * 1.5
    assert busy > 1.5 * idle


def test_synthesised_netlist_without_wires_is_lower(tmp_path):
    path = str(write_logic(tmp_path, busy=True, stop=2e-6))
    routed = replay.replay_power(path, SUPPLY, window=(1e-6, 2e-6))
    bare = replay.replay_power(path, SUPPLY, window=(1e-6, 2e-6), netlist=replay.SYNTHESISED, spef=None)
    assert bare < routed < 1.5 * bare


def test_missing_spef_fails(tmp_path):
    path = str(write_logic(tmp_path, busy=False, stop=0.5e-6))
    with pytest.raises(m.MeasureError, match="make flow"):
        replay.replay_power(path, SUPPLY, window=(0.1e-6, 0.5e-6), spef=str(tmp_path / "absent.spef"))


def test_parasitic_report_is_read():
    replay.check_parasitics("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    for text in ["", "Found 0 unannotated drivers.\n",
                 "Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
                 "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n"]:
        with pytest.raises(m.MeasureError):
            replay.check_parasitics(text)


def test_power_scales_with_supply_squared(tmp_path):
    path = str(write_logic(tmp_path, busy=False, stop=2e-6))
    nominal = replay.replay_power(path, SUPPLY, window=(1e-6, 2e-6))
    high = replay.replay_power(path, 1.98, window=(1e-6, 2e-6))
    assert high / nominal == pytest.approx((1.98 / 1.8) ** 2, rel=0.05)


def test_work_folder_is_removed(tmp_path):
    path = str(write_logic(tmp_path, busy=False, stop=2e-6))
    replay.replay_power(path, SUPPLY, window=(1e-6, 2e-6))
    assert not [name for name in os.listdir(tmp_path) if name.startswith("logic_replay_")]


def test_garbled_number_fails(tmp_path):
    path = write_logic(tmp_path, busy=False, stop=0.5e-6)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError):
        replay.replay_power(str(path), SUPPLY, window=(0.1e-6, 0.5e-6))


def test_missing_column_fails(tmp_path):
    path = write_logic(tmp_path, busy=False, stop=0.5e-6)
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(m.MeasureError):
        replay.replay_power(str(path), SUPPLY, window=(0.1e-6, 0.5e-6))


def test_window_outside_the_run_fails(tmp_path):
    path = str(write_logic(tmp_path, busy=False, stop=0.5e-6))
    for window in [(0.1e-6, 0.6e-6), (-0.1e-6, 0.4e-6), (0.4e-6, 0.2e-6)]:
        with pytest.raises(m.MeasureError):
            replay.replay_power(path, SUPPLY, window=window)


def test_missing_netlist_fails(tmp_path):
    path = str(write_logic(tmp_path, busy=False, stop=0.5e-6))
    with pytest.raises(m.MeasureError):
        replay.replay_power(path, SUPPLY, window=(0.1e-6, 0.5e-6), netlist=str(tmp_path / "absent.v"))


def test_power_is_a_rate_over_the_window(tmp_path):
    path = str(write_logic(tmp_path, busy=True))
    short = replay.replay_power(path, SUPPLY, window=(1e-6, 2e-6))
    long = replay.replay_power(path, SUPPLY, window=(1e-6, 4e-6))
    assert short == pytest.approx(long, rel=0.03)


def test_missing_tool_fails(tmp_path, monkeypatch):
    path = str(write_logic(tmp_path, busy=False, stop=0.5e-6))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(m.MeasureError, match="PATH"):
        replay.replay_power(path, SUPPLY, window=(0.1e-6, 0.5e-6))


def test_broken_netlist_fails(tmp_path):
    path = str(write_logic(tmp_path, busy=False, stop=0.5e-6))
    netlist = tmp_path / "broken.v"
    netlist.write_text("module fr_control(ctl_in, ctl_out);\n  input [13:0] ctl_in\nendmodule\n")
    with pytest.raises(m.MeasureError, match="iverilog"):
        replay.replay_power(path, SUPPLY, window=(0.1e-6, 0.5e-6), netlist=str(netlist))


def test_unannotated_vcd_fails(tmp_path, monkeypatch):
    path = str(write_logic(tmp_path, busy=False, stop=0.5e-6))
    monkeypatch.setattr(replay, "SCOPE", "fr_logic_replay_tb/absent")
    with pytest.raises(m.MeasureError, match="annotates"):
        replay.replay_power(path, SUPPLY, window=(0.1e-6, 0.5e-6))
