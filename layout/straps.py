#!/usr/bin/env python3
"""Strap capacitance of the assembled top, beyond what the blocks' own extractions hold."""

import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PIECE = re.compile(r"__.+$")
GROUND = "vss"
STEALS = [f"s{index}" for index in range(12)]
EXPECTED = ["gp", "gn", "outp", "outn", *STEALS, "d1", "d0"]
STRAPS = "rfdac_straps"


class StrapError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise StrapError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def net(name):
    """A node's net, lower case, with the pieces of a resistance extraction (NET__N) folded."""
    return PIECE.sub("", name.lower())


def lines_of(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StrapError(f"cannot read {path}: {error}") from error
    lines = []
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StrapError(f"{path}:{number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number_, stripped))
    return lines


def subcircuits(path):
    """{name: (ports, [(kind, name, nodes, value)])} of a netlist.

    A capacitor's value is in farads and an instance's is its subcircuit."""
    found = {}
    current = None
    for line_number, line in lines_of(path):
        tokens = line.split()
        head = tokens[0].lower()
        where = f"{path}:{line_number}"
        if head == ".subckt":
            if current is not None or len(tokens) < 2:
                raise StrapError(f"{where}: cannot parse '{line}'")
            current = tokens[1].lower()
            found[current] = ([net(token) for token in tokens[2:] if "=" not in token], [])
        elif head == ".ends":
            if current is None:
                raise StrapError(f"{where}: .ends with no .subckt")
            current = None
        elif head == ".end":
            continue
        elif current is None:
            raise StrapError(f"{where}: cannot parse '{line}' outside a subcircuit")
        else:
            found[current][1].append(element(tokens, where))
    if current is not None:
        raise StrapError(f"{path}: subcircuit {current} has no .ends")
    if not found:
        raise StrapError(f"{path}: no subcircuit")
    return found


def element(tokens, where):
    kind = tokens[0][0].lower()
    name = tokens[0].lower()
    if kind == "c":
        try:
            if len(tokens) != 4:
                raise StrapError(f"{len(tokens)} fields")
            value = number(tokens[3])
        except StrapError as error:
            raise StrapError(f"{where}: cannot parse capacitor '{' '.join(tokens)}' ({error})") from error
        return kind, name, [net(tokens[1]), net(tokens[2])], value
    if kind in "rd" and len(tokens) >= 4:
        return kind, name, [net(token) for token in tokens[1:3]], None
    if kind == "m" and len(tokens) >= 6:
        return kind, name, [net(token) for token in tokens[1:5]], None
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) >= 2:
            return kind, name, [net(token) for token in positional[:-1]], positional[-1].lower()
    raise StrapError(f"{where}: cannot parse '{' '.join(tokens)}'")


def one(path, name):
    found = subcircuits(path)
    if name not in found:
        raise StrapError(f"{path}: no subcircuit {name}")
    return found[name]


def loads(capacitors, top_nets):
    """Each top-level net's total capacitance, and each pair's, from (a, b, farads) capacitors."""
    total = {}
    pair = {}
    for a, b, value in capacitors:
        if a == b:
            continue
        for node in (a, b):
            if node in top_nets:
                total[node] = total.get(node, 0.0) + value
        if a in top_nets and b in top_nets:
            key = tuple(sorted((a, b)))
            pair[key] = pair.get(key, 0.0) + value
    return total, pair


def top_nets(schematic_path, name="rfdac"):
    """The ports of the top, then the nets between its instances, in the order they appear."""
    ports, instances = one(schematic_path, name)
    nets = list(ports)
    for kind, instance, nodes, _ in instances:
        if kind != "x":
            raise StrapError(f"{schematic_path}: {instance} in {name} is not a block instance")
        nets += [node for node in nodes if node not in nets]
    if GROUND not in nets:
        raise StrapError(f"{schematic_path}: no net {GROUND}")
    return nets


def added(top_path, blocks, schematic_path):
    """(the top-level nets in order, {(a, b): fF added}, notes) of a top extraction."""
    extracted = subcircuits(top_path)
    schematic = subcircuits(schematic_path)
    names = sorted(set(extracted) & set(schematic))
    if len(names) != 1:
        raise StrapError(f"{top_path} and {schematic_path} share not one subcircuit but {len(names)}")
    top_name = names[0]
    top_ports, top_elements = extracted[top_name]
    ports, instances = schematic[top_name]
    if set(top_ports) != set(ports):
        raise StrapError(f"{top_path}: ports {' '.join(top_ports)} are not the schematic's {' '.join(ports)}")

    nets = top_nets(schematic_path, top_name)

    present = {node for _, _, nodes, _ in top_elements for node in nodes}
    missing = [name for name in EXPECTED if name not in present]
    if missing:
        raise StrapError(f"{top_path}: no net {' '.join(missing)}")

    top = [(*nodes, value) for kind, _, nodes, value in top_elements if kind == "c"]
    own = own_capacitors(blocks, instances)

    top_total, top_pair = loads(top, set(nets))
    own_total, own_pair = loads(own, set(nets))

    # couplings between top-level nets, then the rest of each net to ground
    signals = [name for name in nets if name != GROUND] + [GROUND]
    written = {}
    for index, a in enumerate(signals[:-1]):
        coupled = 0.0
        for b in signals:
            key = tuple(sorted((a, b)))
            if b == a or key not in top_pair and key not in own_pair:
                continue
            value = top_pair.get(key, 0.0) - own_pair.get(key, 0.0)
            if b != GROUND:
                coupled += value
            if signals.index(b) > index:
                written[(a, b)] = value
        written[(a, GROUND)] = top_total.get(a, 0.0) - own_total.get(a, 0.0) - coupled

    # Every net keeps its line to ground, so that the subcircuit's ports never change. A coupling
    # that the top leaves as the blocks have it is dropped.
    notes = []
    kept = {}
    for key, value in written.items():
        value = round(value * 1e15, 5)
        if value < 0:
            notes.append(f"note: {key[0]} to {key[1]} is {-value:.5f} fF below the blocks' own, written as zero")
        elif value == 0 and key[1] != GROUND:
            continue
        kept[key] = max(value, 0.0) + 0.0
    return nets, kept, notes


def own_capacitors(blocks, instances):
    """The blocks' own capacitors as (a, b, farads) on the top's net names.

    Taken on the top's names, two ports of one block that the top joins (the bias's VSS and VSSM)
    hold nothing between them, as in the top's extraction."""
    own = []
    for _, instance, nodes, cell in instances:
        extraction = Path(blocks) / f"{cell}.spice"
        if not extraction.is_file():
            raise StrapError(f"no extraction {extraction} for instance {instance}")
        block_ports, block_elements = one(extraction, cell)
        if len(block_ports) != len(nodes):
            raise StrapError(f"{extraction}: {len(block_ports)} ports, but instance {instance} joins {len(nodes)}")
        joined = dict(zip(block_ports, nodes))
        for kind, _, (a, b), value in (entry for entry in block_elements if entry[0] == "c"):
            own.append((joined.get(a, f"{instance}_{a}"), joined.get(b, f"{instance}_{b}"), value))
    return own


def text(nets, written, header):
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {STRAPS} {' '.join(nets)}")
    for (a, b), value in written.items():
        lines.append(f"c_{a}_{b} {a} {b} {value:.5f}f")
    lines.append(f".ends {STRAPS}")
    return "\n".join(lines) + "\n"


def strap_loads(path):
    """Each net's strap capacitance in fF, from a written straps file."""
    found = subcircuits(path)
    if STRAPS not in found:
        raise StrapError(f"{path}: no subcircuit {STRAPS}")
    ports, elements = found[STRAPS]
    missing = [name for name in EXPECTED if name not in ports]
    if missing:
        raise StrapError(f"{path}: no net {' '.join(missing)}")
    load = {name: 0.0 for name in ports}
    for kind, name, nodes, value in elements:
        if kind != "c":
            raise StrapError(f"{path}: {name} in {STRAPS} is not a capacitor")
        a, b = nodes
        if a not in load or b not in load:
            raise StrapError(f"{path}: a capacitor on {a} {b}, which are not both ports")
        if a != b:
            load[a] += value * 1e15
            load[b] += value * 1e15
    return load


def extraction_loads(top, blocks, schematic):
    """Each net's strap capacitance in fF, straight from a top extraction."""
    nets, written, _ = added(top, blocks, schematic)
    load = {name: 0.0 for name in nets}
    for (a, b), value in written.items():
        load[a] += value
        load[b] += value
    return load


def figures(path, blocks=None, schematic=None):
    return budgets(strap_loads(path), blocks, schematic)


def budgets(load, blocks=None, schematic=None):
    """The plan's strap figures from each net's strap capacitance in fF."""
    steals = [load[name] for name in STEALS]
    values = {
        "gp_ff": load["gp"],
        "gn_ff": load["gn"],
        "gate_mismatch_pct": spread(load["gp"], load["gn"], "gp and gn"),
        "outp_ff": load["outp"],
        "outn_ff": load["outn"],
        "out_mismatch_pct": spread(load["outp"], load["outn"], "outp and outn"),
        "steal_min_ff": min(steals),
        "steal_max_ff": max(steals),
        "steal_spread_pct": spread(min(steals), max(steals), "s0 to s11", mean=sum(steals) / len(steals)),
        "d1_ff": load["d1"],
        "d0_ff": load["d0"],
    }

    # Each steal line whole, from the driver's output to the steal gate: the two blocks' own
    # wiring and the strap between them. Its edges follow this load.
    if blocks is not None:
        nets = top_nets(schematic)
        _, instances = one(schematic, "rfdac")
        own_total, _ = loads(own_capacitors(blocks, instances), set(nets))
        lines = [own_total.get(name, 0.0) * 1e15 + load[name] for name in STEALS]
        values["steal_line_min_ff"] = min(lines)
        values["steal_line_max_ff"] = max(lines)
        values["steal_line_spread_pct"] = spread(min(lines), max(lines), "s0 to s11 lines", mean=sum(lines) / len(lines))
    return values


def spread(first, second, what, mean=None):
    """|first - second| over their mean (or the mean given), in percent."""
    mean = (first + second) / 2 if mean is None else mean
    if mean <= 0:
        raise StrapError(f"{what} carry no strap capacitance, so their mismatch is undefined")
    return abs(first - second) / mean * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="straps.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write")
    write.add_argument("top")
    write.add_argument("--blocks", required=True)
    write.add_argument("--schematic", required=True)
    write.add_argument("--out", required=True)
    figure = commands.add_parser("figures")
    figure.add_argument("straps", nargs="?", help="a written straps file")
    figure.add_argument("--top", help="or the top's extraction itself, with --blocks")
    figure.add_argument("--blocks", help="the blocks' extractions, for each steal line whole")
    figure.add_argument("--schematic", default="cells/rfdac.spice")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            nets, written, notes = added(arguments.top, arguments.blocks, arguments.schematic)
            header = [
                f"Strap capacitance of the assembled top, generated by layout/straps.py from {arguments.top}",
                "in make straps, which make straps-update copies to tb/straps.spice. Do not edit by hand.",
            ]
            for note in notes:
                print(note)
            Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.out).write_text(text(nets, written, header))
        else:
            if (arguments.straps is None) == (arguments.top is None) or arguments.top and not arguments.blocks:
                raise StrapError("figures take a straps file, or --top with --blocks")
            if arguments.top:
                load = extraction_loads(arguments.top, arguments.blocks, arguments.schematic)
            else:
                load = strap_loads(arguments.straps)
            for name, value in budgets(load, arguments.blocks, arguments.schematic).items():
                print(f"{name} = {value:.4f}")
    except (OSError, StrapError) as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
