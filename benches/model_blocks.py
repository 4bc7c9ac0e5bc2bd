"""funnel-rail model parameters from block runs"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_bench as bench
import fr_measure as measure
import logic_replay

ROOT = bench.ROOT
RATIO_NAMES = ["quarter", "third", "half", "two_thirds"]
RATIO_VALUES = [1 / 4, 1 / 3, 1 / 2, 2 / 3]
RATIO_LABELS = ["1/4", "1/3", "1/2", "2/3"]
PHASES = [3, 2, 4, 2]
PERIOD = 125e-9

# Throttle codes of levels 0 to 14, and the light-load level of each ratio (rtl/fr_levels.sv)
LEVEL_CODES = [1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20, 24, 32, 48, 63]
LIGHT_LEVELS = [2, 2, 1, 2]

# VOUT at which each ratio's stage is measured, from the datasheet table
STAGE_VOUT = [0.35, 0.55, 0.55, 1.0]

# Supplies of the specification, and the least headroom a stage run is given
SUPPLIES = [1.62, 1.8, 1.98]
LEAST_HEADROOM = 0.05

# Gate lines in ctl_out order, as the drivers and their kit buffers name them
GATE_LINES = ([f"1_{bit}" for bit in range(6)] + [f"2_{bit}" for bit in range(6)] +
              ["3n", "3p", "4n", "4p", "5n", "5p", "6n", "6p", "7", "8", "9n", "9p", "10"])

MODEL_SOURCES = ["rtl/fr_levels.sv", "rtl/fr_sequencer.sv", "rtl/fr_burst.sv", "rtl/fr_control.sv",
                 "model/fr_analog.sv", "model/funnel_rail.sv", "model/fr_model_tb.sv"]

STAGE_LINE = re.compile(r"^stage code (\d+) output_charge (\S+) input_charge (\S+) drive_charge (\S+)\s*$",
                        re.MULTILINE)


def say(tool, message):
    print(f"{tool}: {message}", flush=True)


def codes_for(ratio):
    """Throttle codes from the ratio's light-load level to the strongest."""
    return LEVEL_CODES[LIGHT_LEVELS[ratio]:]


def parse_stage(log, codes):
    """Output, input and driver charge per code from a stage log, in coulombs over the window."""
    found = {}
    for match in STAGE_LINE.finditer(log):
        try:
            found[int(match.group(1))] = tuple(float(match.group(k)) for k in (2, 3, 4))
        except ValueError:
            raise measure.MeasureError(f"garbled stage line: {match.group(0)}")
    missing = [code for code in codes if code not in found]
    if missing:
        raise measure.MeasureError(f"the stage run gave no charge at codes {missing}")
    return found


def stage_parameters(ratio, vdd, vout, charges, cycles):
    """Conductance per code and plate capacitance of one ratio from its stage charges.

    charges maps code to (output charge, input charge, drivers' charge) over
    the measured cycles, as ngspice signs them (charge drawn from a supply is
    negative). The conductance is the mean output current over the headroom,
    and the plate capacitance the input charge beyond the ideal ratio's, per
    cycle and per volt of VOUT.
    """
    headroom = RATIO_VALUES[ratio] * vdd - vout
    if headroom <= 0:
        raise measure.MeasureError(f"no headroom on {RATIO_LABELS[ratio]} at {vout} V")
    window = cycles * PHASES[ratio] * PERIOD
    conductance = {}
    plates = []
    for code, (output, drawn, _) in sorted(charges.items()):
        if not output > 0 or not drawn < 0:
            raise measure.MeasureError(f"{RATIO_LABELS[ratio]} code {code}: output {output} C, input {drawn} C")
        conductance[code] = output / window / headroom
        plates.append((-drawn - RATIO_VALUES[ratio] * output) / cycles / vout)
    return conductance, sum(plates) / len(plates), plates


def stage_vout(ratio, vdd):
    """VOUT held in a stage run: the datasheet's, or lower where the supply leaves too little headroom."""
    return min(STAGE_VOUT[ratio], round(RATIO_VALUES[ratio] * vdd - LEAST_HEADROOM, 3))


def supply_suffix(vdd):
    """Parameter suffix of a supply, as the corner names write it (1.98 V is _at_1v98)."""
    hundredths = int(round(vdd * 100))
    return f"_at_{hundredths // 100}v{hundredths % 100:02d}"


def supply_header(header, vdd):
    """The run's header with its supply set to vdd."""
    text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)
    if count != 1:
        raise measure.MeasureError("the header has no single .param vdd line to set the supply")
    return text


def run_stage(tool, run_dir, header, netlist, ratio, vdd, settle=2, cycles=3, folder=None):
    """Open-loop stage runs at every code of one ratio with VOUT held; returns its parameters."""
    codes = codes_for(ratio)
    vout = stage_vout(ratio, vdd)
    body = bench.expand("benches/model_stage.sp").replace(
        "let index = 0", "compose codelist values " + " ".join(str(code) for code in codes) + "\nlet index = 0", 1)
    deck = os.path.join(run_dir, folder or f"stage_{RATIO_NAMES[ratio]}", "model_stage.sp")
    bench.write_deck(deck, f"* fr_power_stage conductance on {RATIO_LABELS[ratio]}", header, netlist, body,
                     {"ratio": ratio, "vhold": vout, "settle": settle, "cycles": cycles})
    log = bench.run_ngspice(tool, deck)
    charges = parse_stage(log, codes)
    conductance, plate, plates = stage_parameters(ratio, vdd, vout, charges, cycles)
    for code in codes:
        say(tool, f"{RATIO_LABELS[ratio]} at {vdd} V and {vout} V, code {code}: {conductance[code] * 1e3:.4f} mS")
    say(tool, f"{RATIO_LABELS[ratio]} plate capacitance {plate * 1e12:.3f} pF "
              f"({min(plates) * 1e12:.3f} to {max(plates) * 1e12:.3f} pF over the codes)")
    return conductance, plate


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6e}\n")


def run_gates(tool, run_dir, header, netlist, vhold=0.55):
    """Energy of each gate line per closed interval, and the idle current of the stage side."""
    deck = os.path.join(run_dir, "gates", "model_gates.sp")
    bench.write_deck(deck, "* fr_driver energy per gate line", header, netlist,
                     bench.expand("benches/model_gates.sp"), {"vhold": vhold})
    found = measure.figures(bench.run_ngspice(tool, deck))
    names = ["leakage_current"] + [f"gate_energy_{line}" for line in range(len(GATE_LINES))]
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"the gate run printed no {', '.join(missing)}")
    for line, label in enumerate(GATE_LINES):
        energy = found[f"gate_energy_{line}"]
        if not 0 < energy < 5e-12:
            raise measure.MeasureError(f"implausible energy {energy} J on gate line S{label}")
    if not 0 <= found["leakage_current"] < 1e-6:
        raise measure.MeasureError(f"implausible idle current {found['leakage_current']} A")
    say(tool, "gate energy per closed interval, pJ: " +
        ", ".join(f"S{label} {found[f'gate_energy_{line}'] * 1e12:.3f}" for line, label in enumerate(GATE_LINES)))
    say(tool, f"idle current of the stage, drivers and buffers {found['leakage_current'] * 1e9:.2f} nA")
    return {name: found[name] for name in names}


COMPARATOR_FIGURES = ["cmp_offset", "cmp_step", "cmp_hysteresis", "cmp_delay", "cmp_strobe_lead",
                      "cmp_energy_clock", "cmp_energy_change", "cmp_energy_clock_hyst",
                      "cmp_energy_change_hyst", "cells_energy_clock", "cells_energy_change"]


COMPARATOR_RANGES = {"cmp_step": (0.5e-3, 3e-3), "cmp_hysteresis": (0.5e-3, 10e-3), "cmp_delay": (0.5e-9, 30e-9),
                     "cmp_strobe_lead": (10e-12, 2e-9), "cmp_energy_clock": (0, 2e-12),
                     "cmp_energy_clock_hyst": (0, 2e-12), "cells_energy_clock": (0, 1e-12)}


def comparator_figures(found):
    """The comparator run's figures, each present and within its plausible range."""
    missing = [name for name in COMPARATOR_FIGURES + ["comparator_failures"] if name not in found]
    if missing:
        raise measure.MeasureError(f"the comparator run printed no {', '.join(missing)}")
    if found["comparator_failures"] != 0:
        raise measure.MeasureError(f"the comparator run reported {found['comparator_failures']:.0f} failures")
    for name, (low, high) in COMPARATOR_RANGES.items():
        if not low < found[name] < high:
            raise measure.MeasureError(f"implausible {name} = {found[name]}")
    return {name: found[name] for name in COMPARATOR_FIGURES}


def run_comparator(tool, run_dir, header, netlist):
    """Offset, DAC step, hysteresis, decision delay, strobe lead and energies of the comparator and its cells."""
    deck = os.path.join(run_dir, "comparator", "model_comparator.sp")
    bench.write_deck(deck, "* fr_comparator model parameters", header, netlist,
                     bench.expand("benches/model_comparator.sp"))
    found = comparator_figures(measure.figures(bench.run_ngspice(tool, deck)))
    say(tool, f"comparator offset {found['cmp_offset'] * 1e3:.3f} mV, step {found['cmp_step'] * 1e3:.4f} mV, "
              f"hysteresis {found['cmp_hysteresis'] * 1e3:.3f} mV, decision {found['cmp_delay'] * 1e9:.2f} ns, "
              f"BELOW ahead of LOW by {found['cmp_strobe_lead'] * 1e12:.0f} ps")
    say(tool, f"comparator energy per clock {found['cmp_energy_clock'] * 1e12:.4f} pJ "
              f"({found['cmp_energy_clock_hyst'] * 1e12:.4f} pJ with hysteresis), per change "
              f"{found['cmp_energy_change'] * 1e12:.4f} pJ ({found['cmp_energy_change_hyst'] * 1e12:.4f} pJ), "
              f"kit cells {found['cells_energy_clock'] * 1e12:.4f} and {found['cells_energy_change'] * 1e12:.4f} pJ")
    return found


# Logic patterns for the replay: decision per period
LOGIC_PATTERNS = {"idle": lambda period: False, "fire": lambda period: True,
                  "alternate": lambda period: period % 2 == 1}
LOGIC_RUN = 5e-6
LOGIC_WINDOW = (3e-6, 5e-6)

# Strobe lead ahead of LOW and strobe fall after CLK, as the model's defaults
STROBE_LEAD = 0.3e-9
STROBE_FALL = 0.2e-9


def logic_levels(at, pattern, ratio, delay, supply, lead=STROBE_LEAD):
    """ctl_in levels at a time: reset for 250 ns, EN from 500 ns, the decision by pattern.

    The strobe of each decision (BELOW to fire, ABOVE to idle) rises the
    strobe lead ahead of LOW, which changes the decision delay after each
    rising clock edge, and both strobes fall just after the falling edge.
    """
    phase = at % PERIOD
    period = int(at // PERIOD)
    clock = phase < PERIOD / 2
    strobe = delay - lead <= phase < PERIOD / 2 + STROBE_FALL
    fired = LOGIC_PATTERNS[pattern](period)
    decision = LOGIC_PATTERNS[pattern](period if phase >= delay else period - 1)
    bits = ([clock, at >= 250e-9, at >= 500e-9, decision, strobe and fired, strobe and not fired,
             bool(ratio & 1), bool(ratio & 2)] + [False] * 6)
    return [supply if bit else 0.0 for bit in bits]


def write_logic(path, pattern, ratio, delay, supply, step=0.5e-9):
    with open(path, "w") as handle:
        for index in range(int(round(LOGIC_RUN / step)) + 1):
            at = index * step
            handle.write(" ".join(f"{at:.9e} {level:.3f}" for level in logic_levels(at, pattern, ratio, delay, supply)))
            handle.write("\n")


def logic_parameters(powers):
    """Energy per clock, per fired phase and per decision change from the three patterns' powers."""
    frequency = 1 / PERIOD
    clock = powers["idle"] / frequency
    phase = (powers["fire"] - powers["idle"]) / frequency
    change = (powers["alternate"] - powers["idle"]) / frequency - phase / 2
    return {"logic_energy_clock": clock, "logic_energy_phase": phase, "logic_energy_change": change}


def run_logic(tool, run_dir, ratio, delay, supply):
    """Logic energies from OpenSTA replays of the synthesised netlist on three decision patterns."""
    folder = os.path.join(run_dir, "logic")
    os.makedirs(folder, exist_ok=True)
    powers = {}
    for pattern in LOGIC_PATTERNS:
        path = os.path.join(folder, f"logic_{pattern}.txt")
        write_logic(path, pattern, ratio, delay, supply)
        powers[pattern] = logic_replay.replay_power(path, supply, LOGIC_WINDOW, folder=folder)
        say(tool, f"logic on the {pattern} pattern: {powers[pattern] * 1e6:.4f} uW")
    found = logic_parameters(powers)
    if not found["logic_energy_clock"] > 0 or not found["logic_energy_phase"] > 0:
        raise measure.MeasureError(f"implausible logic energies {found}")
    say(tool, "logic energy per clock {:.4f} pJ, per phase {:.4f} pJ, per change {:.4f} pJ".format(
        *(found[name] * 1e12 for name in ("logic_energy_clock", "logic_energy_phase", "logic_energy_change"))))
    return found


def build_model(tool, folder):
    """Compile the model's operating-point testbench."""
    program = os.path.join(folder, "fr_model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "fr_model_tb", "-o", program] +
                            [os.path.join(ROOT, source) for source in MODEL_SOURCES],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(program):
        raise measure.MeasureError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-600:]}")
    return program


MODEL_FIGURES = ["window_us", "vout_mean_v", "ripple_mv", "fire_rate", "input_power_uw", "output_power_uw",
                 "efficiency_pct"]


def run_model(program, parameters, vin, vref, iload, ratio, start, stop, vout_start=None):
    """Figures of one model operating point."""
    command = ["vvp", "-n", program, f"+vin={vin}", f"+vref={vref}", f"+iload={iload}", f"+ratio={ratio}",
               f"+start={start}", f"+stop={stop}"]
    if parameters:
        command.append(f"+fr_params={os.path.abspath(parameters)}")
    if vout_start is not None:
        command.append(f"+fr_vout_start={vout_start}")
    result = subprocess.run(command, cwd=os.path.dirname(program), capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL|Error)|fatal", output):
        raise measure.MeasureError(f"the model failed: {output.strip()[-600:]}")
    found = measure.figures(output)
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"the model printed no {', '.join(missing)}: {output.strip()[-400:]}")
    return found


def block_parameters(tool, run_dir, header, netlist, vdd, ratios, supplies=()):
    """Every block run of the model at the run's corner; returns the parameters by name.

    The stage is also measured at each of supplies other than vdd, and the
    model interpolates its conductance in VIN between them.
    """
    parameters = {"energy_supply": vdd}
    comparator = run_comparator(tool, run_dir, header, netlist)
    parameters.update(comparator)
    parameters.update(run_gates(tool, run_dir, header, netlist))
    parameters.update(run_logic(tool, run_dir, 2, comparator["cmp_delay"], vdd))
    for ratio in ratios:
        conductance, plate = run_stage(tool, run_dir, header, netlist, ratio, vdd)
        parameters[f"plate_capacitance_{RATIO_NAMES[ratio]}"] = plate
        for code, value in conductance.items():
            parameters[f"conductance_{RATIO_NAMES[ratio]}_{code}"] = value

        # Measure the stage at the other supplies
        for supply in supplies:
            if abs(supply - vdd) < 1e-3:
                continue
            suffix = supply_suffix(supply)
            conductance, _ = run_stage(tool, run_dir, supply_header(header, supply), netlist, ratio, supply,
                                       folder=f"stage_{RATIO_NAMES[ratio]}{suffix}")
            for code, value in conductance.items():
                parameters[f"conductance_{RATIO_NAMES[ratio]}_{code}{suffix}"] = value
    return parameters
