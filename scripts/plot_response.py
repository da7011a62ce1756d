#!/usr/bin/env python3
"""The datasheet's response plot: plot_response.py RUN_FOLDER OUTPUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CODES = (0, 14, 31)
COLOURS = {0: "tab:blue", 14: "black", 31: "tab:red"}
MODES = (("bandpass", "response_code{}.txt", 1.0, "centre 1 MHz"),
         ("lowpass", "response_lowpass_code{}.txt", 0.5, "cutoff 500 kHz"))
TICKS = (0.1, 0.2, 0.5, 1, 2, 5, 10)


class PlotError(Exception):
    pass


def read(path):
    """Frequency in MHz and gain in dB from a wrdata file."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    frequency, gain = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            hertz, decibels = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number} is not 'frequency gain': {line.strip()!r}") from None
        frequency.append(hertz / 1e6)
        gain.append(decibels)
    if len(frequency) < 2:
        raise PlotError(f"{path} holds no curve")
    return frequency, gain


def draw(folder, output):
    curves = {(mode, code): read(folder / pattern.format(code)) for mode, pattern, _, _ in MODES for code in CODES}

    figure, panels = plt.subplots(1, 2, figsize=(7.5, 3.6), dpi=100, sharey=True)
    for axes, (mode, _, target, label) in zip(panels, MODES):
        for code in CODES:
            frequency, gain = curves[mode, code]
            axes.semilogx(frequency, gain, color=COLOURS[code], linewidth=1.4 if code == 14 else 1.0,
                          label=f"code {code}" + (" (nominal)" if code == 14 else ""))
        axes.axvline(target, color="grey", linewidth=0.8, linestyle="--")
        axes.annotate(label, (target, 1), xycoords=("data", "axes fraction"), xytext=(3, -3),
                      textcoords="offset points", va="top", fontsize=8, color="dimgrey")
        axes.set_xlim(0.1, 10)
        axes.set_xticks(TICKS, [f"{tick:g}" for tick in TICKS])
        axes.set_xlabel("frequency (MHz)")
        axes.set_title(mode, fontsize=10)
        axes.grid(True, which="both", linewidth=0.3)

    panels[0].set_ylim(-60, 20)
    panels[0].set_ylabel("gain from the source to out (dB)")
    panels[1].legend(loc="lower left", fontsize=8)
    figure.suptitle("ALFIT response, extracted core, tt, 1.8 V, 27 C, 2 pF load", fontsize=11)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RUN_FOLDER OUTPUT.png")
    try:
        draw(Path(sys.argv[1]), Path(sys.argv[2]))
    except PlotError as error:
        sys.exit(f"plot_response: {error}")


if __name__ == "__main__":
    main()
