#!/usr/bin/env python3
"""Antenna check of one cell of a GDS with the kit's rules, by Magic's antennacheck (layout/antenna.tcl).

Prints each violation with its gate's net, then `antenna CELL: N violations`. Exits 0 with none,
1 with any, and 2 when the check cannot decide, which is never taken for a pass.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).with_name("antenna.tcl")
RC = "sky130A/libs.tech/magic/sky130A.magicrc"

# one violation as antennacheck debug prints it, in Magic's internal units
VIOLATION = re.compile(
    r"^Cell: \S+\n"
    r"Antenna violation detected at plane (?P<plane>\S+(?: contact)?)\n"
    r"Effective antenna ratio (?P<ratio>[-+0-9.eE]+|inf) > limit (?P<limit>[-+0-9.eE]+|inf)\n"
    r"Gate rect \((?P<x0>-?\d+) (?P<y0>-?\d+)\) to \((?P<x1>-?\d+) (?P<y1>-?\d+)\)\n"
    r"Antenna rect \(", re.M)
DEVICE = re.compile(r"^device (msubckt|mosfet|asymmetric) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$", re.M)
GATE_CLASSES = ("msubckt", "mosfet", "asymmetric")


class Undecided(Exception):
    """The check could not run to its end, or its output did not parse."""


def marker(text, name):
    values = re.findall(rf"^ANTENNA_{name} (.+)$", text, re.M)
    if len(values) != 1:
        raise Undecided(f"ANTENNA_{name} printed {len(values)} times")
    return values[0].strip()


def parse(stdout, stderr):
    """The violations (plane, ratio, limit, gate rect), the .ext file and the unit in um."""
    errors = re.findall(r"^ANTENNA_ERROR (.+)$", stdout, re.M)
    if errors:
        raise Undecided(errors[0])
    for step in ("Running antenna checks.", "antennacheck finished."):
        if step not in stdout:
            raise Undecided(f"Magic did not print '{step}'")
    feedback = int(marker(stdout, "FEEDBACK"))
    ext = Path(marker(stdout, "EXT"))
    unit = round(float(marker(stdout, "UNIT")), 6)
    if not unit > 0:
        raise Undecided(f"unit {unit}")

    violations = []
    for match in VIOLATION.finditer(stderr):
        rect = tuple(int(match[key]) for key in ("x0", "y0", "x1", "y1"))
        violations.append((match["plane"], float(match["ratio"]), float(match["limit"]), rect))
    headers = len(re.findall(r"Antenna violation detected", stderr))
    if headers != len(violations):
        raise Undecided(f"{headers} violations reported, {len(violations)} of them parsed")

    # every violation leaves feedback on its gates and wires, and nothing else does
    if (feedback > 0) != (len(violations) > 0):
        raise Undecided(f"{len(violations)} violations printed but {feedback} feedback areas")
    return violations, ext, unit


def gates(ext_text):
    """Each transistor's model, gate net and corner point (x, y) from an .ext file."""
    found = []
    for kind, model, x, y, rest in DEVICE.findall(ext_text):
        terminals = re.findall(r'"([^"]*)"', rest)
        if len(terminals) < 2:
            raise Undecided(f"device {model} at {x} {y} has no gate terminal")
        found.append((model, terminals[1], int(x), int(y)))
    return found


def gate_at(devices, rect):
    """The device whose corner point lies in the gate rect that antennacheck reports."""
    x0, y0, x1, y1 = rect
    for model, net, x, y in devices:
        if x0 <= x < x1 and y0 <= y < y1:
            return model, net
    return None, None


def report(cell, violations, devices, unit):
    """The lines to print and the exit status."""
    if not devices:
        return [f"antenna {cell}: not checked, no transistor extracted"], 2
    lines = [f"antenna {cell}: {len(devices)} transistors on {len({net for _, net, _, _ in devices})} gate nets"]
    for plane, ratio, limit, rect in violations:
        model, net = gate_at(devices, rect)
        corners = ", ".join(f"{value * unit:.3f}" for value in rect)
        lines.append(f"  {net or 'net unknown'}: {plane} ratio {ratio:g} > {limit:g}, "
                     f"gate of {model or 'no transistor'} at ({corners}) um")
    count = len(violations)
    lines.append(f"antenna {cell}: {count} violation{'' if count == 1 else 's'}")
    return lines, 1 if count else 0


def run(gds, cell, folder):
    """Magic on the cell in folder; returns the report's lines and the exit status."""
    magic = shutil.which("magic")
    if magic is None:
        raise Undecided("magic not found")
    if "PDK_ROOT" not in os.environ:
        raise Undecided("PDK_ROOT not set")
    rc = Path(os.environ["PDK_ROOT"]) / RC
    if not rc.is_file():
        raise Undecided(f"no {rc}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise Undecided(f"no {gds}")

    # A stale .ext would be read by antennacheck if this extraction failed, so it goes first.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}_flat.ext").unlink(missing_ok=True)

    env = dict(os.environ, ANTENNA_GDS=str(gds), ANTENNA_CELL=cell)
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], cwd=folder, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    log = folder / f"{cell}.log"
    log.write_text(done.stdout + "\n--- stderr\n" + done.stderr)
    try:
        violations, ext, unit = parse(done.stdout, done.stderr)
    except Undecided as error:
        raise Undecided(f"{error} (Magic exit {done.returncode}, log {log})") from None
    if done.returncode != 0:
        raise Undecided(f"Magic exit {done.returncode} (log {log})")
    if not ext.is_file():
        raise Undecided(f"no {ext}")
    return report(cell, violations, gates(ext.read_text(errors="replace")), unit)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--run", default="build/antenna", help="run folder for Magic's files and log")
    args = parser.parse_args(argv)
    try:
        lines, status = run(args.gds, args.cell, args.run)
    except Undecided as error:
        lines, status = [f"antenna {args.cell}: not checked, {error}"], 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
