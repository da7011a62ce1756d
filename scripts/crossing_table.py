#!/usr/bin/env python3
"""Crossing record: every figure of the crossing runs against its limits and the design targets."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic\s*$", re.M)


class Garbled(Exception):
    pass


def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Garbled(f"{path}: {error}") from error


def bounded(row):
    return "min" in row or "max" in row


def plain_at(row, path):
    at = row.get("at", {})
    if any(isinstance(value, list) for value in at.values()):
        raise Garbled(f"{path}: row {row['name']} takes a list in at, which gives one crossing several values")
    return at


def conditions(corner, at):
    """Supply and temperature at which a row's figure is taken at CORNER."""
    return {"vdd": at.get("vdd", corner["vdd"]), "temp": at.get("temp", corner["temp"])}


def definition(corner):
    return (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"), corner.get("cap", "typ"),
            tuple(sorted(corner.get("params", {}).items())))


class Configuration:
    """The crossings, benches and figures of the crossing configuration, with their limits and targets."""

    def __init__(self, path, limits_paths):
        config = load(path)
        self.corners = config.get("corner", [])
        self.benches = [bench["name"] for bench in config.get("bench", [])]
        self.rows = config.get("spec", [])
        self.cells = config.get("library", {}).get("cells", [])
        self.layouts = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
        if not self.corners or not self.benches or not self.rows:
            raise Garbled(f"{path} has no crossings, no benches or no rows")
        names = [corner["name"] for corner in self.corners]
        if len(set(names)) != len(names):
            raise Garbled(f"{path} names a crossing twice")
        self.corner = dict(zip(names, self.corners))

        self.figures = []
        self.row_figure = {}
        for row in self.rows:
            bench = row["figure"].split(".")[0]
            if bench not in self.benches:
                raise Garbled(f"{path}: row {row['name']} reads {row['figure']}, whose bench is not listed")
            unknown = set(row.get("corners", [])) - set(names)
            if unknown:
                raise Garbled(f"{path}: row {row['name']} names unknown crossings {sorted(unknown)}")
            plain_at(row, path)
            self.row_figure[row["name"]] = row["figure"]
            if row["figure"] not in self.figures:
                self.figures.append(row["figure"])
        idle = [bench for bench in self.benches if not any(figure.startswith(f"{bench}.") for figure in self.figures)]
        if idle:
            raise Garbled(f"{path}: no row reads the benches {idle}, so their runs would go unseen")

        self.locked_corners, self.locked_rows = {}, []
        for limits_path in limits_paths:
            limits = load(limits_path)
            self.locked_corners.update({corner["name"]: corner for corner in limits.get("corner", [])})
            for row in limits.get("spec", []):
                if row["figure"] in self.figures and "samples" not in row:
                    self.locked_rows.append((limits_path, row))

        # Resolve every bound once, so that a mismatched at shows before any run is read.
        self.limit = {}
        self.target = {}
        for name in names:
            for figure in self.figures:
                self.limit[(name, figure)] = self.locked_bound(name, figure)
                self.target[(name, figure)] = self.target_bound(name, figure)

    def applies(self, row, crossing):
        return "corners" not in row or crossing in row["corners"]

    def measured_at(self, crossing, figure):
        rows = [row for row in self.rows if row["figure"] == figure and self.applies(row, crossing)]
        taken = {tuple(sorted(conditions(self.corner[crossing], row.get("at", {})).items())) for row in rows}
        if len(taken) != 1:
            raise Garbled(f"{figure} is taken under {len(taken)} different conditions at {crossing}")
        return dict(taken.pop())

    def locked_bound(self, crossing, figure):
        """The locked rows of FIGURE that hold at CROSSING, merged to their tightest bound."""
        corner = self.corner[crossing]
        found = []
        for path, row in self.locked_rows:
            if row["figure"] != figure:
                continue
            if "corners" in row:
                named = [self.locked_corners.get(name) for name in row["corners"]]
                if not any(other and definition(other) == definition(corner) for other in named):
                    continue
            if conditions(corner, plain_at(row, path)) != self.measured_at(crossing, figure):
                raise Garbled(f"{figure} is held by {row['name']} in {path} under other conditions than the "
                              f"crossing configuration takes it at {crossing}")
            found.append(row)
        return merged(found)

    def target_bound(self, crossing, figure):
        rows = [row for row in self.rows if row["figure"] == figure and bounded(row) and self.applies(row, crossing)]
        return merged(rows)

    def about(self, figure):
        row = next(row for row in self.rows if row["figure"] == figure)
        return row.get("about", figure), row.get("unit", "")


def merged(rows):
    """Tightest min and max of ROWS, or None; stretch only if every row is."""
    bounds = [row for row in rows if bounded(row)]
    if not bounds:
        return None
    bound = {"stretch": all(row.get("stretch", False) for row in bounds)}
    lows = [row["min"] for row in bounds if "min" in row]
    highs = [row["max"] for row in bounds if "max" in row]
    if lows:
        bound["min"] = max(lows)
    if highs:
        bound["max"] = min(highs)
    return bound


class Run:
    """The figures of one crossing and bench, or the reason why there are none."""

    def __init__(self, folder, crossing, bench, configuration):
        self.crossing, self.bench = crossing, bench
        self.values, self.problem, self.extracted = {}, None, None
        values_path = folder / crossing / bench / "spec" / "values.csv"
        try:
            self.read_values(values_path, configuration)
        except OSError:
            self.problem = "signoff sim left no values.csv"
        except Garbled as error:
            self.problem = f"values.csv is garbled ({error})"
        if self.problem:
            self.values = {}
        self.log = read_log(folder / crossing / f"{bench}.log")
        decks = sorted((folder / crossing / bench / "spec" / bench).glob("*/cells.spice"))
        if decks:
            self.extracted = set().union(*(EXTRACTED.findall(deck.read_text()) for deck in decks))

    def read_values(self, path, configuration):
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or lines[0] != HEADER:
            raise Garbled(f"the header is not {','.join(HEADER)}")
        for line in lines[1:]:
            if len(line) != len(HEADER):
                raise Garbled(f"{','.join(line)} does not have {len(HEADER)} fields")
            row, where, value, _unit, _netlist = line
            figure = configuration.row_figure.get(row)
            if figure is None or not figure.startswith(f"{self.bench}."):
                raise Garbled(f"row {row} is not a row of the bench {self.bench}")
            if where.split()[:1] != [self.crossing]:
                raise Garbled(f"row {row} was taken at {where}, not at {self.crossing}")
            try:
                number = float(value)
            except ValueError as error:
                raise Garbled(f"{value} is not a number") from error
            if not math.isfinite(number):
                continue
            if self.values.get(figure, number) != number:
                raise Garbled(f"{figure} has two values")
            self.values[figure] = number

    def why_missing(self, configuration, figure):
        if self.problem:
            return self.problem
        rows = [row["name"] for row in configuration.rows if row["figure"] == figure]
        for line in self.log:
            for row in rows:
                if line.startswith(f"row {row}, not measured:"):
                    return line.split("not measured:", 1)[1].strip()
        errors = [line for line in self.log if line.startswith("SIGNOFF ERROR")]
        return errors[0] if errors else "the bench printed no value"


def read_log(path):
    try:
        return path.read_text(errors="replace").splitlines()
    except OSError:
        return []


def margin(value, bound):
    """Distance inside the nearer bound, negative for a miss."""
    distances = []
    if "max" in bound:
        distances.append(bound["max"] - value)
    if "min" in bound:
        distances.append(value - bound["min"])
    return min(distances)


def missed(value, bound):
    return bound is not None and margin(value, bound) < 0


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.1f}"


def shown(value, bounds):
    # A miss must never round onto its bound, and a pass never past it, so such a value gets more digits.
    text = number(value)
    if any(missed(value, bound) != missed(float(text), bound) for bound in bounds if bound):
        text = f"{value:.7g}"
    return text


def described(bound, unit, locked=True):
    if bound is None:
        return ""
    unit = f" {unit}" if unit else ""
    parts = []
    if "min" in bound:
        parts.append(f"at least {bound['min']:g}{unit}")
    if "max" in bound:
        parts.append(f"at most {bound['max']:g}{unit}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if locked and bound.get("stretch") else text


def verdict(value, bound):
    if bound is None:
        return ""
    if value is None:
        return "**failed**"
    return "**missed**" if missed(value, bound) else "met"


def passives(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return "typical" if res == cap == "typ" else f"res {res}, cap {cap}"


def duration(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def spread(runs, figure):
    """Least and greatest value of FIGURE with their crossings; the first crossing wins a tie."""
    found = [(run.values[figure], run.crossing) for run in runs if figure in run.values]
    if not found:
        return None, None
    least = found[0]
    greatest = found[0]
    for value, crossing in found[1:]:
        if value < least[0]:
            least = (value, crossing)
        if value > greatest[0]:
            greatest = (value, crossing)
    return least, greatest


def sources(configuration, runs):
    schematic = [cell for cell in configuration.cells if cell not in configuration.layouts]
    text = (f"Figures are from the extracted {listed(configuration.layouts)} with {listed(schematic)} as "
            f"{'schematics' if len(schematic) > 1 else 'a schematic'}." if configuration.layouts else
            "Figures are from the schematics alone.")
    bare = [bench for bench in configuration.benches
            if any(run.bench == bench and run.extracted == set() for run in runs)]
    if configuration.layouts and bare:
        text += (f" The {listed(bare)} bench{'es hold' if len(bare) > 1 else ' holds'} no extracted cell, "
                 "so those figures are from schematics only.")
    return text


def temperatures(configuration):
    """Which benches take their figures at a fixed temperature rather than the crossing's own."""
    fixed = {}
    for row in configuration.rows:
        if "temp" in row.get("at", {}):
            fixed.setdefault(row["at"]["temp"], []).append(row["figure"].split(".")[0])
    parts = [f"the {listed(dict.fromkeys(benches))} figures at {temp:g} C" for temp, benches in fixed.items()]
    if not parts:
        return "Every figure is taken at the crossing's own temperature."
    return f"We take {listed(parts)}, and all others at the crossing's own temperature."


def build(configuration, runs, command, seconds, config_path, limits_paths):
    """Return the markdown text and the count of figures that failed to run."""
    by_key = {(run.crossing, run.bench): run for run in runs}
    record, misses, targets, failures = [], {}, {}, {}

    for corner in configuration.corners:
        crossing = corner["name"]
        for figure in configuration.figures:
            bench = figure.split(".")[0]
            run = by_key[(crossing, bench)]
            about, unit = configuration.about(figure)
            limit = configuration.limit[(crossing, figure)]
            target = configuration.target[(crossing, figure)]
            value = run.values.get(figure)
            if value is None:
                failures.setdefault((bench, crossing, run.why_missing(configuration, figure)), []).append(about)
                text = "**failed to run**"
            else:
                text = f"{shown(value, (limit, target))} {unit}".strip()
                if missed(value, limit):
                    misses.setdefault((about, described(limit, unit)), []).append(f"{crossing} {text}")
                if missed(value, target):
                    targets.setdefault((about, described(target, unit, locked=False)), []).append(
                        f"{crossing} {text}")
            record.append(f"| {crossing} | {bench} | {about} | {text} | {described(limit, unit)} | "
                          f"{verdict(value, limit)} | {described(target, unit, locked=False)} | "
                          f"{verdict(value, target)} |")

    text = [
        "# ALFIT crossings",
        "",
        f"Made by `{command}`, which runs {config_path} through `signoff sim` and "
        "scripts/crossing_table.py. " + sources(configuration, runs),
        "",
        "Each crossing pairs a transistor corner with a supply, a temperature and a passive corner that the "
        f"specification's ranges allow. {temperatures(configuration)} Limits are the rows of "
        f"{listed(limits_paths)} that hold at the crossing, and targets are the design targets of the "
        "crossing configuration.",
        "",
        "| Crossing | Transistors | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in configuration.corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                    f"{passives(corner)} |")

    text += ["", "## Limits missed", ""]
    text += [f"- {about}, {bound}: {', '.join(where)}" for (about, bound), where in misses.items()] \
        or ["No limit is missed."]
    text += ["", "## Targets missed", ""]
    text += [f"- {about}, {bound}: {', '.join(where)}" for (about, bound), where in targets.items()] \
        or ["Every target is met."]
    if failures:
        text += ["", "## Failed to run", ""]
        text += [f"- {bench} at {crossing}, {reason} ({', '.join(abouts)})"
                 for (bench, crossing, reason), abouts in failures.items()]

    text += ["", "## Spread", "", "| Bench | Figure | Least | Greatest |", "|---|---|---|---|"]
    for figure in configuration.figures:
        about, unit = configuration.about(figure)
        least, greatest = spread(runs, figure)
        cells = [f"{number(value)} {unit} at {crossing}".replace("  ", " ") if value is not None else ""
                 for value, crossing in (least or (None, None), greatest or (None, None))]
        text.append(f"| {figure.split('.')[0]} | {about} | {cells[0]} | {cells[1]} |")

    text += [
        "",
        "## Record",
        "",
        "| Crossing | Bench | Figure | Value | Limit | Limit met | Target | Target met |",
        "|---|---|---|---|---|---|---|---|",
    ] + record
    if seconds is not None:
        text += ["", f"The whole run took {duration(seconds)}."]
    return "\n".join(text) + "\n", sum(len(abouts) for abouts in failures.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the crossing configuration (benches/crossings.toml)")
    parser.add_argument("runs", help="folder of the runs (build/crossings)")
    parser.add_argument("output", help="markdown file to write")
    parser.add_argument("--limits", nargs="+", required=True, help="the locked limits files and the configurations with the project's own rows")
    parser.add_argument("--command", default="make crossings", help="the command line named in the table")
    parser.add_argument("--seconds", type=float, help="time that the runs took")
    arguments = parser.parse_args()

    try:
        configuration = Configuration(arguments.config, arguments.limits)
    except (Garbled, KeyError) as error:
        print(f"crossing_table: {error}", file=sys.stderr)
        return 2

    folder = Path(arguments.runs)
    runs = [Run(folder, corner["name"], bench, configuration)
            for corner in configuration.corners for bench in configuration.benches]
    text, failures = build(configuration, runs, arguments.command, arguments.seconds, arguments.config,
                             arguments.limits)
    Path(arguments.output).write_text(text)
    print(f"{arguments.output}: {len(configuration.corners)} crossings, {failures} figures failed to run")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
