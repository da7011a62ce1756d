#!/usr/bin/env python3
"""Draw the datasheet's plot of HD3 and THD against the output amplitude.

Usage: plot_distortion.py OUTPUT.png MODEL_LOG TRANSISTOR_LOG, where MODEL_LOG is the model's distortion
run (hd3_NmvppN_dbc, thd_Nmvpp_dbc) and TRANSISTOR_LOG the run.log of benches/distortion.sp.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^(hd3|thd)_(\d+)mvpp_dbc\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def curves(path):
    """{"hd3": [(mVpp, dBc)...], "thd": [...]} from a log; ValueError if either is missing."""
    found = {"hd3": [], "thd": []}
    for kind, level, value in FIGURE.findall(Path(path).read_text()):
        found[kind].append((int(level), float(value)))
    if not found["hd3"] or sorted(level for level, _ in found["hd3"]) != sorted(level for level, _ in found["thd"]):
        raise ValueError(f"{path} gives no matching HD3 and THD points")
    return {kind: sorted(points) for kind, points in found.items()}


def main():
    output, model, transistors = Path(sys.argv[1]), curves(sys.argv[2]), curves(sys.argv[3])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for kind, label in (("hd3", "HD3"), ("thd", "THD")):
        line, = axes.semilogx(*zip(*model[kind]), marker=".", label=f"{label}, model")
        axes.semilogx(*zip(*transistors[kind]), linestyle="none", marker="o", color=line.get_color(),
                      label=f"{label}, extracted core")
    axes.set_xticks([20, 50, 100, 200, 400], ["20", "50", "100", "200", "400"])
    axes.minorticks_off()
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("output amplitude, small-signal gain times input (mVpp)")
    axes.set_ylabel("distortion at out (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("ALFIT distortion, tone at the trimmed centre, tt, 27 C")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
