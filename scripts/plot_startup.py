#!/usr/bin/env python3
"""Plot the typical start-up run for the datasheet"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import fr_measure as measure

RUN = "build/signoff/funnel_rail.sim.startup/spec/startup/tt_27C_1v80/startup.txt"
OUT = "doc/startup_tt.png"


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else RUN
    print(f"plot_startup: reading {path}", flush=True)
    data = measure.read_columns(path, ["vout", "en"])
    times = [t * 1e6 for t in data["time"]]

    # Draw VOUT and EN
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(times, [v * 1e3 for v in data["vout"]], color="tab:blue", linewidth=0.8, label="VOUT")
    axis.axhline(550, color="gray", linewidth=0.6, linestyle="--", label="VREF")
    axis.plot(times, [v * 100 for v in data["en"]], color="tab:orange", linewidth=0.8, label="EN (x100)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title("Start-up at 0.55 V, 50 uA, ratio 1/2, tt_27C_1v80 (schematic)", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"plot_startup: wrote {OUT}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plot_startup: {error}")
        sys.exit(1)
