#!/usr/bin/env python3
"""Tables the figures of make crossings and marks those that miss a row of the specification or of the project."""

import argparse
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "rfdac.toml"
ROW_FILES = (ROOT / "signoff" / "rfdac.limits.toml", ROOT / "signoff" / "rfdac.toml")
BENCHES = ("levels", "bias", "lobuf", "drv", "core", "startup")

SUMMARY = re.compile(r"^(\w+) (\S+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(none|[-+.\w]+?)(?:\.\.([-+.\w]+))?(?:\(sigma [^)]*\))?$")
NETLISTS = re.compile(r"^Not a sign-off\. (Schematic of (.*)|Configured netlists|Extracted netlists); runs in ")


class CollectError(ValueError):
    """A run's output that cannot be read."""


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CollectError(f"{where}: '{text}' is not a number") from None


def read_run(path, bench, crossing):
    """One run's output: (figures or None, failure message or None, schematic cells or None)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CollectError(f"cannot read {path}: {error.strerror}") from None
    exits = [line for line in lines if line.startswith("exit = ")]
    if len(exits) != 1:
        raise CollectError(f"{path}: no single 'exit = N' line, so the run did not finish")
    code = int(number(exits[0][len("exit = "):], path))

    body = None
    for line in lines:
        match = SUMMARY.match(line)
        if match and match[1] == bench and match[2] == crossing:
            body = match[3]
    schematic = None
    for line in lines:
        if match := NETLISTS.match(line):
            schematic = [name.strip() for name in match[2].split(",")] if match[2] else []

    figures = {}
    words = body.split(", ") if body else []
    parsed = [FIGURE.match(word) for word in words]
    if body and all(parsed) and not re.search(r" and \d+ more$", body):
        for match in parsed:
            low = math.nan if match[2] == "none" else number(match[2], path)
            high = number(match[3], path) if match[3] else low
            figures[match[1]] = (low, high)
    if code == 0 and figures:
        return figures, None, schematic
    if code == 0:
        raise CollectError(f"{path}: exit 0 but no figures could be read from '{body}'")
    message = body or next((line for line in reversed(lines[:-1]) if line.strip()), "no output")
    return None, f"exit {code}: {message}", schematic


def load_rows(files=ROW_FILES):
    """Rows by figure: {BENCH.NAME: [(row name, min, max, stretch)]}.

    A row set at named corners only (the typical aims, the power, the mismatch rows) holds at
    those corners and not at a crossing, so it is left out.
    """
    rows = {}
    for path in files:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("corners"):
                continue
            entry = (row["name"], row.get("min"), row.get("max"), bool(row.get("stretch")))
            if entry not in rows.setdefault(row["figure"], []):
                rows[row["figure"]].append(entry)
    return rows


def limit_text(entries):
    words = []
    for name, low, high, stretch in entries:
        bound = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
        if low is not None and high is None:
            bound = f"at least {low:g}"
        elif high is not None and low is None:
            bound = f"at most {high:g}"
        words.append(f"{name}: {bound}" + " (stretch)" * stretch)
    return "; ".join(words)


def misses(value, entries):
    """Names of the rows that (low, high) misses, stretch rows marked so."""
    low, high = value
    missed = []
    for name, least, most, stretch in entries:
        if math.isnan(low) or math.isnan(high) or least is not None and low < least or most is not None and high > most:
            missed.append(name + " (stretch)" * stretch)
    return missed


def corners(config=CONFIG):
    return tomllib.loads(Path(config).read_text())["corner"]


def conditions(corner):
    passives = "typical" if "res" not in corner else f"res {corner['res']}, cap {corner['cap']}"
    return f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, {passives}"


def collect(runs, config=CONFIG, row_files=ROW_FILES, benches=BENCHES):
    """The Markdown text and the list of misses, from RUNS/<crossing>/<bench>.out."""
    runs = Path(runs)
    crossings = corners(config)
    names = [corner["name"] for corner in crossings]
    rows = load_rows(row_files)
    figures, failures, schematic, newest, found = {}, {}, set(), 0.0, []
    for crossing in names:
        for bench in benches:
            path = runs / crossing / f"{bench}.out"
            values, failure, cells = read_run(path, bench, crossing)
            newest = max(newest, path.stat().st_mtime)
            schematic.update(cells or [])
            if failure:
                failures[crossing, bench] = failure
                found.append(f"{crossing}: the {bench} run failed")
            for name, value in (values or {}).items():
                figures.setdefault(f"{bench}.{name}", {})[crossing] = value

    # every figure that was printed or that a row reads, bench by bench
    order = []
    for bench in benches:
        printed = [name for name in figures if name.startswith(bench + ".")]
        order += printed + sorted(name for name in rows if name.startswith(bench + ".") and name not in printed)

    table = ["| Figure | Rows | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for figure in order:
        bench = figure.split(".")[0]
        cells = []
        for crossing in names:
            if (crossing, bench) in failures:
                cells.append("**failed**")
                if figure in rows:
                    found.append(f"{crossing}: {figure} not measured, the run failed")
                continue
            value = figures.get(figure, {}).get(crossing)
            if value is None:
                cells.append("**missing**")
                found.append(f"{crossing}: {figure} was not printed")
                continue
            text = "none" if math.isnan(value[0]) else f"{value[0]:.5g}" if value[0] == value[1] else f"{value[0]:.5g}..{value[1]:.5g}"
            missed = misses(value, rows.get(figure, []))
            if missed:
                text = f"**{text}** miss"
                found.append(f"{crossing}: {figure} = {text.split('**')[1]} misses {', '.join(missed)}")
            cells.append(text)
        table.append(f"| {figure} | {limit_text(rows.get(figure, []))} | " + " | ".join(cells) + " |")

    date = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    library = tomllib.loads((ROOT / "tb" / "rfdac.benches.toml").read_text())["library"]["cells"]
    extracted = [cell for cell in library if cell not in schematic]
    if not extracted:
        netlist = "schematic"
    elif schematic & set(library):
        netlist = f"extracted {', '.join(extracted)}, schematic for the rest"
    else:
        netlist = "every block extracted"
    lines = [
        f"Generated by `make crossings` (crossings/collect.py) from the runs of {date}, {netlist}. Do not edit.",
        "",
        "# Crossings",
        "",
        "Each block's shortest bench, the levels bench and the start-up bench were run once at each crossing of the "
        "specification's ranges, with `signoff sim crossings/rfdac.toml BENCH --corner CROSSING --samples 0`. "
        "A figure is marked where it misses a row of the specification or of the project, stretch rows included. "
        "Rows set at named corners only, such as the aims at typical and the power, are not judged at a crossing. "
        "A run that failed is marked in every figure of its bench.",
        "",
        "| Crossing | Process, temperature, supply, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {conditions(corner)} |" for corner in crossings]
    lines += ["", "## Figures", ""] + table + ["", "## Misses", ""]
    lines += [f"- {entry}" for entry in found] or ["None."]
    if failures:
        lines += ["", "## Failed runs", ""] + [f"- {crossing}, {bench}: {message}" for (crossing, bench), message in failures.items()]
    return "\n".join(lines) + "\n", found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings/collect.py")
    parser.add_argument("runs", nargs="?", help="folder of <crossing>/<bench>.out")
    parser.add_argument("out", nargs="?", help="Markdown file to write")
    parser.add_argument("--list", choices=("corners", "benches"), help="print the crossings or the benches and stop")
    arguments = parser.parse_args(argv)
    if arguments.list:
        print(" ".join(corner["name"] for corner in corners()) if arguments.list == "corners" else " ".join(BENCHES))
        return 0
    if not arguments.runs or not arguments.out:
        parser.error("give RUNS and OUT, or --list")
    try:
        text, found = collect(arguments.runs)
    except (CollectError, OSError, KeyError) as error:
        print(f"crossings/collect.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"{arguments.out}: {len(found)} misses")
    for entry in found:
        print(f"  {entry}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
