# ==============================================================================
# mixed.py  Control logic with XSPICE flip-flops and latches
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass, field

from habit import netlist
from habit.netlist import NetlistError

SUFFIX     = "_mixed"
CLOCK_PINS = ("CLK", "GATE", "GATE_N")
STAGE      = "sg13g2_inv_1"
LOAD       = "cparasitic"
STAGES_PS  = 27.0       # bridge ramp to its middle and output stage, at tt
EDGE_PS    = 30.0       # bridge ramp into an output stage
LEAST_PS   = 1.0        # XSPICE delays must be positive

# CLK to Q of sg13g2_dfrbpq_1 in the kit's slow (1.08 V, 125 C) and fast
# (1.32 V, -40 C) Liberty against the typical one, taken at the corner of the
# same supply
SPEED = "{(vdd < 1.14) ? 1.55 : ((vdd > 1.26) ? 0.68 : 1)}"


@dataclass(frozen=True)
class Digital:
    """XSPICE model of a kit cell.

    inputs lists the model's input ports in order, each a (pin, inverted)
    pair or None for a port left open. rise and fall are the delays of the
    main arc in ps, data those of a latch's data arc, and loads the input
    capacitance of each pin in fF.
    """
    model:  str
    inputs: tuple
    output: str
    rise:   float
    fall:   float
    loads:  dict = field(default_factory=dict)
    reset:  float = 0.0
    data:   tuple = ()

    @property
    def sequential(self):
        return self.model in ("d_dff", "d_dlatch")


# Delays and pin capacitances from the kit's typical Liberty
# (sg13g2_stdcell_typ_1p20V_25C) at 18.6 ps input slew and 1 fF load
CELLS = {
    "sg13g2_dfrbpq_1": Digital("d_dff", (("D", False), ("CLK", False), None, ("RESET_B", True)), "Q",
                               rise=156.3, fall=154.3, reset=221.5,
                               loads={"CLK": 2.770, "D": 1.420, "RESET_B": 5.087}),
    # main arc from GATE_N falling, data arc while open
    "sg13g2_dllrq_1":  Digital("d_dlatch", (("D", False), ("GATE_N", True), None, ("RESET_B", True)), "Q",
                               rise=208.6, fall=157.5, reset=65.9, data=(186.1, 164.1),
                               loads={"D": 2.039, "GATE_N": 2.171, "RESET_B": 2.985}),
    "sg13g2_and2_1":   Digital("d_and", (("A", False), ("B", False)), "X",
                               rise=68.5, fall=58.9, loads={"A": 2.543, "B": 2.536}),
    "sg13g2_inv_1":    Digital("d_inverter", (("A", False),), "Y",
                               rise=20.6, fall=19.9, loads={"A": 2.867}),
}


# ------------------------------------------------------------------------------
# Partition
# ------------------------------------------------------------------------------

def is_sequential(pins):
    return any(pin.upper() in CLOCK_PINS for pin in pins)


def output_bits(info):
    return [bits[0] for pin, bits in info.get("connections", {}).items()
            if info.get("port_directions", {}).get(pin) == "output"]


def partition(top, module, subckts):
    """Cells that run as XSPICE models.

    Every flip-flop and latch does. A gate does when it has a model and all
    its loads do, so every gate that drives a kit cell or a port stays
    transistors.
    """
    cells = module.get("cells", {})
    digital = set()
    for cell, info in cells.items():
        kind = info.get("type", "")
        if is_sequential(subckts.get(kind.lower(), [])):
            if kind.lower() not in CELLS:
                raise NetlistError(f"{top}: cell {cell} ({kind}) is a flip-flop or latch "
                                   "without a digital model")
            digital.add(cell)

    loads = {}
    for cell, info in cells.items():
        for pin, bits in info.get("connections", {}).items():
            if info.get("port_directions", {}).get(pin) == "input":
                loads.setdefault(bits[0], set()).add(cell)
    ports = {bit for info in module.get("ports", {}).values()
             if info.get("direction") == "output" for bit in info.get("bits", [])}

    for _ in range(len(cells)):
        added = set()
        for cell, info in cells.items():
            kind = info.get("type", "").lower()
            if cell in digital or kind not in CELLS or CELLS[kind].sequential:
                continue
            if all(bit not in ports and loads.get(bit) and loads[bit] <= digital
                   for bit in output_bits(info)):
                added.add(cell)
        if not added:
            break
        digital |= added
    return digital


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

def ps(value):
    return f"{max(value, LEAST_PS):.1f}p"


def scaled(value):
    if value <= LEAST_PS:
        return ps(LEAST_PS)
    return f"{{speed*{value * 1e-12:.4g}}}"


def model_card(kind):
    """XSPICE model of one kit cell kind.

    A flip-flop or latch drives its analog loads from Nout through a bridge
    and an inverter. Each of its arcs takes the mean of the Liberty rise and
    fall less those stages, for one edge time in both directions: each
    distinct edge is a breakpoint, after which ngspice restarts at a short
    step. Gates between models keep their Liberty rise and fall. The input
    loads sit on the analog side, so the models carry none.
    """
    cell = CELLS[kind]
    if cell.sequential:
        def arc(rise, fall):
            return scaled((rise + fall) / 2 - STAGES_PS - LEAST_PS)
        params = {"rise_delay": ps(LEAST_PS), "fall_delay": ps(LEAST_PS)}
        reset = scaled(cell.reset - STAGES_PS - LEAST_PS)
        if cell.model == "d_dff":
            params.update(clk_delay=arc(cell.rise, cell.fall), set_delay=reset, reset_delay=reset, ic="0",
                          data_load="0", clk_load="0", set_load="0", reset_load="0")
        else:
            params.update(data_delay=arc(*cell.data), enable_delay=arc(cell.rise, cell.fall),
                          set_delay=reset, reset_delay=reset, ic="0",
                          data_load="0", enable_load="0", set_load="0", reset_load="0")
    else:
        params = {"rise_delay": scaled(cell.rise), "fall_delay": scaled(cell.fall), "input_load": "0"}
    words = [f"{key}={value}" for key, value in params.items()]
    words[0] = f".model {kind}_logic {cell.model}({words[0]}"
    words[-1] += ")"
    return netlist.wrap(words)


def bridge_cards():
    return [f".model stage_sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}}",
            f"+ rise_delay={ps(LEAST_PS)} fall_delay={ps(LEAST_PS)})",
            f".model stage_drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}}",
            f"+ input_load=0 t_rise={ps(EDGE_PS)} t_fall={ps(EDGE_PS)})"]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def stage_line(label, pins, output, input_):
    nodes = [pin.upper() if pin.upper() in netlist.SUPPLIES else output if pin.upper() == "Y" else input_
             for pin in pins]
    return " ".join([label] + nodes + [STAGE])


def inverted(node, invert):
    if not invert:
        return node
    return node[1:] if node.startswith("~") else "~" + node


class Mixed:
    """The lines of one module with its digital cells in XSPICE."""

    def __init__(self, top, module, subckts, names, digital):
        self.top, self.module, self.subckts, self.names = top, module, subckts, names
        self.digital = digital
        self.cells = module.get("cells", {})
        self.drivers, self.digital_loads, self.analog_loads = {}, {}, {}
        for cell, info in self.cells.items():
            for pin, bits in info.get("connections", {}).items():
                if info.get("port_directions", {}).get(pin) == "output":
                    self.drivers[bits[0]] = cell
                elif cell in digital:
                    self.digital_loads.setdefault(bits[0], []).append((cell, pin.upper()))
                else:
                    self.analog_loads.setdefault(bits[0], []).append((cell, pin.upper()))
        for info in module.get("ports", {}).values():
            if info.get("direction") == "output":
                for bit in info.get("bits", []):
                    self.analog_loads.setdefault(bit, []).append((None, None))

    def net(self, bit):
        return self.names.node(bit, f"{self.top}: net")

    def digital_node(self, bit, suffix):
        return self.names.claim(f"{self.net(bit)}_{suffix}")

    def sources(self):
        """Digital node of every bit that a digital cell reads, with the lines that make it.

        A net from the analog side keeps the load of the pins that it lost, as
        a kit capacitor of their Liberty capacitance, and a bridge reads it.
        Kit inverters in that place cost a tenth more Newton iterations
        (design notes, 6.10).
        """
        nodes, loads, ties = {}, [], []
        for bit in self.digital_loads:
            if isinstance(bit, str):
                level = {"VDD": "high", "VSS": "low"}[self.net(bit)]
                nodes[bit] = f"tie_{level}"
                line = f"Atie_{level} [{self.net(bit)}] [tie_{level}] stage_sense"
                if line not in ties:
                    ties.append(line)
            elif self.drivers.get(bit) in self.digital:
                nodes[bit] = self.digital_node(bit, "logic")
            else:
                load = sum(CELLS[self.cells[cell]["type"].lower()].loads[pin]
                           for cell, pin in self.digital_loads[bit])
                net = self.net(bit)
                sensed = self.digital_node(bit, "sensed")
                loads.append(f"X{net}_load {net} VSS {LOAD} c={load:.2f}f")
                loads.append(f"A{net}_sense [{net}] [{sensed}] stage_sense")
                nodes[bit] = sensed
        return nodes, loads + ties

    def lines(self, labels):
        nodes, loads = self.sources()
        logic, outputs, kinds = [], [], set()
        for cell, info in self.cells.items():
            if cell not in self.digital:
                continue
            kind = info["type"].lower()
            model = CELLS[kind]
            kinds.add(kind)
            label = "A" + labels[cell][1:]
            connections = {pin.upper(): bits for pin, bits in info["connections"].items()}

            inputs = []
            for port in model.inputs:
                if port is None:
                    inputs.append("NULL")
                else:
                    pin, invert = port
                    inputs.append(inverted(nodes[connections[pin][0]], invert))

            bit = connections[model.output][0]
            true = nodes.get(bit, "NULL") if bit in self.digital_loads else "NULL"
            if model.sequential:
                inverse = self.digital_node(bit, "inverse") if bit in self.analog_loads else "NULL"
                logic.append(" ".join([label] + inputs + [true, inverse, f"{kind}_logic"]))
                if inverse != "NULL":
                    drive = self.digital_node(bit, "drive")
                    outputs.append(f"{label}_bridge [{inverse}] [{drive}] stage_drive")
                    outputs.append(stage_line(f"X{labels[cell][1:]}_output", self.subckts[STAGE],
                                              self.net(bit), drive))
            elif len(inputs) == 1:
                logic.append(" ".join([label, inputs[0], true, f"{kind}_logic"]))
            else:
                logic.append(" ".join([label, "[" + " ".join(inputs) + "]", true, f"{kind}_logic"]))

        text = []
        if loads:
            text += ["", "* input loads of the replaced pins, and the bridges that read them"] + loads
        text += ["", "* flip-flops, latches and the gates between them"] + logic
        if outputs:
            text += ["", "* output stages, the inverter that drives each replaced cell's Q"] + outputs
        cards = [line for kind in sorted(kinds) for line in model_card(kind)]
        return text, cards + bridge_cards()


def convert(json_path, cells_path, top=None):
    """SPICE text of one Yosys module with its flip-flops and latches in XSPICE."""
    subckts = netlist.read_subckts(cells_path)
    top, module = netlist.read_module(json_path, top)
    if STAGE not in subckts:
        raise NetlistError(f"{cells_path}: no {STAGE} for the output stages")

    names = netlist.NetNames()
    try:
        ports = netlist.port_nodes(top, module, names)
        netlist.name_internal_nets(module, names)
        digital = partition(top, module, subckts)
        kept = set(module.get("cells", {})) - digital
        transistors, driven = netlist.instances(top, module, subckts, names, keep=kept)
        body, cards = Mixed(top, module, subckts, names, digital).lines(netlist.cell_labels(module))
    except (AttributeError, TypeError, ValueError, KeyError) as error:
        raise NetlistError(f"{json_path}: malformed module {top} ({error})") from None

    for node, direction, bit in ports:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"{top}: output {node} has no driver")

    name = top + SUFFIX
    header = netlist.wrap([".subckt", name] + [node for node, _, _ in ports] + list(netlist.SUPPLIES))
    text = [f"* {name}: {top} with XSPICE flip-flops and latches, written by habit.mixed", ""]
    text += header + ["", "* kit cells"] + transistors + body
    text += ["", "* models, with their delays scaled to the corner's supply", f".param speed = {SPEED}"] + cards
    text += [f".ends {name}", ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def macro(text, name="habit_macro", control="habit_ctrl"):
    """The macro netlist as NAME_mixed, with its control logic on CONTROL_mixed."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise NetlistError(f"{len(heads)} definitions of {name}")
    ends = [index for index, line in enumerate(lines) if index > heads[0] and line.split()[:1] == [".ends"]]
    if not ends:
        raise NetlistError(f"{name} has no .ends")

    body = range(heads[0] + 1, ends[0])
    starts = [index for index in body if lines[index].split()[:1] == ["XCTRL"]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} XCTRL instances in {name}")
    last = starts[0]
    while last + 1 < ends[0] and lines[last + 1].startswith("+"):
        last += 1
    words = lines[last].split()
    if words[-1] != control:
        raise NetlistError(f"XCTRL of {name} is a {words[-1]}, not a {control}")

    lines[heads[0]] = lines[heads[0]].replace(name, name + SUFFIX, 1)
    lines[ends[0]] = f".ends {name}{SUFFIX}"
    lines[last] = lines[last][:lines[last].rindex(control)] + control + SUFFIX
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(path, text):
    try:
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
    except OSError as error:
        raise NetlistError(f"cannot write {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habit.mixed",
                                     description="Write the control logic and the macro with XSPICE "
                                                 "flip-flops and latches.")
    commands = parser.add_subparsers(dest="command", required=True)
    logic = commands.add_parser("logic", help="Yosys JSON netlist to a mixed subcircuit")
    logic.add_argument("json")
    logic.add_argument("-o", "--output", required=True)
    logic.add_argument("--cells", help="kit standard-cell SPICE (default: from PDK_ROOT)")
    logic.add_argument("--top", help="module to write (default: the top module)")
    whole = commands.add_parser("macro", help="macro netlist with its control logic on the mixed one")
    whole.add_argument("spice")
    whole.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "logic":
            cells = args.cells
            if cells is None:
                if not os.environ.get("PDK_ROOT"):
                    raise NetlistError("PDK_ROOT is not set and --cells is not given")
                cells = os.path.join(os.environ["PDK_ROOT"], netlist.KIT_CELLS)
            text = convert(args.json, cells, args.top)
        else:
            text = macro(netlist.read_text(args.spice, "macro netlist"))
        write(args.output, text)
    except NetlistError as error:
        print(f"habit.mixed: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
