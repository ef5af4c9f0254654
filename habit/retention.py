# ==============================================================================
# retention.py  Retention benches on the characterised model
# ==============================================================================

import os

# one thread a run, as every simulation of the bench
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from habit import characterise, state, trim
from habit.model import Model, ModelDie, ModelError
from habit.netlist import KIT_CELLS, NetlistError, instance_models, read_text, subckt_texts

ROOT = characterise.ROOT

MIDDLE_CODE    = state.MIDDLE_CODE
UNTRIMMED_SEED = 1
YIELD_DIES     = 1000
YIELD_HOLDS    = {"dies_retaining_40us": 40e-6, "dies_retaining_20us": 20e-6}
AGREEMENT_STEP = 1.25
AGREEMENT_RUNS = 6


class BenchError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text.replace("=", " is "), flush=True)


# ------------------------------------------------------------------------------
# Decks through the run's header and netlist
# ------------------------------------------------------------------------------

def bench_deck(deck, header_path, netlist_path, params=None, includes=None):
    """A project deck as signoff would run it, with parameters and includes replaced."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            path = match.group(1)
            path = (includes or {}).get(path, ROOT / path)
            line = f".include {path}"
        for name, value in (params or {}).items():
            line = re.sub(rf"^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}", line)
        body.append(line)
    head = Path(header_path).read_text()
    return "\n".join([lines[0], head, f".include {netlist_path}"] + body) + "\n"


def with_kit_cells(text, netlist_path, kit_path):
    """The deck with the kit cells that its included netlists use and none defines.

    signoff supplies the kit cells of the netlists that a deck includes, but
    the netlist of a command bench holds only those of its listed blocks. The
    mixed control logic of the hold deck is included by the deck itself, so
    its kit cells are copied here from the kit's cell file, after the run's
    netlist.
    """
    lines = text.splitlines()
    anchor = f".include {netlist_path}"
    if anchor not in lines:
        raise BenchError(f"the deck does not include the run's netlist {netlist_path}")
    used, defined = set(), set()
    try:
        for path in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
            included = read_text(path, "included netlist")
            used |= instance_models(included)
            defined |= {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", included, re.M | re.I)}
        kit = subckt_texts(kit_path)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    missing = sorted((used - defined) & set(kit))
    if not missing:
        return text
    at = lines.index(anchor) + 1
    cells = ["", "* kit cells of the included netlists"] + [kit[name] for name in missing] + [""]
    return "\n".join(lines[:at] + cells + lines[at:]) + "\n"


def kit_cell_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT must point at the kit")
    return Path(root) / KIT_CELLS


def run_bench_deck(directory, name, text):
    """A whole bench deck, with the figures that it prints as NAME = VALUE."""
    stdout = characterise.ngspice(directory, name, text)
    return characterise.printed(stdout, r"^(\w+) = (\S+)\s*$", name)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def characterised(directory):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and netlist")
    corner = characterise.corner_from_environment()
    characterise.characterise(directory, header, netlist, corner)
    return Model.load(directory / "characterisation.json"), header, netlist


def report_trim(result):
    for line in result.table().splitlines():
        note("trim: " + line)


def hold(directory):
    """Trim on the model, then the checkerboard held at the picked code in transistors."""
    model, header, netlist = characterised(directory)
    nominal = ModelDie(model, nominal=True)
    result = trim.trim(nominal)
    report_trim(result)
    figure("code", result.code)

    untrimmed = ModelDie(model, seed=UNTRIMMED_SEED)
    note(f"retention_mid_us comes from the model: worst of 256 cells of die {UNTRIMMED_SEED} at code {MIDDLE_CODE}")
    figure("retention_mid_us", untrimmed.worst_retention(MIDDLE_CODE) * 1e6)
    figure("model_retention_trimmed_us", nominal.worst_retention(result.code) * 1e6)

    stored = directory / "hold_state.inc"
    stored.write_text(state.deck_lines("hold", code=result.code))
    text = bench_deck(ROOT / "benches/hold.sp", header, netlist, params={"trim_code": result.code},
                      includes={"build/state/hold_state.inc": stored})
    figures = run_bench_deck(directory, "hold", with_kit_cells(text, netlist, kit_cell_file()))
    for name in ("errors", "bits_checked"):
        if name not in figures:
            raise BenchError(f"the hold deck printed no {name}")
        figure(name, figures[name])


def hold_cell_fails(directory, header, netlist, seconds, run):
    text = bench_deck(ROOT / "benches/hold_cell.sp", header, netlist, params={"thold": f"{seconds:.6e}"})
    figures = run_bench_deck(directory, f"hold_cell_{run}", text)
    if "errors" not in figures or "margin_ua" not in figures:
        raise BenchError("the hold_cell deck printed no errors or margin")
    note(f"agreement: hold {seconds * 1e6:.2f} us, errors {figures['errors']:.0f}, "
         f"margin {figures['margin_ua']:.3f} uA")
    return figures["errors"] > 0


def agreement(directory):
    """Worst-cell retention of the nominal model die against a stepped hold_cell deck."""
    model, header, netlist = characterised(directory)
    die = ModelDie(model, nominal=True)
    report_trim(trim.trim(die))
    predicted = die.worst_retention(MIDDLE_CODE)
    if not math.isfinite(predicted) or predicted <= 0:
        raise BenchError(f"the model gives no retention at code {MIDDLE_CODE}: {predicted}")
    figure("model_retention_us", predicted * 1e6)

    passing, failing, run = None, None, 0
    seconds = predicted
    while run < AGREEMENT_RUNS and (passing is None or failing is None):
        if hold_cell_fails(directory, header, netlist, seconds, run):
            failing = seconds
            seconds = seconds / AGREEMENT_STEP
        else:
            passing = seconds
            seconds = seconds * AGREEMENT_STEP
        run += 1
    if passing is None or failing is None:
        raise BenchError(f"the hold_cell deck did not bracket the retention in {AGREEMENT_RUNS} runs")
    middle = math.sqrt(passing * failing)
    if run < AGREEMENT_RUNS:
        if hold_cell_fails(directory, header, netlist, middle, run):
            failing = middle
        else:
            passing = middle
    measured = math.sqrt(passing * failing)
    figure("transistor_retention_us", measured * 1e6)
    figure("bracket_pct", (failing / passing - 1) * 100)
    figure("retention_error_pct", abs(predicted - measured) / measured * 100)


def codes(directory):
    """Trim table of the nominal model die at the run's corner."""
    model, _, _ = characterised(directory)
    result = trim.trim(ModelDie(model, nominal=True))
    note("codes come from the model: nominal die, worst of 256 cells for each data value")
    report_trim(result)
    figure("code", result.code)


def yield_(directory):
    """Model dies trimmed one by one, counted by the worst cell at the picked code."""
    model, _, _ = characterised(directory)
    counts = {name: 0 for name in YIELD_HOLDS}
    codes = np.zeros(8, dtype=int)
    worst = []
    for seed in range(1, YIELD_DIES + 1):
        die = ModelDie(model, seed=seed)
        result = trim.trim(die)
        codes[result.code] += 1
        retention = die.worst_retention(result.code)
        worst.append(retention)
        for name, seconds in YIELD_HOLDS.items():
            counts[name] += retention >= seconds
    note(f"yield comes from the model: {YIELD_DIES} dies, seeds 1 to {YIELD_DIES}")
    note("yield: dies per picked code " + " ".join(f"{code}:{count}" for code, count in enumerate(codes)))
    for name, count in counts.items():
        figure(name, count)
    figure("worst_die_retention_us", min(worst) * 1e6)


BENCHES = {"hold": hold, "agreement": agreement, "yield": yield_, "codes": codes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habit.retention",
                                     description="Characterise the corner, then run one retention bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    directory = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        BENCHES[args.bench](directory)
    except (BenchError, ModelError, characterise.CharacterisationError, trim.TrimError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
