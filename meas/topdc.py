"""Whole-IP DC bench on the top's resistance extraction: unit currents in both ranges and the mirror sources' potentials."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import MeasurementError
from meas.model import KIT_INIT, NGSPICE_ERROR, compose, read_figures, signoff_inputs

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "topdc.sp"
PROBES = "* mirror source probes"

# the core's twelve mirror segments of 11 fingers, and the reference diode's 4 (cells/rfdac_core.spice,
# cells/rfdac_bias.spice)
SEGMENTS = 12
SEGMENT_FINGERS = 11
REFERENCE_FINGERS = 4
REFERENCE_NET = "xbias_rmid"
MIRROR_MODEL = "sky130_fd_pr__nfet_01v8"
MIRROR_LENGTH = 1.0
CURRENTS = ("i_lsb_high_ua", "i_msb_high_ua", "i_msb_low_ua", "i_lsb_low_ua")

# Magic's resistance extraction adds about 49,000 resistors above 1 Mohm, up to 1e15 ohm, between
# pieces of nets that lower resistors already join, nearly all on VSS. They carry nanoamperes, and
# with them gmin stepping had not found the operating point after 20 minutes on one extraction.
# Without them it takes about 100 iterations (2 minutes at tt). The LSB current read 1074.71 uA
# with and without them on another extraction, where both converged.
OPEN_OHMS = 1e6
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# code 11 in the high range, the deck's last operating point, must carry the two units together
FULL_TOLERANCE = 0.01


def net(node):
    """The net that a piece of the extraction belongs to (NET__piece)."""
    return node.split("__")[0]


def parameters(fields):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if equals:
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise MeasurementError(f"{field} is not a number") from None
    return values


def ohms(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"resistor value {text} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def groups(edges, nodes):
    """How many groups the edges join the nodes into."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[root(a)] = root(b)
    return len({root(node) for node in nodes})


def without_open_resistors(text, limit=OPEN_OHMS):
    """The netlist without its resistors above limit, and how many were left out.

    The netlist is refused if that would part a piece of a net from the rest.
    """
    lines, kept, every = [], [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Rr" and len(fields) >= 4:
            every.append((fields[1], fields[2]))
            if ohms(fields[3]) > limit:
                continue
            kept.append(every[-1])
        lines.append(line)
    nodes = {node for edge in every for node in edge}
    if groups(kept, nodes) != groups(every, nodes):
        raise MeasurementError(f"leaving out the resistors above {limit:g} ohm would cut a net")
    return "\n".join(lines) + "\n", len(every) - len(kept)


def mirror_sources(text, ground="vss", gate="vmir"):
    """Source nodes of each core mirror segment, keyed by its drain net, and of the reference diode.

    A mirror finger is an nfet_01v8 at L 1 with its gate on the mirror line and one terminal on
    the ground net. The reference diode's fingers have the other on the bias block's REFERENCE_NET,
    the other copies in the bias block (any other xbias_ net) and the dummies (both on ground) are
    left out, and every remaining drain net is one segment.
    """
    segments, reference = {}, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] != MIRROR_MODEL:
            continue
        drain, gate_node, source = fields[1:4]
        if net(gate_node) != gate:
            continue
        if not math.isclose(parameters(fields[6:]).get("l", 0.0), MIRROR_LENGTH):
            continue
        ends = [(drain, source), (source, drain)]
        grounded = [(node, other) for other, node in ends if net(node) == ground and net(other) != ground]
        if not grounded:
            continue
        node, other = grounded[0]
        if net(other) == REFERENCE_NET:
            reference.append(node)
        elif not net(other).startswith("xbias_"):
            segments.setdefault(net(other), []).append(node)

    if len(segments) != SEGMENTS:
        raise MeasurementError(f"found {len(segments)} mirror segments on {gate}, not {SEGMENTS}")
    short = {name: len(nodes) for name, nodes in segments.items() if len(nodes) != SEGMENT_FINGERS}
    if short:
        raise MeasurementError(f"mirror segments without {SEGMENT_FINGERS} fingers: {short}")
    if len(reference) != REFERENCE_FINGERS:
        raise MeasurementError(f"found {len(reference)} reference diode fingers on {REFERENCE_NET}, not {REFERENCE_FINGERS}")
    return segments, reference


def probe_lines(nodes, instance="xdut"):
    """Control lines that print each node's potential at the last operating point as probeN = volts."""
    lines = []
    for number, node in enumerate(nodes):
        lines.append(f"let probe{number} = v({instance}.{node})")
        lines.append(f'echo "probe{number} = $&probe{number}"')
    return "\n".join(lines)


def mirror_drops(segments, reference, potential):
    """Spread of the segments' mean source potentials, and their mean over the reference's, in mV."""

    def mean(nodes):
        return sum(potential[node] for node in nodes) / len(nodes)

    means = [mean(nodes) for nodes in segments.values()]
    return {
        "mirror_spread_mv": (max(means) - min(means)) * 1e3,
        "mirror_over_reference_mv": (sum(means) / len(means) - mean(reference)) * 1e3,
    }


def current_figures(currents):
    """Unit ratios in each range and the range step's DC ratio, from the unit currents in uA.

    Code 11 in the high range must carry the two units together, since the mirror sources are read there.
    """
    for name in CURRENTS:
        if not currents.get(name, 0.0) > 0:
            raise MeasurementError(f"{name} is {currents.get(name)}, not a positive current")
    full = currents.get("i_full_high_ua")
    if full is None or abs(full - currents["i_lsb_high_ua"] - currents["i_msb_high_ua"]) > FULL_TOLERANCE * full:
        raise MeasurementError(f"i_full_high_ua is {full}, not the LSB and MSB currents together, so the probes are not at code 11")
    figures = {name: currents[name] for name in CURRENTS + ("i_full_high_ua",)}
    figures["msb_over_lsb_high"] = currents["i_msb_high_ua"] / currents["i_lsb_high_ua"]
    figures["msb_over_lsb_low"] = currents["i_msb_low_ua"] / currents["i_lsb_low_ua"]
    figures["high_over_low"] = (currents["i_lsb_high_ua"] + currents["i_msb_high_ua"]) / (
        currents["i_msb_low_ua"] + currents["i_lsb_low_ua"]
    )
    return figures


def deck_text(header, netlist, vdd, nodes):
    text = compose(DECK, header, netlist)
    if text.count(PROBES) != 1:
        raise MeasurementError(f"{DECK} has no single '{PROBES}' line")
    return text.replace(PROBES, probe_lines(nodes)).replace("{vdd}", f"{vdd:g}")


def run(folder, header, netlist, vdd):
    text = Path(netlist).read_text()
    segments, reference = mirror_sources(text)
    nodes = [node for group in segments.values() for node in group] + reference
    unique = sorted(set(nodes))
    thinned, left_out = without_open_resistors(text)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
    (folder / "ip.spice").write_text(thinned)
    (folder / "topdc.sp").write_text(deck_text(header, folder / "ip.spice", vdd, unique))
    # the log is written line by line, so that a slow operating point can be followed
    with open(folder / "topdc.log", "w") as output:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "topdc.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True)
    log = (folder / "topdc.log").read_text()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped with exit {result.returncode}, see {folder / 'topdc.log'}")
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise MeasurementError(errors[0].strip())

    printed = read_figures(log, ("i_full_high_ua",) + CURRENTS + tuple(f"probe{number}" for number in range(len(unique))))
    potential = {node: printed[f"probe{number}"] for number, node in enumerate(unique)}
    figures = current_figures(printed)
    figures.update(mirror_drops(segments, reference, potential))
    figures["open_resistors"] = left_out
    return figures


def main():
    try:
        folder, header, netlist = signoff_inputs()
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = run(folder, header, netlist, vdd)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"meas.topdc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"meas.topdc: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
