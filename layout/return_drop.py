#!/usr/bin/env python3
"""DC drop of the mirror return in a resistance-and-capacitance extraction of rfdac_core.

Every mirror finger sinks its slice's current into the VSS network, which is held at 0 V at
the port's node, and the network of extracted resistors is solved for the potential of each
finger's source. Run outside CI on the netlist of `signoff extract signoff/rfdac_core.toml
rfdac_core`.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MID = re.compile(r"^xs(\d+)_mid(__|$)")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def read(path, net):
    """The net's resistors, and each slice's mirror finger sources on it."""
    resistors, sources = [], defaultdict(list)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4:
            continue
        if fields[0][0] in "Rr":
            a, b, value = fields[1], fields[2], number(fields[3])
            if on_net(a, net) != on_net(b, net):
                raise ValueError(f"resistor between {net} and another net: {line}")
            if on_net(a, net):
                resistors.append((a, b, value))
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8":
            drain, gate, source = fields[1:4]
            if not (on_net(gate, "vmir") and " l=1 " in f" {line} "):
                continue
            for mid, other in ((drain, source), (source, drain)):
                match = MID.match(mid)
                if match and on_net(other, net):
                    sources[int(match.group(1))].append(other)
    return resistors, sources


def solve(resistors, injected, pin):
    """Node potentials with the currents injected and the pin held at 0 V (conjugate gradients)."""
    names = sorted({node for a, b, _ in resistors for node in (a, b)} | set(injected))
    index = {name: position for position, name in enumerate(names)}
    a = np.array([index[r[0]] for r in resistors])
    b = np.array([index[r[1]] for r in resistors])
    g = 1.0 / np.maximum(np.array([r[2] for r in resistors]), 1e-6)
    size = len(names)
    free = np.ones(size)
    free[index[pin]] = 0.0

    def apply(v):
        v = v * free
        flow = g * (v[a] - v[b])
        result = np.bincount(a, flow, size) - np.bincount(b, flow, size)
        return result * free + (1.0 - free) * v

    diagonal = (np.bincount(a, g, size) + np.bincount(b, g, size)) * free + (1.0 - free)
    rhs = np.zeros(size)
    for name, current in injected.items():
        rhs[index[name]] += current
    v = np.zeros(size)
    residual = rhs - apply(v)
    z = residual / diagonal
    direction = z.copy()
    rz = residual @ z
    for _ in range(20 * size):
        applied = apply(direction)
        curvature = direction @ applied
        if not curvature > 0:
            break
        step = rz / curvature
        v += step * direction
        residual -= step * applied
        if np.linalg.norm(residual) < 1e-12 * np.linalg.norm(rhs):
            return {name: v[index[name]] for name in names}
        z = residual / diagonal
        rz, previous = residual @ z, rz
        direction = z + (rz / previous) * direction
    raise RuntimeError("the network did not converge; is part of it cut off from the pin?")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--slice-ua", type=float, default=268.0, help="each slice's current (schematic at tt: 268 uA)")
    parser.add_argument("--net", default="vss")
    args = parser.parse_args(argv)

    resistors, sources = read(args.netlist, args.net)
    if not resistors or len(sources) != 12:
        print(f"return_drop: {args.netlist} has {len(resistors)} resistors on {args.net} and mirrors of {len(sources)} slices",
              file=sys.stderr)
        return 1
    injected = defaultdict(float)
    for nodes in sources.values():
        for node in nodes:
            injected[node] += args.slice_ua * 1e-6 / len(nodes)
    potential = solve(resistors, injected, args.net)

    means = {}
    for slice_number in sorted(sources):
        values = [potential[node] * 1e3 for node in sources[slice_number]]
        means[slice_number] = float(np.mean(values))
        print(f"slice {slice_number:2d}: {len(values)} finger sources, {min(values):.3f} to {max(values):.3f} mV, mean {means[slice_number]:.3f} mV")
    highest = max(potential[node] for nodes in sources.values() for node in nodes) * 1e3
    lowest = min(potential[node] for nodes in sources.values() for node in nodes) * 1e3
    print(f"{len(resistors)} resistors on {args.net}, {12 * args.slice_ua / 1e3:.3f} mA in all")
    print(f"mirror sources {lowest:.3f} to {highest:.3f} mV above the pin, end to end {highest - lowest:.3f} mV")
    print(f"slice means end to end {max(means.values()) - min(means.values()):.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
