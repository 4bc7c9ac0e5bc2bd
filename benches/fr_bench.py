"""funnel-rail command-bench helpers"""

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
LEAF_CELLS = re.compile(r"(?i)^\s*\.include\s+cells/fr_(comparator|driver|power_stage)\.spice\s*$")
INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\S+)\s*$")


def fail(tool, message):
    print(f"{tool}: {message}", flush=True)
    sys.exit(1)


def environment(tool, name):
    value = os.environ.get(name, "")
    if not value:
        fail(tool, f"{name} is not set")
    return value


def simulation_inputs(tool):
    """The run folder, supply, header and netlist that signoff gives a command bench."""
    run_dir = environment(tool, "SIGNOFF_DIR")
    vdd = float(environment(tool, "SIGNOFF_VDD"))
    with open(environment(tool, "SIGNOFF_HEADER")) as handle:
        header = handle.read()
    with open(environment(tool, "SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    return run_dir, vdd, header, netlist


def expand(path):
    """A bench deck without its title and .end, leaf cells dropped and other includes inlined.

    The leaf cells come from signoff's netlist, so that a drawn block is
    simulated as extracted.
    """
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    out = []
    for line in lines:
        if LEAF_CELLS.match(line) or line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if match:
            with open(os.path.join(ROOT, match.group(1))) as handle:
                out.append(handle.read().replace("$ROOT", ROOT))
        else:
            out.append(line)
    return "\n".join(out)


def write_deck(path, title, header, netlist, body, params=None):
    lines = [title, header, netlist]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [body, ".end", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_ngspice(tool, deck):
    """Run one deck in its own folder and return its log, failing on any error."""
    log = os.path.splitext(deck)[0] + ".log"
    print(f"{tool}: running {os.path.relpath(deck, ROOT)}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=os.path.dirname(deck),
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|fatal|mismatched xspice", text):
        fail(tool, f"ngspice failed on {os.path.basename(deck)}, see {log}")
    return text


def variant_config(folder, benches):
    """A configuration in folder beside the project's, with one bench for each deck.

    benches is a list of (name, deck text, post command or None). The leaf
    cells are the project's own, so the decks simulate the same circuit.
    """
    with open(os.path.join(ROOT, "signoff/funnel_rail.toml")) as handle:
        project = handle.read()
    library = project[project.index("[library]"):project.index("[[bench]]")]
    lines = ['include = "signoff/funnel_rail.limits.toml"', "", library.strip(), ""]
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    for name, text, post in benches:
        with open(os.path.join(ROOT, folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{folder}/{name}.sp"']
        if post:
            lines.append(f'post = "{post}"')
        lines.append("")
    path = os.path.join(folder, "funnel_rail.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines))
    return path
