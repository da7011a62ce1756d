#!/usr/bin/env python3
"""Block benches of one corner, the model's parameters from them, and the model against the macro.

signoff runs this once a corner as the bench `model`. Every deck runs in its own folder under
$SIGNOFF_DIR on the cells that signoff hands over in $SIGNOFF_NETLIST (the core extracted), and
the parameter file and the model's build stay in $SIGNOFF_DIR too.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from command_bench import BLOCKS, ROOT, BenchError, checked_figures, defines, run_ngspice
from open_loop import expose, find_subckt, logical_lines

MIM = "sky130_fd_pr__cap_mim_m3_1"
NETLIST = (ROOT / "netlist").resolve()
INCLUDE = re.compile(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$')


def inline(path, skip, seen):
    """PATH with its .include lines replaced by the files; cells in SKIP are left out, and any other once."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise BenchError(f"{path.name} includes {match.group(1)}, which does not exist")
        if target in skip:
            lines.append(f"* {match.group(1)}: signoff hands this cell over")
        elif target.parent != NETLIST:
            lines.extend(inline(target, skip, seen))
        elif target not in seen:
            seen.add(target)
            lines.extend(inline(target, skip, seen))
    return lines


def simulate(folder, name, deck, netlist, cells="", required=()):
    """Run benches/DECK on NETLIST and the generated CELLS in FOLDER/NAME; return its figures."""
    text = netlist.read_text()
    skip = {NETLIST / f"{cell}.spice" for cell in ("alfit_core", *BLOCKS) if defines(text, cell)}
    seen = set()
    body = []
    for block in BLOCKS:
        path = NETLIST / f"{block}.spice"
        if path not in skip and not defines(cells, block):
            seen.add(path)
            body.extend(inline(path, skip, seen))
    body.extend(inline((ROOT / "benches" / deck).resolve(), skip, seen))

    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(f"* ALFIT model bench: {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                                 f".include {netlist}\n{cells}\n" + "\n".join(body) + "\n")
    log, failed = run_ngspice(work)
    return figure_values(log, required, failed, f"{name}: ngspice", work / "ngspice.log")


def figure_values(log, required, failed, what, path):
    """checked_figures as numbers by name."""
    return {figure: float(value) for figure, value in checked_figures(log, required, failed, what, path)}


def sizes(words):
    """The w and l of a device line's parameters, as numbers."""
    found = dict(re.findall(r"(?i)\b([wl])=([0-9.eE+-]+)", " ".join(words)))
    return tuple(float(found[key]) for key in ("w", "l") if key in found)


def unit_size():
    """The w and l of the MIM unit that the MIM unit bench measures."""
    deck = (ROOT / "benches" / "mim_unit.sp").read_text()
    line = next((line for line in deck.splitlines() if MIM in line), "")
    size = sizes(line.split())
    if len(size) != 2:
        raise BenchError("benches/mim_unit.sp gives no unit with w and l")
    return size


def without_mim(text):
    """The core as alfit_core_nodes, v2 made a port and its bandpass MIM units taken out; and their count on each net.

    The bandpass units are every unit on v1 and the units from v2 to vss, of the size that the MIM
    unit bench measures. The units of the lowpass part of C2 stay in, because in bandpass they hang
    from v2 through their idle bottom plates, and that load belongs to v2's own capacitance, as
    does any MIM of another size (the balancing load on v1).
    """
    size = unit_size()
    lines = logical_lines(text)
    start, end = find_subckt(lines, "alfit_core")
    units = {}
    kept = lines[:start + 1]
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) > 3 and fields[0][0] in "xX" and fields[3] == MIM and sizes(fields[4:]) == size \
                and (fields[1] == "v1" or fields[1:3] == ["v2", "vss"]):
            units[fields[1]] = units.get(fields[1], 0) + 1
        else:
            kept.append(line)
    kept.extend(lines[end:])
    if not units:
        raise BenchError(f"the core has no {MIM} units")
    return expose("\n".join(kept), "alfit_core", ["v2"], "alfit_core_nodes"), units


def tester_constants():
    text = (ROOT / "benches" / "nominal.inc").read_text()
    values = dict(re.findall(r"(?m)^set (\w+) = ([-+0-9.eE]+)\s*$", text))
    try:
        return int(values["code_nominal"]), float(values["tone_phase_deg"]) + float(values["reference_offset_deg"])
    except KeyError as error:
        raise BenchError(f"benches/nominal.inc sets no {error}") from None


def parameter_text(corner, ota, unit, nodes, buffer, code_nominal):
    """The model's parameter file. The core-node bench holds vcm at AC ground except where it takes vcm_share."""
    g_nominal = ota[f"g_code{code_nominal}_us"]
    inputs = {2: ("inn",), 3: ("inp", "inn"), 4: ("inp", "inn")}
    scales = {number: sum(nodes[f"g_ota{number}_{pin}_us"] for pin in pins) / len(pins) / g_nominal
              for number, pins in inputs.items()}
    lags = {number: -sum(nodes[f"phase_ota{number}_{pin}_deg"] for pin in pins) / len(pins) / 360 / 1e6
            for number, pins in inputs.items()}
    share_rad = math.radians(nodes["vcm_share_deg"])
    phase = math.radians(buffer["buffer_phase_deg"])
    if not 0 < share_rad < math.pi / 2:
        raise BenchError(f"vcm follows vo at {nodes['vcm_share_deg']:.2f} degrees, which no high-pass gives")
    if not -math.pi / 2 < phase < 0:
        raise BenchError(f"the buffer's phase at 1 MHz is {buffer['buffer_phase_deg']:.3f} degrees, which no pole gives")
    leads = [f"{number}_{pin}" for number, pins in inputs.items() for pin in pins if nodes[f"phase_ota{number}_{pin}_deg"] > 0]
    if leads:
        raise BenchError(f"OTA inputs {' '.join(leads)} lead at 1 MHz, which no lag gives")

    lines = [
        f"# ALFIT model parameters, corner {corner}; written by scripts/model_bench.py from its block benches",
        f"vdd {os.environ['SIGNOFF_VDD']}",
        f"c_unit {unit['unit_pf'] * 1e-12:.6e}",
        f"c_v1_extra {nodes['c_v1_pf'] * 1e-12:.6e}",
        f"c_v2_extra {nodes['c_v2_pf'] * 1e-12:.6e}",
        f"c_vo {nodes['c_vo_pf'] * 1e-12:.6e}",
        f"g_v1 {nodes['g_v1_us'] * 1e-6:.6e}",
        f"g_v2 {nodes['g_v2_us'] * 1e-6:.6e}",
        f"g_vo_extra {(nodes['g_vo_us'] - g_nominal) * 1e-6:.6e}",
        *(f"ota_scale{number} {scale:.6f}" for number, scale in scales.items()),
        *(f"ota_lag{number} {lag:.6e}" for number, lag in lags.items()),
        f"vcm_share {nodes['vcm_share'] / math.cos(share_rad):.6e}",
        f"vcm_pole_hz {1e6 * math.tan(share_rad):.6e}",
        f"code_nominal {code_nominal}",
        f"buffer_gain {buffer['buffer_gain']:.6f}",
        f"buffer_offset {buffer['buffer_offset']:.6f}",
        f"buffer_pole_hz {1e6 / math.tan(-phase):.6e}",
        "# ota CODE G_S A2_PER_V A3_PER_V2 VCM_V",
    ]
    for code in range(32):
        lines.append(f"ota {code} {ota[f'g_code{code}_us'] * 1e-6:.6e} {ota[f'a2_code{code}_per_v']:.6e} "
                     f"{ota[f'a3_code{code}_per_v2']:.6e} {ota[f'vcm_code{code}_v']:.6f}")
    return "\n".join(lines) + "\n"


def model_build(folder):
    build = folder / "model"
    build.mkdir(exist_ok=True)
    sources = [str(ROOT / "model" / name) for name in ("alfit.sv", "alfit_tb.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-s", "alfit_tb", "-o", "alfit_tb.vvp", *sources],
                          cwd=build, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return build


def model_run(build, name, params, required, *plusargs):
    done = subprocess.run(["vvp", "-n", "alfit_tb.vvp", f"+alfit_params={params}", *plusargs],
                          cwd=build, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (build / f"{name}.log").write_text(log)
    failed = done.returncode != 0 or re.search(r"(?mi)^(fatal|error)", log)
    return figure_values(log, required, failed, f"model {name}:", build / f"{name}.log")


def worst_pct(model, macro):
    """Largest distance in % of the model's figure from the macro's, over the keys of MACRO."""
    if set(model) != set(macro):
        raise BenchError(f"the model gave {sorted(model)}, the macro {sorted(macro)}")
    return max(100 * abs(model[key] / macro[key] - 1) for key in macro)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    code_nominal, reference_deg = tester_constants()
    codes = sorted({0, code_nominal, 31})

    # block benches of this corner
    ota = simulate(folder, "ota", "ota.sp", netlist, required=[
        f"{kind}_code{code}_{unit}" for code in range(32)
        for kind, unit in (("g", "us"), ("a2", "per_v"), ("a3", "per_v2"), ("vcm", "v"))])
    unit = simulate(folder, "mim_unit", "mim_unit.sp", netlist, required=["unit_pf"])
    nodes_cell, units = without_mim(netlist.read_text())
    nodes = simulate(folder, "core_nodes", "core_nodes.sp", netlist, nodes_cell, required=[
        *(f"{kind}_{net}_{unit}" for net in ("v1", "v2", "vo") for kind, unit in (("c", "pf"), ("g", "us"))),
        *(f"{kind}_ota{pin}_{unit}" for pin in ("2_inn", "3_inp", "3_inn", "4_inp", "4_inn")
          for kind, unit in (("g", "us"), ("phase", "deg"))),
        "vcm_share", "vcm_share_deg"])
    buffer = simulate(folder, "buffer", "model_buffer.sp", netlist,
                      required=["buffer_gain", "buffer_offset", "buffer_phase_deg"])
    macro = simulate(folder, "centre", "model_centre.sp", netlist,
                     required=[f"centre_code{code}_hz" for code in codes])

    # the model of this corner
    params = folder / "alfit.params"
    params.write_text(parameter_text(corner, ota, unit, nodes, buffer, code_nominal))
    build = model_build(folder)
    model = {}
    for code in codes:
        name = f"centre_code{code}_hz"
        model[code] = model_run(build, f"centre_code{code}", params, [name], "+mode=centre", f"+code={code}")[name]
        print(f"model_{name} = {model[code]:.1f}")
        print(f"macro_{name} = {macro[name]:.1f}")
    agreement = worst_pct(model, {code: macro[f"centre_code{code}_hz"] for code in codes})
    search = model_run(build, "search", params, ["code", "trim_centre_hz", "trim_error_pct"],
                       "+mode=search", f"+reference_deg={reference_deg}")

    for net, count in sorted(units.items()):
        print(f"mim_units_{net} = {count}")
    print(f"agreement_pct = {agreement:.3f}")
    print(f"model_code = {search['code']:.0f}")
    print(f"model_trim_centre_khz = {search['trim_centre_hz'] / 1e3:.2f}")
    print(f"trim_error_pct = {search['trim_error_pct']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
