#!/usr/bin/env python3
"""Run benches/core_nodes.sp on the core that signoff hands over, with v2 made a port."""
import sys

from command_bench import netlist_text, run
from open_loop import expose

FIGURES = [f"{mode}{kind}_{net}_{unit}" for mode in ("", "lowpass_") for net in ("v1", "v2", "vo")
           for kind, unit in (("c", "pf"), ("g", "us"))]

try:
    cell = expose(netlist_text(), "alfit_core", ["v2"], "alfit_core_nodes")
except ValueError as error:
    sys.exit(f"core_nodes: {error}")
run("core_nodes", "core_nodes.sp", cell, FIGURES)
