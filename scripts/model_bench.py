#!/usr/bin/env python3
"""Block benches of one corner, the model's parameters from them, and the model against the macro.

signoff runs this once a corner as the bench `model`. Every deck runs in its own folder under
$SIGNOFF_DIR on the cells that signoff hands over in $SIGNOFF_NETLIST (the core extracted), and
the parameter file and the model's build stay in $SIGNOFF_DIR too. The centre deck runs once more
with the core's schematic from netlist/ in place of the handed-over core, so that the model is
also held against the macro built from schematics.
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
MODES = ("bandpass", "lowpass")

# bottom plates of the switched MIM units in netlist/alfit_core.spice, and the mode whose switch grounds them
SWITCHED_PLATES = {"b1": "bandpass", "b2": "lowpass"}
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


def schematic_macro(folder, netlist):
    """A copy of NETLIST without the core, so that the macro runs on the core's schematic from netlist/."""
    lines = logical_lines(netlist.read_text())
    try:
        start, end = find_subckt(lines, "alfit_core")
    except ValueError as error:
        raise BenchError(f"{netlist.name}: {error}") from None
    path = folder / "schematic_cells.spice"
    path.write_text("\n".join(lines[:start] + lines[end + 1:]) + "\n")
    return path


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


def without_mim(text, mode="bandpass"):
    """The core as alfit_core_nodes, v2 made a port and the MIM units of MODE taken out; and their count on each net.

    The units of a mode are those of the size that the MIM unit bench measures, from v1 or v2 to vss
    or to a bottom plate that the mode's switch grounds. The idle units stay in, because they hang
    from their node through their bottom plates, and that load belongs to the node's own capacitance
    in that mode, as does any MIM of another size (the balancing load on v1).
    """
    size = unit_size()
    plates = {"vss", *(plate for plate, on in SWITCHED_PLATES.items() if on == mode)}
    lines = logical_lines(text)
    start, end = find_subckt(lines, "alfit_core")
    units = {}
    kept = lines[:start + 1]
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) > 3 and fields[0][0] in "xX" and fields[3] == MIM and sizes(fields[4:]) == size \
                and fields[1] in ("v1", "v2") and fields[2] in plates:
            units[fields[1]] = units.get(fields[1], 0) + 1
        else:
            kept.append(line)
    kept.extend(lines[end:])
    if not units:
        raise BenchError(f"the core has no {MIM} units")
    return expose("\n".join(kept), "alfit_core", ["v2"], "alfit_core_nodes"), units


def tester_constants():
    """The nominal code and the tone search's reference phase of each mode, from benches/nominal.inc."""
    text = (ROOT / "benches" / "nominal.inc").read_text()
    values = dict(re.findall(r"(?m)^set (\w+) = ([-+0-9.eE]+)\s*$", text))
    try:
        return {"bandpass": (int(values["code_nominal"]),
                             float(values["tone_phase_deg"]) + float(values["reference_offset_deg"])),
                "lowpass": (int(values["lowpass_code_nominal"]),
                            float(values["lowpass_tone_phase_deg"]) + float(values["lowpass_offset_deg"]))}
    except KeyError as error:
        raise BenchError(f"benches/nominal.inc sets no {error}") from None


def node_lines(prefix, ota, nodes, buffer, code_nominal):
    """The node keys of one mode, named PREFIX + key, from that mode's core-node and buffer figures."""
    g_nominal = ota[f"g_code{code_nominal}_us"]
    inputs = {2: ("inn",), 3: ("inp", "inn"), 4: ("inp", "inn")}
    scales = {number: sum(nodes[f"g_ota{number}_{pin}_us"] for pin in pins) / len(pins) / g_nominal
              for number, pins in inputs.items()}
    lags = {number: -sum(nodes[f"phase_ota{number}_{pin}_deg"] for pin in pins) / len(pins) / 360 / 1e6
            for number, pins in inputs.items()}
    share_rad = math.radians(nodes["vcm_share_deg"])
    phase = math.radians(buffer["buffer_phase_deg"])
    mode = prefix or "bandpass "
    if not 0 < share_rad < math.pi / 2:
        raise BenchError(f"{mode}vcm follows vo at {nodes['vcm_share_deg']:.2f} degrees, which no high-pass gives")
    if not -math.pi / 2 < phase < 0:
        raise BenchError(f"the {mode}buffer's phase at 1 MHz is {buffer['buffer_phase_deg']:.3f} degrees, "
                         "which no pole gives")
    leads = [f"{number}_{pin}" for number, pins in inputs.items() for pin in pins if nodes[f"phase_ota{number}_{pin}_deg"] > 0]
    if leads:
        raise BenchError(f"{mode}OTA inputs {' '.join(leads)} lead at 1 MHz, which no lag gives")

    values = {
        "code_nominal": f"{code_nominal}",
        "c_v1_extra": f"{nodes['c_v1_pf'] * 1e-12:.6e}",
        "c_v2_extra": f"{nodes['c_v2_pf'] * 1e-12:.6e}",
        "c_vo": f"{nodes['c_vo_pf'] * 1e-12:.6e}",
        "g_v1": f"{nodes['g_v1_us'] * 1e-6:.6e}",
        "g_v2": f"{nodes['g_v2_us'] * 1e-6:.6e}",
        "g_vo_extra": f"{(nodes['g_vo_us'] - g_nominal) * 1e-6:.6e}",
        **{f"ota_scale{number}": f"{scale:.6f}" for number, scale in scales.items()},
        **{f"ota_lag{number}": f"{lag:.6e}" for number, lag in lags.items()},
        "vcm_share": f"{nodes['vcm_share'] / math.cos(share_rad):.6e}",
        "vcm_pole_hz": f"{1e6 * math.tan(share_rad):.6e}",
        "buffer_gain": f"{buffer['buffer_gain']:.6f}",
        "buffer_offset": f"{buffer['buffer_offset']:.6f}",
        "buffer_pole_hz": f"{1e6 / math.tan(-phase):.6e}",
    }
    return [f"{prefix}{key} {value}" for key, value in values.items()]


def parameter_text(corner, ota, unit, modes):
    """The model's parameter file; MODES gives (nodes, buffer, nominal code) of bandpass and lowpass.

    The core-node bench holds vcm at AC ground except where it takes vcm_share.
    """
    lines = [
        f"# ALFIT model parameters, corner {corner}; written by scripts/model_bench.py from its block benches",
        f"vdd {os.environ['SIGNOFF_VDD']}",
        f"c_unit {unit['unit_pf'] * 1e-12:.6e}",
        *node_lines("", ota, *modes["bandpass"]),
        "# lowpass, with the lowpass units taken out of the core-node bench",
        *node_lines("lowpass_", ota, *modes["lowpass"]),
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


NODE_FIGURES = [*(f"{kind}_{net}_{unit}" for net in ("v1", "v2", "vo") for kind, unit in (("c", "pf"), ("g", "us"))),
                *(f"{kind}_ota{pin}_{unit}" for pin in ("2_inn", "3_inp", "3_inn", "4_inp", "4_inn")
                  for kind, unit in (("g", "us"), ("phase", "deg"))),
                "vcm_share", "vcm_share_deg"]
BUFFER_FIGURES = ["buffer_gain", "buffer_offset", "buffer_phase_deg"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    constants = tester_constants()
    codes = {mode: sorted({0, constants[mode][0], 31}) for mode in MODES}
    prefixes = {"bandpass": "", "lowpass": "lowpass_"}

    # block benches of this corner; the core nodes once a mode, each without that mode's units
    ota = simulate(folder, "ota", "ota.sp", netlist, required=[
        f"{kind}_code{code}_{unit}" for code in range(32)
        for kind, unit in (("g", "us"), ("a2", "per_v"), ("a3", "per_v2"), ("vcm", "v"))])
    unit = simulate(folder, "mim_unit", "mim_unit.sp", netlist, required=["unit_pf"])
    buffer = simulate(folder, "buffer", "model_buffer.sp", netlist,
                      required=[prefix + name for prefix in prefixes.values() for name in BUFFER_FIGURES])
    units, figures = {}, {}
    for mode, prefix in prefixes.items():
        cell, units[mode] = without_mim(netlist.read_text(), mode)
        nodes = simulate(folder, f"core_nodes_{mode}", "core_nodes.sp", netlist,
                         f"{cell}\n.control\nset modes = {mode}\n.endc\n",
                         required=[prefix + name for name in NODE_FIGURES])
        figures[mode] = ({name: nodes[prefix + name] for name in NODE_FIGURES},
                         {name: buffer[prefix + name] for name in BUFFER_FIGURES}, constants[mode][0])
    centres = [f"{kind}_code{code}_hz" for kind, mode in (("centre", "bandpass"), ("cutoff", "lowpass"))
               for code in codes[mode]]
    macro = simulate(folder, "centre", "model_centre.sp", netlist, required=centres)
    schematic = simulate(folder, "centre_schematic", "model_centre.sp", schematic_macro(folder, netlist),
                         required=centres)

    # the model of this corner, its centre and cutoff against both macros, and both searches
    params = folder / "alfit.params"
    params.write_text(parameter_text(corner, ota, unit, figures))
    build = model_build(folder)
    for mode, kind, target in (("bandpass", "centre", "trim_centre_hz"), ("lowpass", "cutoff", "trim_cutoff_hz")):
        prefix = prefixes[mode]
        flags = ["+lowpass"] if mode == "lowpass" else []
        model = {}
        for code in codes[mode]:
            name = f"{kind}_code{code}_hz"
            model[code] = model_run(build, f"{prefix}{kind}_code{code}", params, [name], "+mode=centre", *flags,
                                    f"+code={code}")[name]
            print(f"model_{name} = {model[code]:.1f}")
            print(f"macro_{name} = {macro[name]:.1f}")
            print(f"schematic_{name} = {schematic[name]:.1f}")
        agreement = worst_pct(model, {code: macro[f"{kind}_code{code}_hz"] for code in codes[mode]})
        schematic_agreement = worst_pct(model, {code: schematic[f"{kind}_code{code}_hz"] for code in codes[mode]})
        search = model_run(build, f"{prefix}search", params, ["code", target, "trim_error_pct"], "+mode=search", *flags,
                           f"+reference_deg={constants[mode][1]}")
        for net, count in sorted(units[mode].items()):
            print(f"{prefix}mim_units_{net} = {count}")
        print(f"{prefix}agreement_pct = {agreement:.3f}")
        print(f"{prefix}schematic_agreement_pct = {schematic_agreement:.3f}")
        print(f"{prefix}model_code = {search['code']:.0f}")
        print(f"{prefix}model_trim_{kind}_khz = {search[target] / 1e3:.2f}")
        print(f"{prefix}trim_error_pct = {search['trim_error_pct']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
