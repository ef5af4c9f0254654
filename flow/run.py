#!/usr/bin/env python3
# ==============================================================================
# run.py  Control logic through the OpenROAD flow and routed checks
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path.cwd()
FLOW      = ROOT / "flow"
WORK      = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
FLOW_HOME = Path(os.environ["FLOW_HOME"])
PLATFORM  = FLOW_HOME / "platforms" / "ihp-sg13g2"
MODELS    = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

ORFS      = WORK / "orfs"
RESULTS   = ORFS / "results" / "ihp-sg13g2" / "habit_ctrl" / "base"
LOGS      = ORFS / "logs" / "ihp-sg13g2" / "habit_ctrl" / "base"
SIM       = WORK / "sim"

CORNERS = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, **(env or {})})
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with code {done.returncode}, see {log}\n"
                        + "\n".join(tail))
    return Path(log).read_text()


def figure(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match of '{pattern}', found {len(found)}")
    return float(found[0])


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def place_and_route():
    ORFS.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'habit_ctrl.mk'}",
         f"WORK_HOME={ORFS}", "finish"], WORK / "flow.log")


# Open supply pins count as violations too, because the router's own check
# does not see them.
def route_violations():
    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    try:
        return (int(metrics["detailedroute__route__drc_errors"])
                + int(metrics["detailedroute__antenna__violating__nets"]))
    except KeyError as missing:
        raise FlowError(f"5_2_route.json has no {missing}")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def corner_timing(corner):
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
               WORK / f"timing_{corner}.log",
               {"HABIT_RESULTS": str(RESULTS), "HABIT_CORNER": corner,
                "HABIT_LIBERTY": str(CORNERS[corner]), "HABIT_SDC": str(FLOW / "habit_ctrl.sdc"),
                "HABIT_SDF": str(SIM / f"{corner}.sdf")})
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError(f"OpenSTA reported an error at the {corner} corner")
    setup = figure(text, r"^worst slack max (\S+)$", f"{corner} setup slack")
    hold  = figure(text, r"^worst slack min (\S+)$", f"{corner} hold slack")
    supplies = int(figure(text, r"^open supply pins (\d+)$", f"{corner} supply pins"))
    return setup, hold, supplies


# ------------------------------------------------------------------------------
# Routed simulation
# ------------------------------------------------------------------------------

# Icarus rejects the kit models' ifnone edge paths, so a run-time copy keeps one
# plain path for each input and output. The SDF gives every arc one value.
def icarus_models():
    edge_path = re.compile(r"\(\s*(?:posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*:[^)]*\)\s*\)")

    def plain(match):
        paths = set()
        lines = []
        body = re.sub(r"\bifnone\b", "", match.group(1))
        body = re.sub(r"\bif\s*\([^;]*?\)\s*(?=\()", "", body)
        body = edge_path.sub(r"(\1 => \2)", body)
        for line in body.splitlines():
            path = re.match(r"\s*(\(\w+ => \w+\))", line)
            if path and path.group(1) in paths:
                continue
            if path:
                paths.add(path.group(1))
            lines.append(line)
        return "specify" + "\n".join(lines) + "endspecify"

    text = (MODELS / "sg13g2_stdcell.v").read_text()
    (SIM / "cells.v").write_text(re.sub(r"specify(.*?)endspecify", plain, text, flags=re.S))


# Icarus cannot reach an escaped instance name that holds a dot, and its SDF
# reader fails on conditional arcs and on some wire entries. Instances are
# renamed in run-time copies, and only the unconditional cell arcs are kept.
# The wire delays left out are below 10 ps.
def icarus_netlist():
    text = (RESULTS / "6_final.v").read_text()
    names = {}
    for escaped in re.findall(r"^\s*sg13g2_\w+\s+\\(\S+)\s", text, re.M):
        names[escaped] = re.sub(r"\W", "_", escaped)
        text = text.replace(f"\\{escaped} ", names[escaped] + " ")
    (SIM / "habit_ctrl.v").write_text(text)
    return names


def icarus_sdf(corner, names):
    text = (SIM / f"{corner}.sdf").read_text()
    if "(INTERCONNECT" not in text or "(IOPATH" not in text:
        raise FlowError(f"{corner}.sdf holds no wire or cell delays")
    text = re.sub(r"\n\s*\(INTERCONNECT [^\n]*\)", "", text)
    text = re.sub(r"\n\s*\(COND [^\n]*\n\s*\(IOPATH [^\n]*\)\)", "", text)
    text = re.sub(r"\n \(CELL\n  \(CELLTYPE \"habit_ctrl\"\)\n  \(INSTANCE\)\n"
                  r"  \(DELAY\n   \(ABSOLUTE\n   \)\n  \)\n \)", "", text)

    def rename(match):
        name = match.group(1).replace("\\", "")
        return f"(INSTANCE {names.get(name, match.group(1))})"

    text = re.sub(r"\(INSTANCE ([^)]+)\)", rename, text)
    text = re.sub(r"\((VOLTAGE|TEMPERATURE) ([-\d.]+)::([-\d.]+)\)", r"(\1 \2:\2:\3)", text)
    text = re.sub(r'\(PROCESS "([\d.]+)::([\d.]+)"\)', r'(PROCESS "\1:\1:\2")', text)
    (SIM / f"{corner}_icarus.sdf").write_text(text)


def false_selects(corner):
    text = run(["vvp", "-n", str(SIM / "false_select.vvp"), f"+sdf={SIM / f'{corner}_icarus.sdf'}"],
               WORK / f"false_select_{corner}.log")
    if "SDF ERROR" in text:
        raise FlowError(f"SDF annotation failed at the {corner} corner")
    unsupported = [line for line in text.splitlines()
                   if "SDF WARNING" in line and "TIMINGCHECK not supported" not in line]
    if unsupported:
        raise FlowError(f"SDF annotation incomplete at the {corner} corner: {unsupported[0]}")

    # A zero-delay run would pass without testing anything.
    phase_delay = figure(text, r"^phase delay (\S+) ns", f"{corner} phase delay")
    den_hold = figure(text, r"DEN hold (\S+) ns$", f"{corner} DEN hold")
    if phase_delay < 0.05 or den_hold < 0.5:
        raise FlowError(f"no routed delays at the {corner} corner (CLK to WPH {phase_delay} ns, "
                        f"DEN hold {den_hold} ns)")
    return (int(figure(text, r"^false_selects = (\d+)$", f"{corner} false selects")),
            int(figure(text, r"^missed_phases = (\d+)$", f"{corner} missed phases")),
            phase_delay, den_hold)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    WORK.mkdir(parents=True, exist_ok=True)
    SIM.mkdir(parents=True, exist_ok=True)

    place_and_route()
    timing = {corner: corner_timing(corner) for corner in CORNERS}
    violations = route_violations() + timing["slow"][2]

    icarus_models()
    names = icarus_netlist()
    run(["iverilog", "-g2012", "-gspecify", "-o", str(SIM / "false_select.vvp"),
         str(FLOW / "false_select_tb.sv"), str(SIM / "habit_ctrl.v"),
         str(SIM / "cells.v"), str(MODELS / "sg13g2_udp.v")], WORK / "iverilog.log")
    selects = {}
    for corner in CORNERS:
        icarus_sdf(corner, names)
        selects[corner] = false_selects(corner)

    for corner in CORNERS:
        setup, hold, _ = timing[corner]
        wrong, missed, phase_delay, den_hold = selects[corner]
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, "
              f"{wrong} false selects, {missed} missed phases, "
              f"CLK to WPH {phase_delay:.3f} ns, DEN hold {den_hold:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"open supply pins: {timing['slow'][2]}")
    print(f"setup_slack_ns = {min(result[0] for result in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(result[1] for result in timing.values()):.4f}")
    print(f"false_selects = {sum(result[0] for result in selects.values())}")
    print(f"missed_phases = {sum(result[1] for result in selects.values())}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
