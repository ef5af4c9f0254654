# ==============================================================================
# netlist.py  Yosys JSON to SPICE on the kit's standard cells
# ==============================================================================

import argparse
import json
import os
import re
import sys

SUPPLIES  = ("VDD", "VSS")
RAILS     = {"0": "VSS", "1": "VDD"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}") from None


def read_subckts(path):
    """Pin order of every .subckt in a SPICE file, keyed by lower-case name."""
    lines = []
    for raw in read_text(path, "cell file").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subckts = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        pins = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            pins.append(word)
        subckts[words[1].lower()] = pins

    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return subckts


def subckt_texts(path):
    """Text of every .subckt in a SPICE file, from its .subckt line to its .ends, by lower-case name."""
    texts, name, lines = {}, None, []
    for raw in read_text(path, "cell file").splitlines():
        words = raw.split()
        if name is None:
            if len(words) > 1 and words[0].lower() == ".subckt":
                name, lines = words[1].lower(), [raw]
            continue
        lines.append(raw)
        if words and words[0].lower() == ".ends":
            texts[name] = "\n".join(lines)
            name = None
    if name is not None:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    return texts


def instance_models(text):
    """Lower-case subcircuit names that the X lines of a SPICE text instantiate."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    models = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
        if len(words) > 1 and words[0][0] in "xX":
            models.add(words[-1].lower())
    return models


def read_module(path, top):
    text = read_text(path, "netlist")
    try:
        design = json.loads(text)
        modules = design["modules"]
    except (json.JSONDecodeError, TypeError, KeyError) as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({error})") from None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: 'modules' is not an object")

    if top is None:
        tops = [name for name, module in modules.items() if is_top(module)]
        if len(tops) != 1:
            raise NetlistError(f"{path}: {len(tops)} top modules, name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")

    module = modules[top]
    if not isinstance(module, dict):
        raise NetlistError(f"{path}: module {top} is not an object")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: '{key}' of {top} is not an object")
    return top, module


def is_top(module):
    value = module.get("attributes", {}).get("top", 0)
    try:
        return int(value, 2) != 0 if isinstance(value, str) else bool(value)
    except ValueError:
        return False


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]+", "_", name.lstrip("\\")).strip("_") or "n"


def bit_names(name, width, offset=0, upto=False):
    if width == 1 and offset == 0:
        return [name]
    indices = range(width)
    return [f"{name}{offset + (width - 1 - i if upto else i)}" for i in indices]


class NetNames:
    """SPICE node names for Yosys bits, unique without regard to case."""

    def __init__(self):
        self.by_bit = {}
        self.taken = {supply.lower() for supply in SUPPLIES}

    def claim(self, name):
        base, count = name, 1
        while name.lower() in self.taken:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        return name

    def node(self, bit, context):
        if isinstance(bit, str):
            if bit in RAILS:
                return RAILS[bit]
            raise NetlistError(f"{context}: constant '{bit}' has no rail, tie it in synthesis")
        if bit not in self.by_bit:
            self.by_bit[bit] = self.claim(f"n{bit}")
        return self.by_bit[bit]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def port_nodes(top, module, names):
    ports = []
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits", [])
        for bit, label in zip(bits, bit_names(spice_name(port), len(bits))):
            if isinstance(bit, str):
                raise NetlistError(f"{top}: port {label} is tied to constant '{bit}', "
                                   "buffer it with a tie cell in synthesis")
            if bit in names.by_bit:
                raise NetlistError(f"{top}: ports {names.by_bit[bit]} and {label} are one net, "
                                   "buffer one of them in synthesis")
            if label.lower() in names.taken:
                raise NetlistError(f"{top}: port {label} clashes with another port or a supply")
            names.by_bit[bit] = names.claim(label)
            ports.append((names.by_bit[bit], info.get("direction"), bit))
    return ports


def name_internal_nets(module, names):
    for netname, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        labels = bit_names(spice_name(netname), len(bits),
                           info.get("offset", 0), bool(info.get("upto", 0)))
        for bit, label in zip(bits, labels):
            if not isinstance(bit, str) and bit not in names.by_bit:
                names.by_bit[bit] = names.claim(label)


def cell_labels(module):
    """Instance name of every cell, X and a running number for hidden names."""
    labels, used, hidden = {}, set(), 0
    for cell, info in module.get("cells", {}).items():
        if info.get("hide_name"):
            hidden += 1
            label = f"U{hidden}"
        else:
            label = spice_name(cell)
        label = "X" + label
        while label.lower() in used:
            label += "_"
        used.add(label.lower())
        labels[cell] = label
    return labels


def instances(top, module, subckts, names, keep=None):
    """Instance lines of the cells in keep (default: all), after checking every cell."""
    lines, driven = [], set()
    labels = cell_labels(module)

    for cell, info in module.get("cells", {}).items():
        kind = info.get("type", "")
        where = f"{top}: cell {cell} ({kind})"
        if kind.startswith("$"):
            raise NetlistError(f"{where} is not mapped to the kit")
        pins = subckts.get(kind.lower())
        if pins is None:
            raise NetlistError(f"{where} is not defined in the cell file")

        connections = info.get("connections", {})
        known = {pin.upper(): pin for pin in pins}
        for pin in connections:
            if pin.upper() not in known:
                raise NetlistError(f"{where}: pin {pin} is not a pin of the cell")
            if pin.upper() in SUPPLIES:
                raise NetlistError(f"{where}: supply pin {pin} is wired in the netlist")

        nodes = []
        wired = {pin.upper(): pin for pin in connections}
        for pin in pins:
            if pin.upper() in SUPPLIES:
                nodes.append(pin.upper())
                continue
            if pin.upper() not in wired:
                raise NetlistError(f"{where}: pin {pin} is left unconnected")
            bits = connections[wired[pin.upper()]]
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} has {len(bits)} bits")
            direction = info.get("port_directions", {}).get(wired[pin.upper()])
            if direction is None:
                raise NetlistError(f"{where}: pin {pin} has no direction, read the Liberty first")
            if direction == "output":
                if isinstance(bits[0], str):
                    raise NetlistError(f"{where}: output {pin} drives constant '{bits[0]}'")
                driven.add(bits[0])
            nodes.append(names.node(bits[0], f"{where} pin {pin}"))

        if keep is None or cell in keep:
            lines.append(" ".join([labels[cell]] + nodes + [kind]))

    return lines, driven


def wrap(words, width=88):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def convert(json_path, cells_path, top=None):
    """SPICE text of one Yosys module on the kit's cells."""
    subckts = read_subckts(cells_path)
    top, module = read_module(json_path, top)

    names = NetNames()
    try:
        ports = port_nodes(top, module, names)
        name_internal_nets(module, names)
        body, driven = instances(top, module, subckts, names)
    except (AttributeError, TypeError, ValueError) as error:
        raise NetlistError(f"{json_path}: malformed module {top} ({error})") from None

    for node, direction, bit in ports:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"{top}: output {node} has no driver")

    header = wrap([".subckt", top] + [node for node, _, _ in ports] + list(SUPPLIES))
    text = [f"* {top} on standard cells, written by habit.netlist", ""]
    text += header + body + [f".ends {top}", ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habit.netlist",
                                     description="Write a Yosys netlist as a SPICE subcircuit.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--top", help="module to write (default: the top module)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and --cells is not given")
            cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        text = convert(args.json, cells, args.top)
        try:
            with open(args.output, "w", encoding="utf-8") as handle:
                handle.write(text)
        except OSError as error:
            raise NetlistError(f"cannot write {args.output}: {error.strerror}") from None
    except NetlistError as error:
        print(f"habit.netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
