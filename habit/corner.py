# ==============================================================================
# corner.py  one macro deck at one corner, in plain ngspice
# ==============================================================================
"""Run a bench deck at one corner of the limits file, without signoff.

This stands in for the checkerboard row at the corners other than typical,
which signoff cannot run for this design (signoff/pending says why). It
prints what the deck prints and exits non-zero when ngspice fails or the
deck prints no error count.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LEAVES = ["habit_array", "habit_decoder", "habit_rowdrv", "habit_sense", "habit_wdrv",
          "habit_vpp_ota", "habit_vpp_stage"]

# ------------------------------------------------------------------------------
# Kit model sections
# ------------------------------------------------------------------------------

MOS   = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "fs": "mos_fs", "sf": "mos_sf"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "fs": "dio_tt", "sf": "dio_tt"}
LEVEL = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def corners(limits):
    return {corner["name"]: corner for corner in tomllib.loads(limits.read_text())["corner"]}


def header(corner, pdk):
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    lines = [f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
             f".lib {models}/cornerMOSlv.lib {MOS[process]}",
             f".lib {models}/cornerMOShv.lib {MOS[process]}",
             f".lib {models}/cornerRES.lib res_{LEVEL[corner.get('res', 'typ')]}",
             f".lib {models}/cornerCAP.lib cap_{LEVEL[corner.get('cap', 'typ')]}",
             f".lib {models}/cornerHBT.lib hbt_{LEVEL[corner.get('hbt', 'typ')]}",
             f".lib {models}/cornerDIO.lib {DIODE[process]}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 method=gear reltol=1e-4",
             f".temp {corner['temp']}",
             f'.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
             f'.include "{ROOT}/build/habit_ctrl.spice"']
    lines += [f'.include "{ROOT}/cells/{leaf}.spice"' for leaf in LEAVES]
    return "\n".join(lines) + "\n"


def params(corner):
    values = {"vdd": corner["vdd"], **corner.get("params", {})}
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def spiceinit(pdk):
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(bench, name, out, minutes):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    corner = corners(ROOT / "signoff/habit.limits.toml")[name]
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    folder = out / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    body = "\n".join(deck[1:]).replace(".end\n", "").rstrip()
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    (folder / "run.sp").write_text(deck[0] + "\n" + header(corner, pdk) + body + "\n" + params(corner) + ".end\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        print(f"{bench} {name}: ngspice ran past {minutes} minutes")
        return 1
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^(errors|bits_checked) = (\S+)$", done.stdout)
    for key, value in found:
        print(f"{bench} {name}: {key} = {value}")
    if done.returncode != 0 or re.search(r"(?i)simulation\(s\) aborted|fatal error", done.stdout + done.stderr):
        print(f"{bench} {name}: ngspice failed; see {folder / 'run.log'}")
        return 1
    if "errors" not in dict(found):
        print(f"{bench} {name}: the deck printed no error count")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build/corner")
    parser.add_argument("--minutes", type=int, default=60)
    args = parser.parse_args(argv)
    return run(args.bench, args.corner, args.out, args.minutes)


if __name__ == "__main__":
    sys.exit(main())
