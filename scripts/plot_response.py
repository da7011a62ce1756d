#!/usr/bin/env python3
"""Draw the datasheet's response plot from the response bench's files.

Usage: plot_response.py RUN_FOLDER OUTPUT.png, where RUN_FOLDER holds
response_code0.txt, response_code14.txt and response_code31.txt (wrdata: frequency, gain in dB).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    frequency, gain = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2:
            frequency.append(float(words[0]))
            gain.append(float(words[1]))
    if not frequency:
        raise ValueError(f"{path} holds no data")
    return frequency, gain


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in (0, 14, 31):
        frequency, gain = read(folder / f"response_code{code}.txt")
        axes.semilogx([f / 1e6 for f in frequency], gain, label=f"code {code}")
    axes.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain from the source to out (dB)")
    axes.set_ylim(-15, 15)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center")
    axes.set_title("ALFIT, extracted core, tt (1.8 V, 27 C), 2 pF load")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
