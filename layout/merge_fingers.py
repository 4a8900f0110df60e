#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

Magic extracts every finger as its own transistor, so the drawn core simulates about eight
times as many devices as its schematic. Fingers with the same model, length, finger width and
nets are one device: this writes them as one instance with the total width and nf, and the
summed junction areas and perimeters. Every wiring capacitor, resistor and MIM capacitor is kept
as it is.

With --copies the fingers become m copies of one finger instead. The kit's nfet and pfet take
their body resistance (rbodymod = 1) once for each instance, whatever its width, so one wide
device puts all its junction capacitance behind one finger's body resistance. That changes
nothing at DC, but at 4.9 GHz a 226-finger device read about twice the fingers' drain
conductance, where m copies each keep their own. The copies share one mismatch draw, which the
kit scales by the area l w mult, so mult is set to the count as well and the group mismatches as
one device of the fingers' whole area.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^X\S*(\s+\S+){4}\s+sky130_fd_pr__[np]fet_", re.IGNORECASE)
PARAMETER = re.compile(r"^([a-z]+)=(\S+)$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def device(line):
    """(name, drain, gate, source, body, model, parameters) of one transistor line."""
    tokens = line.split()
    if len(tokens) < 7:
        raise NetlistError(f"too few fields in '{line}'")
    parameters = {}
    for token in tokens[6:]:
        match = PARAMETER.match(token)
        if not match:
            raise NetlistError(f"unparsed parameter '{token}' in '{line}'")
        parameters[match.group(1).lower()] = number(match.group(2))
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in '{line}'")
    return tokens[0], *tokens[1:6], parameters


def merge(lines, copies=False):
    """Netlist lines with the parallel fingers of each subcircuit merged."""
    out = []
    groups = {}
    for line in lines:
        if MOS.match(line):
            name, drain, gate, source, body, model, parameters = device(line)
            if (drain, source) > (source, drain):
                drain, source = source, drain
                parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
                parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
            fingers = int(parameters.get("nf", 1))
            key = (model, drain, gate, source, body, parameters["l"], parameters["w"] / fingers)
            if key not in groups:
                groups[key] = {"name": name, "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                out.append(key)
            group = groups[key]
            group["w"] += parameters["w"]
            group["nf"] += fingers
            for area in ("ad", "as", "pd", "ps"):
                group[area] += parameters.get(area, 0.0)
        elif line.lower().startswith(".ends") and groups:
            out = [written(entry, groups, copies) for entry in out]
            groups = {}
            out.append(line)
        else:
            out.append(line)
    if groups:
        raise NetlistError("transistors after the last .ends")
    return [entry if isinstance(entry, str) else written(entry, groups, copies) for entry in out]


def written(entry, groups, copies=False):
    if isinstance(entry, str):
        return entry
    model, drain, gate, source, body, length, finger = entry
    group = groups[entry]
    if copies:
        count = group["nf"]
        return (
            f"{group['name']} {drain} {gate} {source} {body} {model} w={finger:.6g} l={length:.6g} nf=1 m={count} mult={count} "
            f"ad={group['ad'] / count:.6g} as={group['as'] / count:.6g} pd={group['pd'] / count:.6g} "
            f"ps={group['ps'] / count:.6g}"
        )
    return (
        f"{group['name']} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length:.6g} nf={group['nf']} "
        f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
    )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    copies = argv[:1] == ["--copies"]
    argv = argv[1:] if copies else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py [--copies] EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines = source.read_text().splitlines()
        merged = merge(lines, copies)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in merged):
        print(f"merge_fingers: {source} holds no subcircuit", file=sys.stderr)
        return 1
    header = f"* Generated by layout/merge_fingers.py from {source}: parallel fingers merged. Do not edit.\n"
    target.write_text(header + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if line[:1].upper() == "X")
    after = sum(1 for line in merged if line[:1].upper() == "X")
    print(f"{target}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
