"""Records too long for the transistors: the model's transfer over the whole input range.

Reads the folders that the model bench left at each corner (its parameters.json and the
netlist it was given) and writes a Markdown report: linearity of full scale, every weight code
on every pixel, and the noise estimate. Usage: python3 -m model.records RUNS OUTPUT.md
"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import julvex, netlist, parameters

LIMIT = 0.040  # error limit of the Sobel and full-scale outputs (V)
LEVELS = np.linspace(-0.4, 0.4, 33)
CORNERS = ("tt", "ss_cold", "ff_hot")


def load(folder):
    record = json.loads((folder / "parameters.json").read_text())
    cells = netlist.read(folder / "cells.spice")
    values = {(device, quantity): value for device, quantity, value in record["values"]}
    core = parameters.core(cells, values, record["levels"], record["cap"])
    return record, core


def linearity(core):
    """Nine packets of one sign from equal inputs over the range: error and its nonlinear part."""
    weights = [1] * 9
    outputs = np.array([core.kernel(weights, [v] * 9) for v in LEVELS])
    ideal = np.array([julvex.ideal(weights, [v] * 9) for v in LEVELS])
    slope, intercept = np.polyfit(ideal, outputs, 1)
    nonlinear = outputs - (slope * ideal + intercept)
    return outputs, ideal, slope, intercept, nonlinear


def codes(core):
    """Worst error of each weight code over the pixels and the input range."""
    worst = {}
    for code in (-2, -1, 0, 1, 2):
        errors = []
        for pixel in range(9):
            weights = [0] * 9
            weights[pixel] = code
            for level in LEVELS:
                inputs = [0.0] * 9
                inputs[pixel] = level
                errors.append(abs(core.kernel(weights, inputs) - julvex.ideal(weights, inputs)))
        worst[code] = max(errors)
    return worst


def revision():
    """The commit of the sources, marked when the working tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if changed else "")


def report(runs):
    lines = [
        "# Model records",
        "",
        "Written by `make records` (model/records.py) from the model bench of signoff/julvex.toml "
        f"at each corner, run on {revision()}. Every figure here comes from the model, with the "
        "parameters that its block bench measured on the extracted amp and cmfb and read from the "
        "extracted core at that corner. None comes from a transistor run.",
        "",
    ]
    failures = []
    rows = []
    for corner in CORNERS:
        folder = runs / corner
        if not (folder / "parameters.json").exists():
            failures.append(f"{corner}: no model bench output in {folder}")
            continue
        record, core = load(folder)
        outputs, ideal, slope, intercept, nonlinear = linearity(core)
        worst_codes = codes(core)
        full_scale = max(abs(outputs - ideal))
        rows.append((corner, slope, intercept, max(abs(nonlinear)), full_scale, worst_codes))
        for name, value in [("full scale", full_scale)] + [
                (f"code {code:+d}", error) for code, error in worst_codes.items()]:
            if value > LIMIT:
                failures.append(f"{corner}: {name} error {value * 1e3:.2f} mV above 40 mV")

    lines += [
        "## Full scale",
        "",
        "All nine pixels at weight +1 and one common input from vref - 0.4 V to vref + 0.4 V in "
        "33 steps. The gain is the slope of the output against the ideal transfer, and the "
        "nonlinearity is what remains about the best straight line.",
        "",
        "| corner | gain | offset (mV) | nonlinearity (mV) | largest error (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner, slope, intercept, nonlinear, full_scale, _ in rows:
        lines.append(f"| {corner} | {slope:.5f} | {intercept * 1e3:.3f} | {nonlinear * 1e3:.3f} "
                     f"| {full_scale * 1e3:.2f} |")

    lines += [
        "",
        "## Weight codes",
        "",
        "Each code alone on each of the nine pixels, that pixel swept over the input range and "
        "the others at vref. The table gives the largest error of each code over the pixels and "
        "the range (mV).",
        "",
        "| corner | -2 | -1 | 0 | +1 | +2 |",
        "|---|---|---|---|---|---|",
    ]
    for corner, *_, worst_codes in rows:
        lines.append(f"| {corner} | " + " | ".join(f"{worst_codes[c] * 1e3:.3f}"
                                                  for c in (-2, -1, 0, 1, 2)) + " |")

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or [
        "None: every error is within the 40 mV limit of the Sobel and full-scale outputs."]
    return "\n".join(lines) + "\n", failures


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m model.records RUNS OUTPUT.md", file=sys.stderr)
        return 2
    text, failures = report(Path(sys.argv[1]))
    Path(sys.argv[2]).write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
