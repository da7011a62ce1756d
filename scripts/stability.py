#!/usr/bin/env python3
"""Run benches/stability.sp with its three loops broken in copies of the cells that signoff hands over.

OTA1's inn gates are broken by instance in the schematic core and by net in the flat, extracted
core, where they are the units with their gate on vo and their source on xota1_sn. The buffer's
shunt keeps a copy of its gate, which the bench ties to x while it measures the buffer's loop.
"""
import re
import sys
from pathlib import Path

from command_bench import ROOT, defines, netlist_text, run
from open_loop import gates_between, open_loop


def cell_text(text, cell):
    """The netlist that holds CELL: signoff's, or the block's own schematic."""
    if defines(text, cell):
        return text
    return (ROOT / "netlist" / f"{cell}.spice").read_text()


def open_cells(text):
    core = cell_text(text, "alfit_core")
    if re.search(r"(?im)^xota1\s", core):
        opened = [open_loop(core, "alfit_core", "Xota1", 4)]
    else:
        opened = [open_loop(core, "alfit_core", gates_between(core, "alfit_core", "vo", "xota1_sn"), 2)]
    opened.append(open_loop(cell_text(text, "alfit_buffer"), "alfit_buffer", "Xshunt", 2, keep_load=True))
    opened.append(open_loop(cell_text(text, "alfit_trim_dac"), "alfit_trim_dac",
                            [f"Xrtail{unit}" for unit in range(1, 9)], 2))
    return "\n".join(opened)


if __name__ == "__main__":
    try:
        cells = open_cells(netlist_text())
    except ValueError as error:
        sys.exit(f"stability: {error}")
    run("stability", "stability.sp", cells, [f"{mode}{loop}_pm_deg" for mode in ("", "lowpass_")
                                              for loop in ("buffer", "follower", "replica")])
