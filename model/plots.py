"""The datasheet's plots, from the folders of a sign-off run of every configuration.

Usage: python3 -m model.plots BUILD_SIGNOFF DOC_FOLDER
Reads julvex/spec (model, fullscale and sobel benches) and core/spec (core bench at tt).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import julvex, records

CORNERS = records.CORNERS
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OUTPUT = re.compile(r"^out_mv = (\S+)$", re.MULTILINE)
IDEAL = re.compile(r"^ideal_mv = (\S+)$", re.MULTILINE)


def printed(log):
    text = Path(log).read_text()
    outputs = [float(v) for v in OUTPUT.findall(text)]
    ideals = [float(v) for v in IDEAL.findall(text)]
    if not outputs or len(outputs) != len(ideals):
        raise SystemExit(f"no outputs with their ideal values in {log}")
    return outputs, ideals


def transfer(spec, folder):
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    for corner in CORNERS:
        _, core = records.load(spec / "model" / corner)
        outputs, ideal, *_ = records.linearity(core)
        axes.plot(ideal * 1e3, (outputs - ideal) * 1e3, color=COLOURS[corner],
                  label=f"model, {corner}")
        for bench, marker in (("fullscale", "o"), ("sobel", "s")):
            measured, expected = printed(spec / bench / corner / "run.log")
            axes.plot(expected, np.subtract(measured, expected), marker, color=COLOURS[corner],
                      fillstyle="none", linestyle="none")
    axes.plot([], [], "ko", fillstyle="none", label="transistors, fullscale bench")
    axes.plot([], [], "ks", fillstyle="none", label="transistors, sobel bench")
    axes.set_xlabel("ideal output (mV)")
    axes.set_ylabel("output error (mV)")
    axes.set_title("Transfer error, model against transistors (extracted core)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "transfer.png")


def kernel(core_spec, folder):
    data = np.loadtxt(core_spec / "core" / "tt" / "core_waves.txt")
    time = data[:, 0] * 1e6
    outp, outn, phase2, autozero = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=110,
                                          gridspec_kw=dict(height_ratios=[3, 1]))
    upper.plot(time, outp * 1e3, label="outp")
    upper.plot(time, outn * 1e3, label="outn")
    upper.plot(time, (outp - outn) * 1e3, label="outp - outn")
    upper.axhline(julvex.ideal(julvex.SOBEL, [0] * 6 + [0.4] * 3) * 1e3, color="grey", lw=0.6)
    upper.axhline(julvex.ideal(julvex.SOBEL, [0] * 6 + [-0.4] * 3) * 1e3, color="grey", lw=0.6)
    upper.set_ylabel("mV")
    upper.set_title("Two Sobel kernels on the extracted core, 400 mV step edges, tt")
    upper.legend(fontsize=7, loc="upper right")
    upper.grid(alpha=0.3)
    lower.plot(time, phase2, label="p2", lw=0.5)
    lower.plot(time, autozero, label="az1")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "kernel.png")


def gain(spec, folder):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner in CORNERS:
        _, core = records.load(spec / "model" / corner)
        amplifier = core.amplifier
        axes.plot(amplifier.vod * 1e3, amplifier.gain_p, "-o", color=COLOURS[corner],
                  label=f"PMOS gate, {corner}")
        axes.plot(amplifier.vod * 1e3, amplifier.gain_n, "--s", color=COLOURS[corner],
                  label=f"NMOS gate, {corner}")
    axes.set_xlabel("|outp - outn| at the middle of the step (mV)")
    axes.set_ylabel("gain -d(vod)/d(vgate)")
    axes.set_title("Gate gains over the swing (amp and cmfb extracted)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "gain.png")


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m model.plots BUILD_SIGNOFF DOC_FOLDER", file=sys.stderr)
        return 2
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    transfer(runs / "julvex" / "spec", folder)
    kernel(runs / "core" / "spec", folder)
    gain(runs / "julvex" / "spec", folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
