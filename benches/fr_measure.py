"""funnel-rail waveform measurements"""

import os
import shutil
import math
import re


class MeasureError(Exception):
    pass

def icarus_folder(root):
    """The run folder of an Icarus bench, with iverilog and vvp on the PATH."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    work = os.environ.get("SIGNOFF_DIR", os.path.join(root, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    return work


def pdk_root():
    """The kit's folder from PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise MeasureError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return root



def read_columns(path, names):
    """Read an ngspice wrdata file written with the given vector names.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. Every row must parse and time must not run backwards.
    """
    columns = {name: [] for name in names}
    times = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if any(math.isnan(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan")
            if times and values[0] < times[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            times.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    columns["time"] = times
    return columns


def _check_window(times, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run {times[0]} to {times[-1]}")


def _value_at(times, values, at):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    share = (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def mean(times, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    _check_window(times, start, stop)
    points = [(start, _value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, _value_at(times, values, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def rising_edges(times, values, threshold, start, stop):
    """Times at which the waveform crosses threshold upwards inside the window."""
    _check_window(times, start, stop)
    edges = []
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        if v0 < threshold <= v1 and t1 > start and t0 < stop:
            crossing = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
            if start <= crossing < stop:
                edges.append(crossing)
    return edges


def fired_periods(times, clock, decision, threshold, start, stop):
    """Clock periods that fired, and all periods, in the window.

    A period fired when the latched decision is high at the rising clock
    edge that ends it, because the decision of the period is held until the
    comparator's next one, which comes only after that edge.
    """
    edges = rising_edges(times, clock, threshold, start, stop)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges in the window")
    fired = sum(1 for edge in edges[1:] if _value_at(times, decision, edge) > threshold)
    return fired, len(edges) - 1


def burst_starts(times, clock, decision, threshold, start, stop):
    """Clock edges that open a fired period after an idle one."""
    edges = rising_edges(times, clock, threshold, start, stop)
    fired = [_value_at(times, decision, edge) > threshold for edge in edges[1:]]
    return [edges[index] for index in range(1, len(fired)) if fired[index] and not fired[index - 1]]


def steady_window(times, clock, decision, threshold, start, stop):
    """From the first to the last burst start in the window: whole burst cycles."""
    starts = burst_starts(times, clock, decision, threshold, start, stop)
    if len(starts) < 2:
        raise MeasureError(f"fewer than two bursts start between {start} and {stop}")
    return starts[0], starts[-1]


def cycle_window(times, clock, decision, first_phase, threshold, start, stop):
    """From the first to the last burst that opens with the ratio's first phase.

    first_phase is high while the input switch of the first phase conducts.
    Between two such starts the flying capacitors run whole ratio cycles and
    VOUT sits at the same point of its ripple, so no charge stored in the
    stage or the load counts as drawn or delivered.
    """
    edges = rising_edges(times, clock, threshold, start, stop)
    phase_starts = rising_edges(times, first_phase, threshold, start, stop)
    starts = set(burst_starts(times, clock, decision, threshold, start, stop))
    opening = [edge for edge, following in zip(edges, edges[1:])
               if edge in starts and any(edge <= t < following for t in phase_starts)]
    if len(opening) < 2:
        raise MeasureError(f"fewer than two bursts open with the first phase between {start} and {stop}")
    return opening[0], opening[-1]


def charge_per_phase(load, start, stop, fired):
    """Mean charge a fired phase delivers, from the load over whole burst cycles."""
    if fired <= 0 or not stop > start or load < 0:
        raise MeasureError(f"no charge per phase from {fired} fired phases over {start} to {stop}")
    return load * (stop - start) / fired


def burst_figures(data, vref, threshold, start, stop, load):
    """Mean error in volts, duty and charge per fired phase over whole bursts.

    data holds time, vout, cmp and clk as read_columns gives them.
    """
    times = data["time"]
    begin, end = steady_window(times, data["clk"], data["cmp"], threshold, start, stop)
    fired, periods = fired_periods(times, data["clk"], data["cmp"], threshold, begin, end)
    if fired == 0:
        raise MeasureError(f"no phase fired between {start} and {stop}")
    return mean(times, data["vout"], begin, end) - vref, fired / periods, charge_per_phase(load, begin, end, fired)


def largest_gate_stress(columns, switches):
    """Largest |Vgs| or |Vgd| over every switch, as (volts, switch, time).

    switches maps a name to (gate, one terminal, other terminal); a terminal
    named "0" is ground.
    """
    if not switches:
        raise MeasureError("no switches to judge")
    worst = (-1.0, None, None)
    for name, (gate, one, other) in switches.items():
        for terminal in (one, other):
            for index, time in enumerate(columns["time"]):
                level = 0.0 if terminal == "0" else columns[terminal][index]
                stress = abs(columns[gate][index] - level)
                if stress > worst[0]:
                    worst = (stress, name, time)
    return worst


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def figures(text):
    """Parse 'name = number' lines, as the benches print them."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled figure line: {line.strip()}")
    return found


def efficiency_pct(output_power, input_power, logic_power):
    """Output power over everything drawn from the input, in percent."""
    drawn = input_power + logic_power
    if output_power <= 0 or input_power <= 0 or logic_power < 0:
        raise MeasureError(f"implausible powers: out {output_power}, in {input_power}, logic {logic_power}")
    if output_power > drawn:
        raise MeasureError(f"output power {output_power} exceeds the input {drawn}")
    return 100.0 * output_power / drawn


def switching_loss(times, values, start, stop):
    """Sum of the squares of the rises of a waveform over the window, per second.

    Each rise is one run of rising samples. A node capacitance C that is
    charged between two potentials and discharged again through switches
    loses C times the square of the swing per cycle, so C times this figure
    is its loss in watts.
    """
    _check_window(times, start, stop)
    points = [_value_at(times, values, start)]
    points += [v for t, v in zip(times, values) if start < t < stop]
    points.append(_value_at(times, values, stop))
    total = 0.0
    run = 0.0
    for v0, v1 in zip(points, points[1:]):
        if v1 > v0:
            run += v1 - v0
        elif v1 < v0:
            total += run * run
            run = 0.0
    total += run * run
    return total / (stop - start)
