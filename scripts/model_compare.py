#!/usr/bin/env python3
"""Runs the model's testbench in Icarus and in Verilator, and fails unless both pass the known answer in
both modes, read the parameter file alike and agree on the centre and the lowpass cutoff at the given codes."""
import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from command_bench import FIGURE



def run(job):
    simulator, task, command = job
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    return simulator, task, done, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icarus", required=True, help="vvp file of alfit_tb")
    parser.add_argument("--verilator", required=True, help="Verilator binary of alfit_tb")
    parser.add_argument("--known", required=True, help="ideal parameter file for the check")
    parser.add_argument("--realistic", required=True, help="parameter file for the centres")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 14, 31])
    parser.add_argument("--tolerance-pct", type=float, default=0.1)
    args = parser.parse_args()

    simulators = {"icarus": ["vvp", "-n", args.icarus], "verilator": [args.verilator]}
    tasks = [("check", ["+mode=check", f"+alfit_params={args.known}"]),
             ("lowpass check", ["+mode=check", "+lowpass", f"+alfit_params={args.known}"]),
             ("parameters", ["+mode=parameters", f"+alfit_params={args.realistic}"])]
    tasks += [(f"{mode} at code {code}", ["+mode=centre", *lowpass, f"+code={code}", f"+alfit_params={args.realistic}"])
              for code in args.codes for mode, lowpass in (("centre", []), ("cutoff", ["+lowpass"]))]
    jobs = [(simulator, task, command + plusargs) for task, plusargs in tasks for simulator, command in simulators.items()]

    # four simulations at a time
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(run, jobs))

    failures = []
    outputs = {}
    for simulator, task, done, seconds in results:
        print(f"{simulator:9s}  {task:18s}  {seconds:6.2f} s")
        outputs[simulator, task] = done.stdout
        if done.returncode != 0:
            failures.append(f"{simulator} {task} exited with {done.returncode}: {(done.stdout + done.stderr)[-600:]}")
    for simulator in simulators:
        for check in ("check", "lowpass check"):
            if "model check passed" not in outputs[simulator, check]:
                failures.append(f"{simulator} did not pass the known-answer {check}")
    read = [FIGURE.findall(outputs[simulator, "parameters"]) for simulator in simulators]
    if not read[0] or read[0] != read[1]:
        failures.append("the two simulators read the parameter file differently")

    print(f"\n{'':6s}  {'code':>4s}  {'icarus hz':>12s}  {'verilator hz':>12s}  {'difference':>10s}")
    for mode in ("centre", "cutoff"):
        for code in args.codes:
            name = f"{mode}_code{code}_hz"
            try:
                hertz = [float(dict(FIGURE.findall(outputs[simulator, f"{mode} at code {code}"]))[name])
                         for simulator in simulators]
            except KeyError:
                failures.append(f"no {mode} printed at code {code}")
                continue
            difference = 100 * (hertz[1] / hertz[0] - 1)
            print(f"{mode:6s}  {code:4d}  {hertz[0]:12.2f}  {hertz[1]:12.2f}  {difference:+9.5f}%")
            if not abs(difference) <= args.tolerance_pct:
                failures.append(f"the {mode}s at code {code} differ by {difference:+.4f} %")

    print(f"\n{len(jobs)} runs in {time.monotonic() - start:.1f} s, four at a time")
    for failure in failures:
        print(f"FAIL {failure}")
    if not failures:
        print("model: both simulators agree")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
