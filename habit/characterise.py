# ==============================================================================
# characterise.py  Cell, regulator and sense characterisation decks
# ==============================================================================

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from habit import state

ROOT  = Path(__file__).resolve().parent.parent
CODES = range(8)

VOLTAGE_STEP   = 0.01
OVERDRIVE      = 0.2
MISMATCH_COPIES = 64
REFERENCE_COPIES = 32

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    vdd18:   float
    vrd:     float
    vref:    float
    vbb:     float
    temp:    float
    seed:    int


def corner_from_environment(environ=os.environ):
    try:
        seed = environ.get("SIGNOFF_SEED") or "1"
        return Corner(name=environ["SIGNOFF_CORNER"], process=environ["SIGNOFF_PROCESS"],
                      vdd=float(environ["SIGNOFF_VDD"]), vdd18=float(environ["SIGNOFF_VDD18"]),
                      vrd=float(environ["SIGNOFF_VRD"]), vref=float(environ["SIGNOFF_VREF"]),
                      vbb=float(environ["SIGNOFF_VBB"]), temp=float(environ["SIGNOFF_TEMP"]),
                      seed=int(seed))
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"corner settings missing or garbled: {error}") from None


# ------------------------------------------------------------------------------
# Cells from the array netlist
# ------------------------------------------------------------------------------

CELL_PORTS = {"data": ("WWL", "RWL", "WBL", "RBL"), "reference": ("WWL", "RWL", "WBLR", "RBLR")}


def array_subckt(text):
    match = re.search(r"^\.subckt\s+habit_array\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CharacterisationError("the netlist has no habit_array")
    lines, current = [], ""
    for line in match.group(0).splitlines():
        if line.startswith("+"):
            current += " " + line[1:]
        else:
            if current:
                lines.append(current)
            current = line
    lines.append(current)
    return lines


def cell_devices(text, row=8, column="8"):
    """Devices and wire capacitors on one storage node of the extracted array.

    Returns the lines of a subckt with ports WWL RWL WBL RBL SN VDD VSS. Wire
    capacitors to nets outside the cell are tied to VSS, where a held line or a
    neighbour's node is an AC ground to the storage node.
    """
    node = f"xr{row}_x{'c' + column}_sn"
    reference = column == "r"
    suffix = "R" if reference else column
    rename = {f"WWL{row}": "WWL", f"RWL{row}": "RWL", f"WBL{suffix}": "WBL", f"RBL{suffix}": "RBL",
              node: "SN", "VDD": "VDD", "VSS": "VSS"}
    found = []
    for line in array_subckt(text):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0]
        if name[0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            model, nets = nets[-1], nets[:-1]
            if node not in nets:
                continue
            params = [word for word in words[1:] if "=" in word]
            found.append(" ".join([name] + [rename.get(net, "VSS") for net in nets] + [model] + params))
        elif name[0] in "Cc" and node in words[1:3]:
            found.append(" ".join([name] + [rename.get(net, "VSS") for net in words[1:3]] + words[3:]))
    models = [line.split() for line in found if line[0] in "Xx"]
    kinds = {words[-1] if "=" not in words[-1] else next(w for w in words if w.startswith("sg13") or
                                                          w.startswith("cap_")) for words in models}
    if not any("nmos" in kind for kind in kinds) or not any("pmos" in kind for kind in kinds):
        raise CharacterisationError(f"storage node {node} has no write and storage device in the netlist")
    return found


def schematic_devices(text, reference):
    name = "habit_array_refcell" if reference else "habit_array_cell"
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return None
    ports = match.group(1).split()
    rename = dict(zip(ports, ("WWL", "RWL", "WBL", "RBL", "VDD", "VSS")))
    rename["SN"] = "SN"
    found = []
    for line in match.group(2).strip().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        found.append(" ".join([words[0]] + [rename.get(net, net) for net in nets] +
                              [word for word in words[1 + len(nets):]]))
    return found


def cell_library(text):
    """habit_char_cell and habit_char_ref: one data and one reference cell."""
    lines = []
    for name, reference in (("habit_char_cell", False), ("habit_char_ref", True)):
        devices = cell_devices(text, column="r" if reference else "8") if re.search(
            r"^\.subckt\s+habit_array\s", text, re.M | re.I) and not re.search(
            r"^\.subckt\s+habit_array_cell\s", text, re.M | re.I) else schematic_devices(text, reference)
        if not devices:
            raise CharacterisationError(f"no {'reference' if reference else 'data'} cell in the netlist")
        lines.append(f".subckt {name} WWL RWL WBL RBL SN VDD VSS")
        lines += devices
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def device_line(devices, kind):
    for line in devices:
        words = line.split()
        if any(word == kind for word in words):
            params = " ".join(word for word in words if "=" in word)
            return params
    raise CharacterisationError(f"no {kind} in the cell")


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def spiceinit(directory):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(directory, name, text):
    """Run one deck in its folder and return what it printed; any error fails the run."""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    environ = dict(os.environ, SPICE_USERINIT_DIR=str(directory))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, env=environ,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|"
                                           r"doAnalyses: .*too small|no such vector", output, re.M):
        raise CharacterisationError(f"{name}: ngspice failed, see {log}")
    return result.stdout


def printed(stdout, pattern, name):
    """Numbers printed as NAME VALUE lines that match pattern; a garbled number fails."""
    values = {}
    for match in re.finditer(pattern, stdout, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CharacterisationError(f"{name}: garbled value {match.group(0)!r}") from None
    return values


def run_deck(directory, name, text):
    return printed(ngspice(directory, name, text), r"^@(\S+)\s+(\S+)\s*$", name)


def read_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"unreadable sweep {path}: {error}") from None
    if data.shape[1] != columns + 1 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"sweep {path} has {data.shape[1]} columns, {len(data)} rows")
    return data


def header(header_path, mismatch=None):
    """The run's header, or with the kit's mismatch sections for sigma decks."""
    text = Path(header_path).read_text()
    if mismatch is not None:
        text, count = re.subn(r"^(\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text,
                              flags=re.M)
        if count != 2:
            raise CharacterisationError("the header has no MOS corner sections to switch to mismatch")
        text = re.sub(r"\bseed=\d+", f"seed={mismatch}", text)
    return text


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def regulator_deck(head, netlist, corner):
    hints = "\n".join(state.regulator_hints("", state.MIDDLE_CODE))
    lines = [f"""HABIT characterisation, VPP at every code
{head}
.include {netlist}
.include {ROOT / 'cells/habit_vpp.spice'}
.include {ROOT / 'cells/habit_rowdrv.spice'}
VDD   vdd    0     {{vdd}}
VDD18 vdd18s 0     {{vdd18}}
R18   vdd18s vdd18 1
VREFS vrefs  0     {{vref}}
RREF  vrefs  vref  1k
VRD   vrd    0     {{vrd}}
VBB   vbb    0     {{vbb}}
VT0   trim0  0     0
VT1   trim1  0     0
VT2   trim2  0     {{vdd}}
XVPP  vref trim0 trim1 trim2 vpp vdd18 vdd 0 habit_vpp
XROW  {' '.join(['0'] * 32)}
+ {' '.join(f'rwl{row}' for row in range(16))}
+ {' '.join(f'wwl{row}' for row in range(16))}
+ vpp vbb vrd vdd 0 habit_rowdrv
{hints}
.control
set num_threads=1"""]
    for code in CODES:
        levels = [corner.vdd * ((code >> bit) & 1) for bit in range(3)]
        lines += [f"alter vt{bit} = {level}" for bit, level in enumerate(levels)]
        lines += ["op", f"echo @vpp{code} $&v(vpp)", f"echo @wwl{code} $&v(wwl0)", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_deck(head, library, corner, vpp):
    """Leakage, read current and capacitance of the data and reference cells."""
    middle = vpp[state.MIDDLE_CODE]
    stop = corner.vdd + OVERDRIVE
    lines = [f"""HABIT characterisation, storage-node currents and capacitance
{head}
{library}
VDD   vdd  0   {{vdd}}
VSN   sn   0   dc 0 ac 1
VSNR  sn   snr 0
VWWL  wwl  0   {middle}
VRWL  rwl  0   {{vrd}}
VWBL  wbl  0   0
VWBLR wblr 0   0
VRBL  rbl  0   {{vrd}}
VRBLR rblr 0   {{vrd}}
XD    wwl rwl wbl  rbl  sn  vdd 0 habit_char_cell
XR    wwl rwl wblr rblr snr vdd 0 habit_char_ref
.options gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""]
    for level_name, level in (("low", 0.0), ("park", corner.vrd), ("high", corner.vdd)):
        lines += [f"alter vwbl dc = {level}", f"alter vwblr dc = {level}"]
        for code in CODES:
            lines += [f"alter vwwl dc = {vpp[code]:.6f}",
                      f"dc vsn 0 {stop} {VOLTAGE_STEP}",
                      f"wrdata leak_{level_name}_{code}.dat i(vsn) i(vsnr) i(vwbl) i(vwblr)",
                      "destroy"]
    lines += [f"alter vwbl dc = {corner.vrd}", f"alter vwblr dc = {corner.vrd}",
              f"alter vwwl dc = {middle:.6f}", "alter vrwl dc = 0",
              f"dc vsn 0 {stop} {VOLTAGE_STEP}", "wrdata read.dat i(vrbl) i(vrblr)", "destroy",
              "alter vrwl dc = {vrd}".replace("{vrd}", str(corner.vrd))]
    for index, level in enumerate(np.arange(0.0, stop + 1e-9, 0.05)):
        lines += [f"alter vsn dc = {level:.3f}", "ac lin 1 1meg 1meg",
                  f"echo @cap{index}_v {level:.3f}",
                  "let cd = imag(i(vsn))", "let cr = imag(i(vsnr))",
                  f"echo @cap{index}_data $&cd", f"echo @cap{index}_ref $&cr", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(head, library, corner, vpp):
    """Written levels at every code and the coupling step of the RWL edge.

    The word line stays at VBB for 4.35 ns, as in a write at 100 MHz. A zero
    passes through the PMOS with a slow tail, so its level follows the pulse.
    """
    lines = [f"""HABIT characterisation, written levels and read coupling
{head}
{library}
VDD   vdd  0  {{vdd}}
VRD   vrd  0  {{vrd}}
VONE  one  0  {{vdd}}
VLOW  low  0  0"""]
    cells, initial = [], []
    for code in CODES:
        level = f"{vpp[code]:.6f}"
        lines.append(f"VW{code} wws{code} 0 pwl(0 {level} 1n {level} 1.15n {{vbb}} 5.5n {{vbb}} 5.65n {level})")
        lines.append(f"RW{code} wws{code} ww{code} 100")
        for value, cell, bitline in (("1", "habit_char_cell", "one"), ("0", "habit_char_cell", "low"),
                                     ("r", "habit_char_ref", "one")):
            node = f"w{code}_{value}"
            lines.append(f"RB{node} {bitline} bl{node} 200")
            lines.append(f"X{node} ww{code} vrd bl{node} vrd {node} vdd 0 {cell}")
            initial.append(f"v({node})={0 if value != '0' else corner.vdd}")
            cells.append(node)
    middle = f"{vpp[state.MIDDLE_CODE]:.6f}"
    lines.append(f"VWM wwm 0 {middle}")
    lines.append(f"VRS rws 0 pwl(0 {{vrd}} 12n {{vrd}} 12.15n 0)")
    lines.append("RRS rws rwr 50")
    couple = []
    for index, level in enumerate(np.arange(0.2, corner.vdd + OVERDRIVE + 1e-9, 0.1)):
        for name, cell in (("d", "habit_char_cell"), ("r", "habit_char_ref")):
            node = f"c{name}{index}"
            lines.append(f"X{node} wwm rwr vrd vrd {node} vdd 0 {cell}")
            initial.append(f"v({node})={level:.3f}")
            couple.append(node)
    lines.append(".ic " + " ".join(initial))
    lines += [".options gmin=1e-15", ".control", "set num_threads=1", "tran 20p 15n"]
    for node in cells:
        lines += [f"meas tran z_{node} find v({node}) at=14.9n", f"echo @{node} $&z_{node}"]
    lines += [f"meas tran x_{node} find v({node}) at=11.9n" for node in couple]
    lines += [f"meas tran y_{node} find v({node}) at=14.5n" for node in couple]
    for node in couple:
        lines.append(f"echo @before_{node} $&x_{node}")
        lines.append(f"echo @after_{node} $&y_{node}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(head, storage, write, reference, corner, vpp):
    """Threshold spread of the storage device, the write device and the reference cell."""
    low, high = vpp[0] - 0.3, vpp[7] + 0.1
    lines = [f"""HABIT characterisation, threshold spread from the kit's mismatch models
{head}
VDD  vdd 0 {{vdd}}
VSN  sn  0 0
VWWL wwl 0 {vpp[state.MIDDLE_CODE]:.6f}"""]
    for copy in range(MISMATCH_COPIES):
        lines.append(f"VN{copy} rn{copy} 0 {{vrd}}")
        lines.append(f"XN{copy} rn{copy} sn 0 0 sg13_lv_nmos {storage}")
        lines.append(f"VP{copy} sp{copy} 0 {{vdd}}")
        lines.append(f"XP{copy} 0 wwl sp{copy} vdd sg13_lv_pmos {write}")
    for copy in range(REFERENCE_COPIES):
        lines.append(f"VR{copy} rr{copy} 0 {{vrd}}")
        for finger in range(4):
            lines.append(f"XR{copy}_{finger} rr{copy} sn 0 0 sg13_lv_nmos {reference}")
    lines += [".options gmin=1e-15", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vsn 0 {corner.vdd + OVERDRIVE} {VOLTAGE_STEP / 2}",
              "wrdata storage.dat " + " ".join(f"i(vn{copy})" for copy in range(MISMATCH_COPIES)),
              "wrdata reference.dat " + " ".join(f"i(vr{copy})" for copy in range(REFERENCE_COPIES)),
              "destroy", f"dc vwwl {low:.4f} {high:.4f} 0.005",
              "wrdata write.dat " + " ".join(f"i(vp{copy})" for copy in range(MISMATCH_COPIES)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def sense_deck(head, netlist, corner, reference_current):
    """Trip point of all sixteen columns against one reference current."""
    trip = reference_current / 8
    subckts = state.sense_cells()
    thermal = state.nodesets([f"v({path}.dt)=0" for path in state.resistor_paths(subckts, "habit_sense", "xsen.")])
    hints = "\n".join(state.sense_hints("") + thermal)
    columns = range(state.COLUMNS)
    lines = [f"""HABIT characterisation, sense trip point of sixteen columns
{head}
.include {netlist}
.include {ROOT / 'cells/habit_sense.spice'}
VDD   vdd   0 {{vdd}}
VDD18 vdd18 0 {{vdd18}}
VRDS  vrds  0 {{vrd}}
RVRD  vrds  vrd 2
VRPH  rphs  0 pwl(0 0 1n 0 1.1n {{vdd}})
RRPH  rphs  rph 200
VRAMP ramp  0 pwl(0 0.5 9n 0.5 49n 1.5 89n 0.5)
IREF  rblr  0 {reference_current:.6e}
CBLR  rblr  0 20f"""]
    for column in columns:
        lines.append(f"G{column} rbl{column} 0 ramp 0 {trip:.6e}")
        lines.append(f"CB{column} rbl{column} 0 20f")
    lines.append("XSEN " + " ".join(f"rbl{column}" for column in columns) + " rblr rph")
    lines.append("+ " + " ".join(f"q{column}" for column in columns) + " vrd vdd vdd18 0 habit_sense")
    lines.append(hints)
    lines += [".options klu reltol=1e-3", ".control", "set num_threads=1", "tran 100p 89n"]
    for column in columns:
        lines += [f"meas tran down{column} when v(xsen.xs{column}.sd)=v(xsen.sr) td=9n fall=1",
                  f"meas tran back{column} when v(xsen.xs{column}.sd)=v(xsen.sr) td=49n rise=1",
                  f"echo @down{column} $&down{column}", f"echo @back{column} $&back{column}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def threshold_spread(gate, currents, level):
    """Gate voltage of each copy at one current, against the copies' median."""
    shifts = []
    for current in currents.T:
        current = np.abs(current)
        order = np.argsort(current)
        shifts.append(np.interp(math.log(level), np.log(current[order] + 1e-30), gate[order]))
    shifts = np.array(shifts)
    return float(np.std(shifts - np.median(shifts), ddof=1))


def subthreshold_swing(gate, currents, level, span=0.1):
    """Gate voltage per e-fold of the copies' median current, fitted within span of level."""
    median = np.median(np.abs(currents), axis=1)
    near = (np.abs(gate - level) < span) & (median > 0)
    if near.sum() < 3:
        raise CharacterisationError(f"too few points of the write sweep near {level:.3f} V")
    slope = np.polyfit(gate[near], np.log(median[near]), 1)[0]
    if slope >= 0:
        raise CharacterisationError("the write device's leakage does not fall with its gate voltage")
    return float(-1.0 / slope)


def characterise(directory, header_path, netlist_path, corner):
    directory = Path(directory)
    spiceinit(directory)
    text = Path(netlist_path).read_text()
    library = cell_library(text)
    (directory / "cells_char.spice").write_text(library)
    head = header(header_path)

    values = run_deck(directory, "vpp", regulator_deck(head, netlist_path, corner))
    vpp = [values.get(f"vpp{code}") for code in CODES]
    wwl = [values.get(f"wwl{code}") for code in CODES]
    if any(level is None for level in vpp + wwl):
        raise CharacterisationError("the regulator deck printed no VPP or WWL for some code")

    # the cells see the row driver's idle word line, not VPP itself
    values = run_deck(directory, "cell", cell_deck(head, library, corner, wwl))
    leak = {}
    for level in ("low", "park", "high"):
        leak[level] = []
        for code in CODES:
            data = read_table(directory / f"leak_{level}_{code}.dat", 4)
            # VSN feeds both cells and VSNR the reference alone; currents leave SN
            leak[level].append({"data": (-data[:, 1] - data[:, 2]).tolist(), "reference": data[:, 2].tolist(),
                                "data_bitline": data[:, 3].tolist(), "reference_bitline": data[:, 4].tolist()})
    grid = data[:, 0]
    read = read_table(directory / "read.dat", 2)
    capacitance = {"v": [], "data": [], "reference": []}
    index = 0
    while f"cap{index}_v" in values:
        capacitance["v"].append(values[f"cap{index}_v"])
        total = -values[f"cap{index}_data"] / (2 * math.pi * 1e6)
        reference = values[f"cap{index}_ref"] / (2 * math.pi * 1e6)
        capacitance["data"].append(total - reference)
        capacitance["reference"].append(reference)
        index += 1
    if index < 5:
        raise CharacterisationError("the capacitance sweep printed too few points")

    values = run_deck(directory, "transient", transient_deck(head, library, corner, wwl))
    written = {name: [values[f"w{code}_{key}"] for code in CODES]
               for name, key in (("one", "1"), ("zero", "0"), ("reference", "r"))}
    levels = np.arange(0.2, corner.vdd + OVERDRIVE + 1e-9, 0.1)
    coupling = {"v": [], "data": [], "reference": []}
    for index, level in enumerate(levels):
        coupling["v"].append(float(values[f"before_cd{index}"]))
        coupling["data"].append(values[f"after_cd{index}"] - values[f"before_cd{index}"])
        coupling["reference"].append(values[f"after_cr{index}"] - values[f"before_cr{index}"])

    devices = cell_devices(text) if "habit_array_cell" not in text else schematic_devices(text, False)
    storage = device_line(devices, "sg13_lv_nmos")
    write = device_line(devices, "sg13_lv_pmos")
    reference_devices = (cell_devices(text, column="r") if "habit_array_cell" not in text
                         else schematic_devices(text, True))
    reference = device_line(reference_devices, "sg13_lv_nmos")
    reference = re.sub(r"\bng=\d+\s*", "", re.sub(r"\bw=\S+", "w=0.3u", reference))
    sample_head = header(header_path, mismatch=corner.seed)
    run_deck(directory, "mismatch", mismatch_deck(sample_head, storage, write, reference, corner, wwl))
    storage_sweep = read_table(directory / "storage.dat", MISMATCH_COPIES)
    reference_sweep = read_table(directory / "reference.dat", REFERENCE_COPIES)
    write_sweep = read_table(directory / "write.dat", MISMATCH_COPIES)
    one_read = float(np.interp(written["one"][state.MIDDLE_CODE], read[:, 0], -read[:, 1]))
    sigma_storage = threshold_spread(storage_sweep[:, 0], storage_sweep[:, 1:], one_read / 2)
    sigma_reference = threshold_spread(reference_sweep[:, 0], reference_sweep[:, 1:], 2 * one_read)
    middle_leak = np.median(np.abs(write_sweep[np.argmin(abs(write_sweep[:, 0] - wwl[4])), 1:]))
    sigma_write = threshold_spread(write_sweep[:, 0], write_sweep[:, 1:], middle_leak)
    swing = subthreshold_swing(write_sweep[:, 0], write_sweep[:, 1:], wwl[state.MIDDLE_CODE])

    reference_current = float(np.interp(written["reference"][state.MIDDLE_CODE] + np.interp(
        written["reference"][state.MIDDLE_CODE], coupling["v"], coupling["reference"]), read[:, 0], -read[:, 2]))
    values = run_deck(directory, "sense", sense_deck(sample_head, netlist_path, corner, reference_current))
    trip = reference_current / 8
    offsets = []
    for column in range(state.COLUMNS):
        down, back = values.get(f"down{column}"), values.get(f"back{column}")
        if down is None or back is None:
            raise CharacterisationError(f"column {column} never crossed the reference")
        ramp = lambda t: np.interp(t, [0, 9e-9, 49e-9, 89e-9], [0.5, 0.5, 1.5, 0.5])
        offsets.append(0.5 * (ramp(down) + ramp(back)) * trip - trip)

    result = {
        "corner": corner.__dict__,
        "vpp": vpp,
        "wwl": wwl,
        "grid": grid.tolist(),
        "leak": leak,
        "read": {"v": read[:, 0].tolist(), "data": (-read[:, 1]).tolist(), "reference": (-read[:, 2]).tolist()},
        "capacitance": capacitance,
        "written": written,
        "coupling": coupling,
        "sigma": {"storage": sigma_storage, "write": sigma_write, "reference": sigma_reference,
                  "write_swing": swing},
        "sense": {"reference_current": reference_current, "offsets": offsets},
    }
    (directory / "characterisation.json").write_text(json.dumps(result, indent=1))
    return result
