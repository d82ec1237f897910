#!/usr/bin/env python3
"""Add the supply current of seq's cells to the active bench's analog current.

Runs after benches/active.sp in its run folder. seq's cells are simulated alone from the same
pins, at the corner of that run (the model and option lines of its run.sp), and the sum is
printed as idd_ua.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def figure(text, name):
    values = [float(value) for key, value in FIGURE.findall(text) if key == name]
    return values[-1] if len(values) == 1 else None


def header(deck):
    lines = deck.read_text().splitlines()
    end = next((i for i, line in enumerate(lines) if line.startswith(".include cells.spice")), None)
    if end is None:
        sys.exit(f"seq_current: no '.include cells.spice' in {deck}, so the corner is unknown")
    kept = [line for line in lines[1:end] if line.split()[:1] and line.split()[0] in (".lib", ".include", ".option", ".temp", ".param")]
    if not any(line.startswith(".lib") for line in kept):
        sys.exit(f"seq_current: no model library in {deck}")
    return kept


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    pdk = os.environ.get("PDK_ROOT", "")
    if not (folder / "run.sp").is_file() or not pdk:
        sys.exit("seq_current: needs SIGNOFF_DIR with run.sp, and PDK_ROOT")

    analog = figure((folder / "run.log").read_text(errors="replace"), "analog_ua")
    if analog is None:
        sys.exit("seq_current: the active bench printed no single analog_ua")

    body = (ROOT / "benches" / "seq_current.sp").read_text()
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk)
    deck = folder / "seq_current.sp"
    deck.write_text("Julvex seq cells alone\n" + "\n".join(header(folder / "run.sp")) + "\n" + body)

    models = sorted((Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        sys.exit("seq_current: no OSDI models under PDK_ROOT")
    (folder / ".spiceinit").write_text("".join(f"osdi {model}\n" for model in models))

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "seq_current.log").write_text(log)
    seq = figure(log, "seq_ua")
    if run.returncode != 0 or seq is None or "Timestep too small" in log:
        sys.exit(f"seq_current: the run of seq's cells failed, see {folder / 'seq_current.log'}")

    print(f"seq_ua = {seq:.6g}")
    print(f"idd_ua = {analog + seq:.6g}")


if __name__ == "__main__":
    main()
