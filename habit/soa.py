# ==============================================================================
# soa.py  Overstress count of the soa bench log
# ==============================================================================

import os
import re
import sys
from dataclasses import dataclass

STATES        = ("idle", "write", "read")
BULK_VOLTAGES = ("Vdb", "Vsb")
TICK          = ("xtick", "Vgs")
MIN_PASSES    = 5
WORST_SHOWN   = 5
LOG_NAME      = "run.log"

NUMBER  = r"[-+]?(?:inf|(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WARNING = re.compile(
    r"^OSDI\(debug\) (?P<path>\S+): PSP103VA: "
    rf"(?P<quantity>V(?:gs|gd|ds|gb|sb|db))=(?P<value>{NUMBER}) "
    rf"has exceeded (?P=quantity)_max=(?P<limit>{NUMBER})\s*$")
MARKER  = re.compile(r"^soa_(?P<kind>begin|end|reached) state=(?P<state>\w+)\s*$")
DEVICE  = re.compile(r"^n?sg13_(?P<kind>lv|hv)_[np]mos$")


class SoaError(Exception):
    pass


@dataclass
class Exceedance:
    instance: str
    kind:     str
    quantity: str
    value:    float
    limit:    float

    @property
    def key(self):
        return (self.instance, self.quantity)

    @property
    def excess(self):
        return abs(self.value) - self.limit

    @property
    def bulk_card(self):
        return self.kind == "hv" and self.quantity in BULK_VOLTAGES


@dataclass
class State:
    passes:  int
    settled: dict
    dropped: int


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_warning(line, number):
    """Exceedance of one PSP safe-operating-area line."""
    match = WARNING.match(line)
    if not match:
        raise SoaError(f"line {number}: cannot parse warning: {line.strip()}")

    parts = match["path"].split(".")
    device = DEVICE.match(parts[-1])
    if len(parts) < 3 or parts[0] != "n" or not device:
        raise SoaError(f"line {number}: unknown device path {match['path']}")

    value = float(match["value"])
    limit = float(match["limit"])
    if abs(value) <= limit:
        raise SoaError(f"line {number}: {match['quantity']}={match['value']} "
                       f"lies within its own limit {match['limit']}")
    return Exceedance(".".join(parts[1:-1]), device["kind"], match["quantity"], value, limit)


def settle(name, lines):
    """Exceedances present in at least half of a state's model evaluations.

    Each resume of a paused transient starts with one or two Newton iterates far
    from the solution, so an exceedance seen in only a few evaluations is an
    iterate and not the state. A settled exceedance keeps its last value.
    """
    passes = sum(1 for item in lines if item.key == TICK)
    if passes < MIN_PASSES:
        raise SoaError(f"state {name} holds {passes} model evaluations "
                       f"({TICK[0]} {TICK[1]} lines), fewer than {MIN_PASSES}")

    counts = {}
    last = {}
    for item in lines:
        if item.instance == TICK[0]:
            continue
        counts[item.key] = counts.get(item.key, 0) + 1
        last[item.key] = item

    settled = {key: item for key, item in last.items() if 2 * counts[key] >= passes}
    return State(passes, settled, len(last) - len(settled))


def read_states(path):
    """Settled exceedances of each state, from the lines between its markers."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SoaError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    reached = set()
    current = None
    for number, line in enumerate(lines, 1):
        marker = MARKER.match(line)
        if marker:
            kind, state = marker["kind"], marker["state"]
            if state not in STATES:
                raise SoaError(f"line {number}: unknown state {state}")
            if kind == "reached":
                reached.add(state)
            elif kind == "begin":
                if current is not None:
                    raise SoaError(f"line {number}: state {state} begins inside state {current}")
                if state in found:
                    raise SoaError(f"line {number}: state {state} begins a second time")
                found[state] = []
                current = state
            else:
                if current != state:
                    raise SoaError(f"line {number}: end of state {state} without its begin")
                current = None
            continue

        if line.startswith("soa_"):
            raise SoaError(f"line {number}: cannot parse marker: {line.strip()}")

        # Every warning must parse, in or out of a state, so that a change of
        # format cannot hide exceedances.
        if "has exceeded" in line or (current is not None and line.startswith("OSDI(")):
            exceedance = parse_warning(line, number)
            if current is not None:
                found[current].append(exceedance)

    if current is not None:
        raise SoaError(f"state {current} has no end marker: the run stopped inside it")
    for state in STATES:
        if state not in found:
            raise SoaError(f"state {state} has no begin marker: it did not run")
        if state not in reached:
            raise SoaError(f"state {state} was not reached: its levels were off in the deck")
    return {state: settle(state, found[state]) for state in STATES}


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def split(exceedances):
    """Keys of true overstress and of hv bulk limits, as two sets."""
    overstress = {item.key for item in exceedances if not item.bulk_card}
    bulk = {item.key for item in exceedances if item.bulk_card}
    return overstress, bulk


def figures(states):
    """Figures in print order, totals over all states first."""
    every = [item for state in STATES for item in states[state].settled.values()]
    overstress, bulk = split(every)
    result = [("dc_overstress", len(overstress)), ("hv_bulk_cards", len(bulk))]
    for state in STATES:
        overstress, bulk = split(states[state].settled.values())
        result.append((f"dc_overstress_{state}", len(overstress)))
        result.append((f"hv_bulk_cards_{state}", len(bulk)))
    return result


def worst(states, bulk_card, count=WORST_SHOWN):
    """Largest excesses of one class over all states, as (state, exceedance)."""
    items = [(state, item) for state in STATES for item in states[state].settled.values()
             if item.bulk_card == bulk_card]
    items.sort(key=lambda pair: (-pair[1].excess, pair[1].key, STATES.index(pair[0])))
    return items[:count]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise SoaError("SIGNOFF_DIR is not set")
        states = read_states(os.path.join(directory, LOG_NAME))
    except SoaError as error:
        print(f"habit.soa: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures(states):
        print(f"{name} = {value}")

    for state in STATES:
        print(f"habit.soa: {state}: {states[state].passes} evaluations, "
              f"{states[state].dropped} Newton excursions dropped", file=sys.stderr)
    for bulk_card in (False, True):
        for state, item in worst(states, bulk_card):
            label = "hv bulk card" if bulk_card else item.kind
            print(f"habit.soa: {state:5s} {item.instance} {label} "
                  f"{item.quantity}={item.value:g} over {item.limit:g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
