#!/usr/bin/env python3
"""Turn Magic's flat extraction of a drawn cell into the netlist the benches simulate.

Parallel fingers of one transistor become one device with their whole width and finger count
(w = n w_finger, nf = n), and their junction areas and perimeters summed per net. Magic's own merge
writes one finger's width with M = n instead, and the kit draws one mismatch value sized for a single
finger for such a device. Nets take the schematic's names, flattened as x1/n -> x1_n, and the
subcircuit takes the schematic's port order.

    merge_fingers.py FLAT.spice CELL SCHEMATIC.spice [SCHEMATIC.spice ...] -o OUT.spice
"""

import argparse
import collections
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    unit = match.group(2).lower()
    if unit and unit not in SUFFIX:
        raise NetlistError(f"unknown suffix in {text!r}")
    return number * SUFFIX.get(unit, 1.0)


def split_instance(tokens):
    """Nodes, model and parameters of an X line."""
    parameters = {}
    words = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = text
        elif parameters:
            raise NetlistError(f"positional word after parameters: {' '.join(tokens)!r}")
        else:
            words.append(token.lower())
    if len(words) < 2:
        raise NetlistError(f"instance without nodes and model: {' '.join(tokens)!r}")
    return words[:-1], words[-1], parameters


# SCHEMATIC NAMES
def read_schematic(paths):
    """Every subcircuit of the schematic files: name -> (ports, [(instance, nodes, model)])."""
    subcircuits = {}
    for path in paths:
        with open(path) as handle:
            lines = logical_lines(handle.read())
        current = None
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [t.lower() for t in tokens[2:] if "=" not in t]
                current = tokens[1].lower()
                subcircuits[current] = (ports, [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nodes, model, _ = split_instance(tokens)
                subcircuits[current][1].append((head, nodes, model))
    return subcircuits


def schematic_nets(subcircuits, cell):
    """Ports and own nets of the cell, and the inner nets of its children as flat names (x1/n -> x1_n)."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell} in the schematic")
    ports, instances = subcircuits[cell]
    own = set(ports)
    for _, nodes, _ in instances:
        own.update(nodes)
    inner = []

    def walk(name, prefix):
        child_ports, child_instances = subcircuits[name]
        for instance, nodes, model in child_instances:
            for node in nodes:
                if node not in child_ports:
                    inner.append((node, prefix + node))
            if model in subcircuits:
                walk(model, prefix + instance + "_")

    for instance, _, model in instances:
        if model in subcircuits:
            walk(model, instance + "_")
    return ports, own, inner


def net_names(layout_nets, own, inner):
    """Schematic name of each layout net. A top-cell label keeps its name. A label from a subcell
    (int1_ota_0.tail once flattened, int1_ota_0/tail if not) takes the cell's own net of that name,
    or the one inner net whose last part it is. Unlabelled nets, and any second net of a name taken
    already, are numbered."""
    by_leaf = collections.defaultdict(set)
    for leaf, flat in inner:
        by_leaf[leaf].add(flat)
    names = {}
    taken = set()
    numbered = []
    for net in sorted(layout_nets):
        if "/" not in net and "." not in net and "#" not in net:
            names[net] = net
        else:
            leaf = re.split(r"[/.]", net)[-1]
            if "#" in leaf:
                numbered.append(net)
                continue
            if leaf in own:
                names[net] = leaf
            elif len(by_leaf[leaf]) == 1:
                names[net] = next(iter(by_leaf[leaf]))
            else:
                numbered.append(net)
                continue
        if names[net] in taken:
            # A net cut in two by a layout slip keeps its pieces apart, for LVS to find.
            print(f"merge_fingers: {net} is a second net named {names[net]}, numbered", file=sys.stderr)
            del names[net]
            numbered.append(net)
            continue
        taken.add(names[net])
    count = 0
    for net in numbered:
        count += 1
        while f"n{count}" in taken:
            count += 1
        names[net] = f"n{count}"
    return names


# LAYOUT
def read_flat(text):
    """Transistors, capacitor devices and parasitic capacitors of Magic's flat netlist."""
    transistors, devices, parasitics = [], [], []
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head.startswith("."):
            if head in (".end", ".ends", ".subckt", ".option", ".options"):
                continue
            raise NetlistError(f"unexpected control line: {line!r}")
        if head.startswith("x"):
            nodes, model, parameters = split_instance(tokens)
            if "fet" in model:
                if len(nodes) != 4:
                    raise NetlistError(f"transistor without four nodes: {line!r}")
                if "m" in parameters and value(parameters["m"]) != 1:
                    raise NetlistError(f"multiplied device in an unmerged extraction: {line!r}")
                transistors.append((nodes, model, {k: value(v) for k, v in parameters.items()}))
            else:
                devices.append((nodes, model, parameters))
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"capacitor line not of the form C a b value: {line!r}")
            parasitics.append((tokens[1].lower(), tokens[2].lower(), value(tokens[3])))
        else:
            raise NetlistError(f"unexpected element: {line!r}")
    if not transistors and not devices:
        raise NetlistError("no devices in the extraction")
    return transistors, devices, parasitics


def merge(transistors):
    """One device per set of parallel fingers of equal size: w and nf summed, areas summed per net."""
    groups = collections.OrderedDict()
    for (drain, gate, source, bulk), model, p in transistors:
        key = (model, gate, bulk, frozenset((drain, source)), round(p["w"], 6), round(p["l"], 6))
        group = groups.setdefault(key, {"drain": drain, "source": source, "area": collections.Counter(),
                                        "perimeter": collections.Counter(), "count": 0})
        group["count"] += 1
        group["area"][drain] += p.get("ad", 0.0)
        group["area"][source] += p.get("as", 0.0)
        # The kit's models (BSIM4, permod = 1) take the gate edge out of each perimeter and floor
        # the rest at zero, and Magic puts a node's whole perimeter on one finger. The sum keeps
        # the sidewall that the fingers had one by one, and the model takes the merged gate edge
        # out again.
        group["perimeter"][drain] += max(p.get("pd", 0.0) - p["w"], 0.0)
        group["perimeter"][source] += max(p.get("ps", 0.0) - p["w"], 0.0)
    merged = []
    for (model, gate, bulk, _, w, l), group in groups.items():
        drain, source = group["drain"], group["source"]
        # A finger with drain and source on one net puts both areas on that net.
        share = 0.5 if drain == source else 1.0
        merged.append({
            "nodes": (drain, gate, source, bulk), "model": model, "nf": group["count"],
            "w": w * group["count"], "l": l,
            "ad": group["area"][drain] * share, "as": group["area"][source] * share,
            "pd": group["perimeter"][drain] * share + w * group["count"],
            "ps": group["perimeter"][source] * share + w * group["count"],
        })
    return merged


def write(cell, ports, names, merged, devices, parasitics, out):
    lines = [f"* {cell}, extracted by Magic (capacitance only), parallel fingers merged by tools/merge_fingers.py",
             f".subckt {cell} {' '.join(ports)}"]
    for index, device in enumerate(merged):
        nodes = " ".join(names[n] for n in device["nodes"])
        lines.append(f"xm{index} {nodes} {device['model']} w={device['w']:.6g} l={device['l']:.6g} nf={device['nf']}"
                     f" ad={device['ad']:.6g} as={device['as']:.6g} pd={device['pd']:.6g} ps={device['ps']:.6g}")
    for index, (nodes, model, parameters) in enumerate(devices):
        words = " ".join(f"{k}={v}" for k, v in parameters.items())
        lines.append(f"xc{index} {' '.join(names[n] for n in nodes)} {model} {words}")
    summed = collections.Counter()
    for a, b, farads in parasitics:
        a, b = sorted((names[a], names[b]))
        if a != b:
            summed[(a, b)] += farads
    for index, ((a, b), farads) in enumerate(sorted(summed.items())):
        lines.append(f"cw{index} {a} {b} {farads:.6g}")
    lines.append(f".ends {cell}")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("flat")
    parser.add_argument("cell")
    parser.add_argument("schematic", nargs="+")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    cell = args.cell.lower()
    try:
        with open(args.flat) as handle:
            transistors, devices, parasitics = read_flat(handle.read())
        ports, own, inner = schematic_nets(read_schematic(args.schematic), cell)
        layout_nets = set()
        for nodes, _, _ in transistors + devices:
            layout_nets.update(nodes)
        for a, b, _ in parasitics:
            layout_nets.update((a, b))
        missing = [port for port in ports if port not in layout_nets]
        if missing:
            raise NetlistError(f"ports with no labelled net in the layout: {' '.join(missing)}")
        names = net_names(layout_nets, own, inner)
        merged = merge(transistors)
        write(cell, ports, names, merged, devices, parasitics, args.out)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"{cell}: {len(transistors)} fingers merged into {len(merged)} transistors, "
          f"{len(devices)} capacitor devices, {len(parasitics)} parasitic capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
