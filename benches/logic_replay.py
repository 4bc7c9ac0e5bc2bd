"""fr_control power from a gate-level replay of the routed netlist"""

import os
import re
import shutil
import subprocess
import tempfile

import fr_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "fr_logic_replay_tb.sv")
SCRIPT = os.path.join(ROOT, "scripts", "logic_replay_power.tcl")
ROUTED = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "fr_control", "base")
NETLIST = os.path.join(ROUTED, "6_final.v")
SPEF = os.path.join(ROUTED, "6_final.spef")
SYNTHESISED = os.path.join(ROOT, "build", "logic", "fr_control_syn.v")
SCOPE = "fr_logic_replay_tb/dut"

# Nets of logic.txt in ctl_in bit order
NETS = (["clk_core", "rst_n_buf", "en_buf", "low_buf", "below_buf", "above_buf", "ratio0_buf", "ratio1_buf"] +
        [f"trim{bit}_buf" for bit in range(6)])

# Kit Liberty nearest each process corner, and the supply it was characterised at
LIBERTY = {"ss": ("ss_n40C_1v60", 1.60), "tt": ("tt_025C_1v80", 1.80), "ff": ("ff_100C_1v95", 1.95)}
POWER_PARTS = ("internal", "switching", "leakage", "power")
LEAST_ANNOTATED = 0.9
TOOL_SECONDS = 600

# The kit models put this delay on the flop outputs only, and the gates
# switch in zero time. 100 ps is near the kit's clock-to-output delay, so an
# input that moves just after a clock edge meets the state it would in silicon.
UNIT_DELAY = "#0.1"


def pdk_root():
    return measure.pdk_root()


def liberty_for(process=None):
    """The kit Liberty for a process corner, as (path, volts).

    Without a process the run's SIGNOFF_PROCESS is taken, and a run with
    neither fails rather than fall back to the typical file.
    """
    process = process or os.environ.get("SIGNOFF_PROCESS", "")
    if not process:
        raise measure.MeasureError("no process corner: SIGNOFF_PROCESS is not set")
    if process not in LIBERTY:
        raise measure.MeasureError(f"no Liberty for process {process!r}")
    name, volts = LIBERTY[process]
    path = os.path.join(pdk_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{name}.lib")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"missing {path}")
    return path, volts


def power_parts(output):
    """Internal, switching, leakage and total power from the OpenSTA log, in watts."""
    found = measure.figures("\n".join(line for line in output.splitlines() if line.startswith("logic_replay_")))
    parts = {}
    for name in POWER_PARTS:
        value = found.get(f"logic_replay_{name}_uw")
        # The kit's Liberty has negative internal energy on some arcs, so an idle
        # replay can sum to a little below zero there, but to nowhere else.
        if value is None or not (value >= 0 or name == "internal" and value > -1e-3):
            raise measure.MeasureError(f"OpenSTA printed no {name} power: {output.strip()[-400:]}")
        parts[name] = value * 1e-6
    total = parts["internal"] + parts["switching"] + parts["leakage"]
    if abs(total - parts["power"]) > 1e-3 * parts["power"] + 1e-12:
        raise measure.MeasureError(f"the parts of the power add to {total} W, not {parts['power']} W")
    return parts


def scale_to_supply(parts, liberty_volts, supply):
    """Dynamic and leakage power at the run's supply, in watts.

    Internal and switching energy are charge moved across the supply, so they
    go with its square. Leakage is taken as a current held at its Liberty
    value and so goes with the supply itself. The supplies differ by under 2%
    at the sign-off corners, where the current's own rise with the drain
    voltage is left out.
    """
    if not liberty_volts > 0 or not 0.5 < supply < 3.0:
        raise measure.MeasureError(f"implausible supplies {liberty_volts} V and {supply} V")
    ratio = supply / liberty_volts
    dynamic = (parts["internal"] + parts["switching"]) * ratio ** 2
    leakage = parts["leakage"] * ratio
    return {"dynamic": dynamic, "leakage": leakage, "total": dynamic + leakage}


def say(message):
    print(f"logic_replay: {message}", flush=True)


def picoseconds(seconds):
    return int(round(seconds * 1e12))


def crossings(times, values, threshold):
    """Initial level and the (time, level) changes of one net."""
    level = values[0] >= threshold
    changes = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if (v0 >= threshold) != (v1 >= threshold):
            t0, t1 = times[index - 1], times[index]
            changes.append((t0 + (threshold - v0) / (v1 - v0) * (t1 - t0), v1 >= threshold))
    return level, changes


def input_words(columns, threshold, stop):
    """ctl_in as (time in ps, word) pairs from time zero to the stop time.

    Changes that fall in the same picosecond are merged, and a net that
    crosses back within it is dropped.
    """
    word = 0
    events = []
    stop_ps = picoseconds(stop)
    for bit, name in enumerate(NETS):
        level, changes = crossings(columns["time"], columns[name], threshold)
        word |= level << bit
        events += [(picoseconds(at), bit, high) for at, high in changes if picoseconds(at) < stop_ps]
    events.sort()

    words = [(0, word)]
    for index, (at, bit, high) in enumerate(events):
        word = (word & ~(1 << bit)) | (high << bit)
        last = index + 1 == len(events) or events[index + 1][0] != at
        if last and word != words[-1][1]:
            if at == words[-1][0]:
                words[-1] = (at, word)
            else:
                words.append((at, word))
    return words


def run(command, work, environment=None):
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=TOOL_SECONDS)
    except OSError as error:
        raise measure.MeasureError(f"cannot run {command[0]}: {error}")
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"{command[0]} took longer than {TOOL_SECONDS} s")
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|Error)\b|: error:", output, re.MULTILINE):
        raise measure.MeasureError(f"{command[0]} failed in {work}: {output.strip()[-600:]}")
    return result.stdout


def simulate(words, start, stop, netlist, work):
    """Replay the input words on the netlist and return the VCD path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise measure.MeasureError(f"{tool} is not on the PATH")
    models = os.path.join(pdk_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    sources = [TESTBENCH, netlist, os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v")]
    for source in sources:
        if not os.path.isfile(source):
            raise measure.MeasureError(f"missing {source}")

    # Write the stimulus
    stimulus = os.path.join(work, "stimulus.txt")
    with open(stimulus, "w") as handle:
        handle.writelines(f"{at} {word:013b}\n" for at, word in words)

    # Compile and run
    program = os.path.join(work, "replay.vvp")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-s", "fr_logic_replay_tb",
         "-o", program] + sources, work)
    vcd = os.path.join(work, "replay.vcd")
    log = run(["vvp", "-n", program, f"+stimulus={stimulus}", f"+vcd={vcd}",
               f"+start={picoseconds(start)}", f"+stop={picoseconds(stop)}"], work)
    if f"done at {picoseconds(stop)} ps" not in log:
        raise measure.MeasureError(f"the replay stopped early: {log.strip()[-400:]}")
    if not os.path.isfile(vcd) or os.path.getsize(vcd) == 0:
        raise measure.MeasureError(f"the replay wrote no VCD in {work}")
    return vcd


def check_parasitics(output):
    """Fail unless OpenSTA found every driver annotated by the SPEF."""
    unannotated = re.search(r"^Found (\d+) unannotated drivers", output, re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers", output, re.MULTILINE)
    if unannotated is None or partial is None:
        raise measure.MeasureError(f"OpenSTA reported no parasitic annotation: {output.strip()[-400:]}")
    if int(unannotated.group(1)) or int(partial.group(1)):
        raise measure.MeasureError(f"the SPEF leaves {unannotated.group(1)} drivers unannotated and "
                                   f"{partial.group(1)} partially annotated")


def estimate(vcd, netlist, work, spef=SPEF, liberty=None):
    """OpenSTA power parts at the Liberty's own supply from the VCD, in watts.

    With spef None the netlist is taken without wires, as synthesis left it.
    """
    if shutil.which("sta") is None:
        raise measure.MeasureError("sta is not on the PATH")
    if liberty is None:
        liberty = liberty_for()[0]
    environment = dict(os.environ, FR_LIBERTY=liberty, FR_NETLIST=netlist, FR_VCD=vcd, FR_SCOPE=SCOPE,
                       FR_SPEF=spef or "")
    output = run(["sta", "-no_init", "-exit", SCRIPT], work, environment)
    if spef:
        check_parasitics(output)

    # Check the annotation
    annotated = re.search(r"^Annotated (\d+) pin activities", output, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", output, re.MULTILINE)
    if annotated is None or unannotated is None:
        raise measure.MeasureError(f"OpenSTA reported no annotation: {output.strip()[-400:]}")
    pins = int(annotated.group(1)) + int(unannotated.group(1))
    if pins == 0 or int(annotated.group(1)) < LEAST_ANNOTATED * pins:
        raise measure.MeasureError(f"the VCD annotates {annotated.group(1)} of {pins} pins, "
                                   f"fewer than {LEAST_ANNOTATED:.0%}")
    say(f"{annotated.group(1)} of {pins} pins annotated")

    return power_parts(output)


def replay_power(path, supply, window, folder=None, netlist=NETLIST, spef=SPEF, process=None):
    """Power of fr_control over the window of a run, in watts."""
    return replay_split(path, supply, window, folder, netlist, spef, process)["total"]


def replay_split(path, supply, window, folder=None, netlist=NETLIST, spef=SPEF, process=None):
    """Dynamic, leakage and total power of fr_control over a run's window, in watts.

    path is the run's logic.txt, supply the run's VIN in volts and window
    (start, stop) in seconds. The Liberty is the one nearest the process
    corner (SIGNOFF_PROCESS unless process is given). The routed netlist is
    replayed and its SPEF read, unless other files are given (spef None: no
    wires). The work is done in a temporary folder under folder, or under the
    folder of path, and is removed when it succeeds.
    """
    start, stop = window
    liberty, liberty_volts = liberty_for(process)
    if not 0.5 < supply < 3.0:
        raise measure.MeasureError(f"implausible supply {supply} V")
    columns = measure.read_columns(path, NETS)
    times = columns["time"]
    if not stop > start or start < times[0] or stop > times[-1]:
        raise measure.MeasureError(f"window {start} to {stop} outside the run {times[0]} to {times[-1]}")

    # Digitise the inputs
    words = input_words(columns, 0.5 * supply, stop)
    say(f"{len(words) - 1} ctl_in changes up to {stop * 1e6:.3f} us from {path}")

    # Replay and estimate
    for needed in (netlist, spef):
        if needed and not os.path.isfile(needed):
            raise measure.MeasureError(f"missing {needed}, run make flow")
    netlist = os.path.abspath(netlist)
    say(f"replaying {netlist}" + (f" with {spef}" if spef else " without parasitics"))
    try:
        work = tempfile.mkdtemp(prefix="logic_replay_", dir=folder or os.path.dirname(os.path.abspath(path)))
    except OSError as error:
        raise measure.MeasureError(f"cannot make a work folder: {error}")
    vcd = simulate(words, start, stop, netlist, work)
    parts = estimate(vcd, netlist, work, spef and os.path.abspath(spef), liberty)
    shutil.rmtree(work, ignore_errors=True)

    # Scale to the supply
    scaled = scale_to_supply(parts, liberty_volts, supply)
    say(f"{os.path.basename(liberty)}: {parts['power'] * 1e6:.4f} uW at {liberty_volts} V "
        f"(leakage {parts['leakage'] * 1e6:.4f} uW), {scaled['total'] * 1e6:.4f} uW at {supply:.3f} V "
        f"(dynamic {scaled['dynamic'] * 1e6:.4f}, leakage {scaled['leakage'] * 1e6:.4f})")
    return dict(scaled, liberty=liberty)
