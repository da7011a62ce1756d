#!/usr/bin/env python3
"""Split the input-referred noise of the noise bench into its blocks.

Reads noise_parts.txt (ngspice's `print all` of the noise2 plot) from $SIGNOFF_DIR,
or from the path given, and prints each block's integrated part in uVrms.
"""
import math
import os
import re
import sys
from pathlib import Path

VCM_DEVICES = ("xvgen", "xrvcm", "xfilter", "xcfilter", "xvcm_feed")
LINE = re.compile(r"^(inoise_total\S*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_parts(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match[1].lower()] = float(match[2])
    if "inoise_total" not in values:
        raise ValueError("no inoise_total in the noise summary")
    return values


def leaves(values):
    """The entries that no other entry refines (a device's own components, not its total)."""
    names = sorted(name for name in values if name != "inoise_total")
    return [name for name in names if not any(other.startswith(name + ".") or other.startswith(name + "_")
                                               for other in names if other != name)]


def group(name):
    path = re.sub(r"^inoise_total[._](?:[mr]\.)?", "", name)
    parts = path.split(".")
    if parts[0] != "xdut" or len(parts) < 3:
        return "source"
    block = parts[1]
    if block == "xdac" and parts[2].startswith(VCM_DEVICES):
        return "vcm"
    return {"xcore": "ota", "xdac": "dac", "xbias": "bias", "xbuffer": "buffer"}.get(block, "other")


def split(values):
    squares = {}
    for name in leaves(values):
        squares[group(name)] = squares.get(group(name), 0.0) + values[name] ** 2
    total = math.sqrt(sum(squares.values()))
    if not math.isclose(total, values["inoise_total"], rel_tol=0.01):
        raise ValueError(f"the parts add up to {total:.4g} V, not the total {values['inoise_total']:.4g} V")
    return {key: math.sqrt(value) for key, value in squares.items()}


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "noise_parts.txt"
    try:
        parts = split(read_parts(path.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"noise_parts: {path}: {error}")
    for key in ("ota", "vcm", "dac", "bias", "buffer", "source", "other"):
        print(f"vn_{key}_uv = {1e6 * parts.get(key, 0.0):.4f}")


if __name__ == "__main__":
    main()
