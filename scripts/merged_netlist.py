#!/usr/bin/env python3
"""Simulation netlist of a drawn cell from Magic's extraction of its flattened copy, with the identical
fingers of each transistor merged into one device, named as in the schematic where one device there matches."""
import argparse
import re
import sys
from collections import OrderedDict

AREAS = (("ad", "as"), ("pd", "ps"))
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class NetlistError(Exception):
    pass


def parameters(words, line):
    values = OrderedDict()
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise NetlistError(f"'{word}' is no parameter in '{line}'")
        values[name.lower()] = value
    return values


# Magic writes a large junction area or perimeter with a scale suffix (ps=3.0618k)
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15))


def number(values, name, line):
    text = (values.get(name) or "").lower()
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix):
            text, factor = text[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(text) * factor
    except ValueError:
        raise NetlistError(f"no number for {name} in '{line}'") from None


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def finger_key(model, drain, gate, source, bulk, width, length):
    nets = tuple(sorted((drain.lower(), source.lower())))
    return (model.lower(), nets, gate.lower(), bulk.lower(), round(width, 6), round(length, 6))


def schematic_names(text):
    """Instance name of each schematic transistor by its finger's key; a key that two devices share has none.

    Benches probe the schematic's devices by name (@m.xdut.xiref.xmvga...), so a merged device keeps it.
    """
    names = {}
    for line in joined_lines(text):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not TRANSISTOR.match(words[5]):
            continue
        values = {}
        for word in words[6:]:
            name, equals, value = word.partition("=")
            if equals:
                values[name.lower()] = value.strip("'")
        try:
            fingers = float(values.get("nf", "1"))
            key = finger_key(words[5], words[1], words[2], words[3], words[4],
                             float(values["w"]) / fingers, float(values["l"]))
        except (KeyError, ValueError, ZeroDivisionError):
            continue
        names[key] = None if key in names else words[0]
    return {key: name for key, name in names.items() if name}


def merge(devices, names=None):
    """One transistor for each group of fingers with the same model, size and nets.

    Source and drain are taken in either order. The merged device carries the group's mean junction
    areas and perimeters with m = N, so the totals are the drawn ones, and mult = N, because the kit
    scales a device's mismatch by 1/sqrt(l w mult) and N fingers as one device need it.
    """
    names = names or {}
    groups = OrderedDict()
    for line in devices:
        words = line.split()
        if len(words) < 6:
            raise NetlistError(f"too few fields in '{line}'")
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:], line)
        if "m" in values or "mult" in values:
            raise NetlistError(f"a multiplied device in '{line}'")
        if drain > source:
            drain, source = source, drain
            for first, second in AREAS:
                values[first], values[second] = values.get(second), values.get(first)
        key = (model, drain, gate, source, bulk, number(values, "w", line), number(values, "l", line))
        groups.setdefault(key, []).append(values)

    merged = []
    taken = {name.lower() for name in names.values()}
    for index, ((model, drain, gate, source, bulk, width, length), members) in enumerate(groups.items()):
        count = len(members)
        name = names.get(finger_key(model, drain, gate, source, bulk, width, length))
        if name is None:
            name = f"XM{index}"
            while name.lower() in taken:
                name += "_"
        fields = [name, drain, gate, source, bulk, model, f"w={width:g}", f"l={length:g}"]
        for pair in AREAS:
            for name in pair:
                total = sum(number(member, name, model) for member in members)
                fields.append(f"{name}={total / count:.6g}")
        fields += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(fields))
    return merged


def capacitance(text, line):
    try:
        return number({"value": text}, "value", line)
    except NetlistError:
        raise NetlistError(f"no capacitance in '{line}'") from None


def ground_small_couplings(capacitors, ground, threshold):
    """Each net's capacitance to ground as one capacitor, with every coupling below threshold added to it at both ends.

    A coupling of a few tenths of a femtofarad between two signal nets loads each of them the same whether its far
    end moves or not, well within the loads that matter, while every capacitor is one more element at every time
    point. Couplings at or above the threshold are kept as Magic wrote them.
    """
    to_ground = OrderedDict()
    kept = []
    for line in capacitors:
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"too few fields in '{line}'")
        first, second, value = words[1], words[2], capacitance(words[3], line)
        if ground in (first, second):
            net = second if first == ground else first
            if net != ground:
                to_ground[net] = to_ground.get(net, 0.0) + value
        elif value < threshold:
            for net in (first, second):
                to_ground[net] = to_ground.get(net, 0.0) + value
        else:
            kept.append(line)
    grounded = [f"Cground{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(to_ground.items())]
    return kept + grounded


def convert(text, cell, ports, names=None, ground=None, threshold=0.0):
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise NetlistError(f"{len(heads)} .subckt lines, not one")
    head = lines[heads[0]].split()
    if head[2:] != ports:
        raise NetlistError(f"ports {' '.join(head[2:])} differ from {' '.join(ports)}")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends or ends[0] < heads[0]:
        raise NetlistError("no .ends after the .subckt line")

    body = lines[heads[0] + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise NetlistError("continuation lines are not read")
    transistors = [line for line in body if line.startswith(("X", "x")) and len(line.split()) > 5
                   and TRANSISTOR.match(line.split()[5])]
    others = [line for line in body if line not in transistors]
    if not any(line.startswith(("X", "x")) for line in body):
        raise NetlistError("no devices")

    # a dummy with all four terminals on one net carries no current and loads no node
    active = [line for line in transistors if len(set(line.split()[1:5])) > 1]
    merged = merge(active, names)

    if ground is not None:
        if ground not in ports:
            raise NetlistError(f"ground {ground} is no port")
        capacitors = [line for line in others if line.startswith(("C", "c"))]
        others = [line for line in others if line not in capacitors] + \
            ground_small_couplings(capacitors, ground, threshold)
    netlist = [" ".join([".subckt", cell] + ports)] + merged + others + [".ends"]
    return "\n".join(netlist) + "\n", len(transistors), len(merged)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True)
    parser.add_argument("--schematic", help="the cell's schematic netlist, whose device names the merged devices take")
    parser.add_argument("--ground", help="the cell's ground port, to which small couplings are moved")
    parser.add_argument("--threshold", type=float, default=0.0, help="couplings below this many farads go to ground")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        names = None
        if arguments.schematic:
            with open(arguments.schematic) as handle:
                names = schematic_names(handle.read())
        netlist, fingers, devices = convert(text, arguments.cell, arguments.ports.split(), names,
                                            arguments.ground, arguments.threshold)
    except (OSError, NetlistError) as error:
        print(f"merged_netlist: {arguments.source}: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(f"* generated by scripts/merged_netlist.py from Magic's extraction of {arguments.cell}\n")
        handle.write(netlist)
    capacitors = sum(1 for line in netlist.splitlines() if line.startswith(("C", "c")))
    print(f"{arguments.cell}: {fingers} transistor fingers merged into {devices} devices, {capacitors} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
