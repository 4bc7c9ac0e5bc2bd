#!/usr/bin/env python3
"""fr_comparator charge per clock by node"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_bench as bench
import fr_measure as measure

TOOL = "comparator_charge"
CELL = "fr_comparator"
PERIODS = 8
SWING_LEAST = 0.2
CODES = [0, 15]
LINE = re.compile(r"^(toggled|total|charge|swing|rises) (\d+)(?: (\w+))? = (\S+)\s*$")

# Devices and gates that pull each node up from VDD
GROUPS = {"clkb": ["XCK1"], "clkd": ["XCK2"], "late": ["XCK3"], "tailg": ["XTGW"], "railp": ["XRP"], "railn": ["XRN"],
          "bhp": ["XHP"], "bhm": ["XHM"], "dp": ["XM9"], "dm": ["XM10"], "outp": ["XM7", "XM5"],
          "outm": ["XM8", "XM6"], "above": ["XOP"], "below": ["XOM"], "lowb": ["XSR1"], "low": ["XSR2"]}

CONTROL = """
.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
alter vh dc = $&supply
foreach code {codes}
  foreach bit 0 1 2 3 4 5 6
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * supply
    alter vc$bit dc = $&level
  end

  * step the input 5 mV either side of this code's nominal threshold, beyond the hysteresis
  let level = 0.55 + $code * 0.00129 * supply / 1.8
  alter vinp dc = $&level
  alter @vtoggle[pulse] = [ 0.005 -0.005 45n 1n 1n 124n 250n ]
  tran 0.1n 1280n
  meas tran current avg i(vdd) from=270n to=1270n
  meas tran after2 find v(low) at=330n
  meas tran after3 find v(low) at=455n
  let toggled = (after2 lt half) and (after3 gt half)
  let total = -1 * current * 1000n
  echo "toggled $code = $&toggled"
  echo "total $code = $&total"

  * take each node's supply charge, swing and rises over the same eight periods
  * The scratch vectors must not share a name with a net of the fixture, or v() reads them.
  let window = (time gt 270n) * (time lt 1270n)
{measures}
  destroy all
end
.endc
"""


NODE = """  meas tran charge integ i(v.xdut.vsplit_{label}) from=270n to=1270n
  let wave = v({probe})
  let top = vecmax(wave * window - 10 * (1 - window))
  let bottom = vecmin(wave * window + 10 * (1 - window))
  let upper = (wave gt (top + bottom) / 2) * window
  let samples = length(upper)
  let rises = (upper[1,samples - 1] gt upper[0,samples - 2]) * window[0,samples - 2]
  let count = mean(rises) * length(rises)
  let swing = top - bottom
  echo "charge $code {label} = $&charge"
  echo "swing $code {label} = $&swing"
  echo "rises $code {label} = $&count"
"""


def cell_ports(netlist):
    """The comparator's pins, in capitals."""
    match = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", netlist)
    if not match:
        raise measure.MeasureError(f"no {CELL} in the netlist")
    return [token.upper() for token in match.group(1).split() if "=" not in token]


def measures(groups, ports):
    """The control lines of every node, probing a pin on the fixture's net of the same name."""
    blocks = []
    for label in groups:
        probe = label if label.upper() in ports else f"xdut.{label}"
        blocks.append(NODE.format(label=label, probe=probe))
    return "".join(blocks)


def split_cell(netlist, groups):
    """The netlist with each group of the comparator on its own zero-volt source from VDD."""
    start = re.search(rf"(?im)^\.subckt\s+{CELL}\s", netlist)
    if not start:
        raise measure.MeasureError(f"no {CELL} in the netlist")
    end = re.compile(rf"(?im)^\.ends\b.*$").search(netlist, start.end())
    if not end:
        raise measure.MeasureError(f"{CELL} has no .ends")
    lines = netlist[start.start():end.start()].splitlines()
    owner = {name.upper(): label for label, names in groups.items() for name in names}
    found = set()
    for index, line in enumerate(lines):
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].upper() not in owner:
            continue
        label = owner[tokens[0].upper()]
        nodes = [token for token in tokens[1:] if "=" not in token]
        if nodes[-1].startswith("sky130_fd_pr__pfet"):
            # Move only the source, so the well stays on VDD
            if nodes[2].upper() != "VDD":
                raise measure.MeasureError(f"{tokens[0]} has its source on {nodes[2]}")
            tokens[3] = f"VDD_{label}"
        else:
            places = [place for place, token in enumerate(tokens[1:len(nodes)], 1) if token.upper() == "VDD"]
            if len(places) != 1:
                raise measure.MeasureError(f"{tokens[0]} has no single VDD pin")
            tokens[places[0]] = f"VDD_{label}"
        lines[index] = " ".join(tokens)
        found.add(tokens[0].upper())
    missing = sorted(set(owner) - found)
    if missing:
        raise measure.MeasureError(f"{CELL} has no {', '.join(missing)}")
    lines += [f"Vsplit_{label} VDD VDD_{label} 0" for label in groups]
    return netlist[:start.start()] + "\n".join(lines) + "\n" + netlist[end.start():]


def read_log(text):
    """The run's 'kind code [node] = number' lines, keyed by (kind, code, node)."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, code, node, value = match.groups()
        try:
            found[(kind, int(code), node)] = float(value)
        except ValueError:
            raise measure.MeasureError(f"garbled line: {line.strip()}")
    return found


def charge_table(found, code, vdd, groups):
    """Rows of node, capacitance, swing, rises per clock and energy per clock, then the rest and the total."""
    if found.get(("toggled", code, None)) != 1:
        raise measure.MeasureError(f"LOW did not toggle in every period at code {code}")
    total = found.get(("total", code, None))
    if total is None or total <= 0:
        raise measure.MeasureError(f"no supply charge at code {code}")
    rows = []
    for label in groups:
        keys = [(part, code, label) for part in ("charge", "swing", "rises")]
        missing = [f"{key[0]} of {label}" for key in keys if key not in found]
        if missing:
            raise measure.MeasureError(f"the run printed no {', '.join(missing)} at code {code}")
        charge, swing, rises = (found[key] for key in keys)
        # A node that only wiggles with its neighbours has no rises
        if swing < SWING_LEAST:
            rises = 0
        capacitance = charge / (rises * swing) if rises > 0 else None
        rows.append((label, capacitance, swing, rises / PERIODS, charge * vdd / PERIODS))
    rest = (total - sum(row[4] for row in rows) * PERIODS / vdd) * vdd / PERIODS
    return rows, rest, total * vdd / PERIODS


def format_table(code, rows, rest, energy):
    lines = [f"code {code}", "", "| node | capacitance | swing | rises per clock | energy per clock |",
             "|---|---|---|---|---|"]
    for label, capacitance, swing, rises, node_energy in sorted(rows, key=lambda row: -row[4]):
        shown = "" if capacitance is None else f"{capacitance * 1e15:.1f} fF"
        lines.append(f"| {label.upper()} | {shown} | {swing:.2f} V | {rises:.2f} | {node_energy * 1e15:.1f} fJ |")
    lines.append(f"| static gates, plate holds and leakage | | | | {rest * 1e15:.1f} fJ |")
    lines.append(f"| total from VDD | | | | {energy * 1e15:.1f} fJ |")
    return lines


def main():
    run_dir, vdd, header, netlist = bench.simulation_inputs(TOOL)

    # Split the supply and run both codes
    deck = os.path.join(run_dir, "comparator_charge.sp")
    body = bench.expand("benches/comparator_fixture.spice") + CONTROL.format(
        codes=" ".join(str(code) for code in CODES), measures=measures(GROUPS, cell_ports(netlist)))
    bench.write_deck(deck, "* fr_comparator charge by node", header, split_cell(netlist, GROUPS), body)
    found = read_log(bench.run_ngspice(TOOL, deck))

    # Print each code's table and power
    energies = {}
    for code in CODES:
        rows, rest, energy = charge_table(found, code, vdd, GROUPS)
        print("\n".join(format_table(code, rows, rest, energy)), flush=True)
        energies[code] = energy
        print(f"power_code{code}_uw = {energy / 125e-9 * 1e6:.4f}")
    extra = (energies[CODES[1]] - energies[CODES[0]]) / 125e-9 / CODES[1]
    print(f"power_per_unit_nw = {extra * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(TOOL, str(error))
