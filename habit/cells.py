# ==============================================================================
# cells.py  Connectivity check of the cell netlists
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VSS", "VDD18", "VRD", "VBB", "VPP", "VREF")
GROUND   = "0"

# fixed terminal counts by device letter; X takes every word before its model
TERMINALS = {"M": 4, "R": 2, "C": 2, "V": 2, "I": 2}
MIN_WORDS = {"M": 6, "R": 4, "C": 4, "V": 3, "I": 3}

# cards that carry no connection inside a .subckt
INERT_CARDS = (".param", ".model")


class CellError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    path: str
    line: int
    devices: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(path):
    """Cards of a SPICE file as (first line number, text), comments removed."""
    try:
        with open(path, encoding="utf-8") as handle:
            raw_lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise CellError(f"cannot read cell file {path}: {reason}") from None

    cards = []
    for number, raw in enumerate(raw_lines, start=1):
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise CellError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:])
        else:
            cards.append((number, text))

    # key = value written with spaces is one parameter word
    return [(number, re.sub(r"\s*=\s*", "=", text)) for number, text in cards]


def device(words, where):
    name = words[0]
    letter = name[0].upper()

    if letter == "X":
        body = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            body.append(word)
        if len(body) < 2:
            raise CellError(f"{where}: {name} needs nets and a model or subcircuit name")
        return body[:-1], body[-1]

    if letter not in TERMINALS:
        raise CellError(f"{where}: device {name}: letter {letter} is not handled")
    if len(words) < MIN_WORDS[letter]:
        raise CellError(f"{where}: {name} has too few words for a {letter} device")
    count = TERMINALS[letter]
    nets = words[1:1 + count]
    model = words[1 + count] if len(words) > 1 + count else ""
    if any("=" in net for net in nets):
        raise CellError(f"{where}: {name} has a parameter in place of a net")
    return nets, model


def read_cells(path):
    """Every .subckt of a cell file, in file order, keyed by lower-case name."""
    subckts = {}
    current = None

    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        card = words[0].lower()

        if card == ".subckt":
            if current is not None:
                raise CellError(f"{where}: .subckt inside {current.name}, nesting is not handled")
            if len(words) < 2:
                raise CellError(f"{where}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = Subckt(words[1], ports, str(path), number)
            if current.name.lower() in subckts:
                raise CellError(f"{where}: {current.name} is defined twice")
            continue

        if card == ".ends":
            if current is None:
                raise CellError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise CellError(f"{where}: .ends {words[1]} closes {current.name}")
            subckts[current.name.lower()] = current
            current = None
            continue

        if card == ".end" and current is None:
            break

        if current is None:
            raise CellError(f"{where}: '{words[0]}' outside a .subckt")
        if card.startswith("."):
            if card in INERT_CARDS:
                continue
            raise CellError(f"{where}: card {words[0]} inside {current.name} is not handled")

        nets, model = device(words, where)
        current.devices.append(Device(words[0], nets, model, number))

    if current is not None:
        raise CellError(f"{path}: {current.name} (line {current.line}) has no .ends")
    if not subckts:
        raise CellError(f"{path}: no .subckt found")
    return subckts


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def faults(subckt, known=None):
    """Connectivity faults of one subcircuit as messages; known maps names to
    subcircuits whose instances must connect every port."""
    found = []
    ports = {port.upper() for port in subckt.ports}
    spelled = {port.upper(): port for port in subckt.ports}
    count = {port: 0 for port in ports}
    first = {}

    for part in subckt.devices:
        for net in part.nets:
            key = net.upper()
            spelled.setdefault(key, net)
            first.setdefault(key, part.name)
            count[key] = count.get(key, 0) + 1
            if key in SUPPLIES and key not in ports:
                found.append(f"{subckt.name}: supply {net} of {part.name} is not a port")

        if known and part.model.lower() in known:
            target = known[part.model.lower()]
            if len(part.nets) != len(target.ports):
                found.append(f"{subckt.name}: {part.name} connects {len(part.nets)} nets to "
                             f"{target.name}, which has {len(target.ports)} ports")

    for key, uses in count.items():
        if key == GROUND:
            continue
        if key in ports and uses == 0:
            found.append(f"{subckt.name}: port {spelled[key]} is used by no device")
        elif key not in ports and uses == 1:
            found.append(f"{subckt.name}: net {spelled[key]} has a single connection "
                         f"({first[key]})")
    return found


def check(paths):
    """Faults of every subcircuit in the given files, instances checked across them."""
    known = {}
    for path in paths:
        for name, subckt in read_cells(path).items():
            if name in known:
                raise CellError(f"{path}: {subckt.name} is also defined in {known[name].path}")
            known[name] = subckt
    return [message for subckt in known.values() for message in faults(subckt, known)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habit.cells",
                                     description="Check the connectivity of SPICE cell files.")
    parser.add_argument("files", nargs="+", help="SPICE files holding .subckt definitions")
    args = parser.parse_args(argv)

    try:
        found = check(args.files)
    except CellError as error:
        print(f"habit.cells: error: {error}", file=sys.stderr)
        return 2
    for message in found:
        print(message)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
