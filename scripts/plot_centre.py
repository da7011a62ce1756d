#!/usr/bin/env python3
"""Draw the datasheet's plot of the centre against the code at tt, ss and ff.

Usage: plot_centre.py OUTPUT.png CORNER:SWEEP_LOG:MODEL_LOG ..., where SWEEP_LOG is the run.log of the
trim_sweep bench (centre_codeN_khz) and MODEL_LOG the model's sweep (centre_codeN_hz).
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^centre_code(\d+)_(k?hz)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def centres(path):
    """Centre in kHz at every code, from a log; ValueError unless all 32 codes are there."""
    values = {}
    for code, unit, value in FIGURE.findall(Path(path).read_text()):
        values[int(code)] = float(value) / (1e3 if unit == "hz" else 1)
    if sorted(values) != list(range(32)):
        raise ValueError(f"{path} gives the centre at {len(values)} of the 32 codes")
    return [values[code] for code in range(32)]


def main():
    output, runs = Path(sys.argv[1]), sys.argv[2:]
    if not runs:
        sys.exit("plot_centre: no runs given")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for run in runs:
        corner, sweep, model = run.split(":")
        line, = axes.plot(range(32), centres(sweep), marker="o", markersize=3, label=f"{corner}, transistors")
        axes.plot(range(32), centres(model), color=line.get_color(), linestyle="--", linewidth=1,
                  label=f"{corner}, model")
    axes.axhline(1000, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("centre frequency (kHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("ALFIT centre against code, extracted core, 27 C")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
