# ==============================================================================
# plots.py  Datasheet plots from a hold bench run
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

SIZE        = (5.0, 3.0)
DPI         = 100
CODES       = 8
HOLD_US     = 20.0
LONGEST_US  = 1e5
TARGET_V    = 1.20
TARGET_STEP = 0.040

TRIM_ROW = re.compile(r"^trim:\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)(\s+picked|\s+tied)?\s*$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def trim_table(run):
    """Codes, ones, zeros (us) and the picked code, as the hold bench printed them."""
    path = run / "command.log"
    if not path.is_file():
        raise PlotError(f"no bench output at {path}")
    rows, picked = {}, None
    for line in path.read_text().splitlines():
        if not line.startswith("trim:") or "ones/us" in line:
            continue
        match = TRIM_ROW.match(line)
        if not match:
            raise PlotError(f"garbled trim line in {path}: {line!r}")
        code = int(match.group(1))
        rows[code] = (float(match.group(2)), float(match.group(3)))
        if match.group(5) and "picked" in match.group(5):
            picked = code
    if sorted(rows) != list(range(CODES)) or picked is None:
        raise PlotError(f"{path} holds no complete trim table with a picked code")
    ones = np.array([rows[code][0] for code in range(CODES)])
    zeros = np.array([rows[code][1] for code in range(CODES)])
    return np.arange(CODES), ones, zeros, picked


def characterisation(run):
    path = run / "characterisation.json"
    try:
        data = json.loads(path.read_text())
        vpp = np.asarray(data["vpp"], dtype=float)
        corner = str(data["corner"]["name"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"cannot read VPP and corner from {path}: {error!r}") from None
    if vpp.shape != (CODES,) or not np.all(np.isfinite(vpp)):
        raise PlotError(f"{path} holds no VPP for each of {CODES} codes")
    return vpp, corner


def save(figure, path, corner):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI,
                   metadata={"Description": f"Written by doc/plots.py from a hold bench run at {corner}"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size} bytes)")


# ------------------------------------------------------------------------------
# Retention against code
# ------------------------------------------------------------------------------

def retention_plot(run, corner, path):
    codes, ones, zeros, picked = trim_table(run)

    figure, axes = plt.subplots(figsize=SIZE)
    for figures_us, label, marker in ((ones, "ones", "o"), (zeros, "zeros", "s")):
        held = figures_us < LONGEST_US
        line, = axes.semilogy(codes[held], figures_us[held], marker=marker, label=label)

        # Codes that held through the longest hold are drawn at it, open and
        # pointing up, because the procedure gives no figure beyond it.
        if np.any(~held):
            axes.semilogy(codes[~held], figures_us[~held], linestyle="none", marker="^",
                          markerfacecolor="none", color=line.get_color(),
                          label=f"{label}, beyond 0.1 s")

    axes.axhline(HOLD_US, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"{HOLD_US:g} us", (codes[-1], HOLD_US), xytext=(-28, 3),
                  textcoords="offset points", fontsize=7, color="grey")
    axes.axvline(picked, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("VPP code")
    axes.set_ylabel("retention (us)")
    axes.set_xticks(codes)
    axes.set_title(f"Nominal model die, {corner}, picked code {picked}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, which="major", linewidth=0.3)
    save(figure, path, corner)


# ------------------------------------------------------------------------------
# VPP against code
# ------------------------------------------------------------------------------

def vpp_plot(run, vpp, corner, path):
    codes = np.arange(CODES)
    target = TARGET_V + TARGET_STEP * codes

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, target, color="grey", linestyle="--", linewidth=0.8,
              label="1.20 V + 40 mV x code")
    axes.plot(codes, vpp, marker="o", label="VPP")
    axes.set_xlabel("VPP code")
    axes.set_ylabel("VPP (V)")
    axes.set_xticks(codes)
    axes.set_title(f"Regulator output, {corner}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    save(figure, path, corner)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_plot(path, out):
    """RPH, RWL, SAE, the sense nodes of a one and a zero against the reference, and Q."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read waveform {path}: {error}") from None
    if data.shape[1] != 9 or len(data) < 10:
        raise PlotError(f"waveform {path} has {data.shape[1]} columns, {len(data)} rows")
    time = data[:, 0] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4))
    upper.plot(time, data[:, 1], label="RPH")
    upper.plot(time, data[:, 2], label="RWL0")
    upper.plot(time, data[:, 3], label="SAE")
    upper.plot(time, data[:, 7], "--", label="Q0 (one)")
    upper.plot(time, data[:, 8], ":", label="Q1 (zero)")
    upper.set_ylabel("V")
    upper.legend(fontsize=6, ncol=3, loc="upper left")
    lower.plot(time, data[:, 4], label="SR (reference)")
    lower.plot(time, data[:, 5], label="SD0 (one)")
    lower.plot(time, data[:, 6], label="SD1 (zero)")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.legend(fontsize=6, loc="upper left")
    upper.set_title("Read of row 0, access bench at ss_hot (extracted array)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Write the datasheet's retention and VPP plots.")
    parser.add_argument("run", help="run folder of the hold bench (command.log, characterisation.json)")
    parser.add_argument("-o", "--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--read", help="read_waveform.dat of an access bench run")
    args = parser.parse_args(argv)

    run, out = Path(args.run), Path(args.out)
    try:
        if not run.is_dir():
            raise PlotError(f"no run folder at {run}")
        vpp, corner = characterisation(run)
        retention_plot(run, corner, out / f"retention_{corner}.png")
        vpp_plot(run, vpp, corner, out / f"vpp_{corner}.png")
        if args.read:
            read_plot(Path(args.read), out / "read_ss_hot.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
