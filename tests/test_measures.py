import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ngspice(deck, params=None):
    """Run a case deck with some of its .params replaced; return the figures it printed."""
    text = (CASES / deck).read_text()
    for name, value in (params or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    run = CASES / f"run_{deck}"
    run.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=CASES, capture_output=True, text=True, timeout=120)
    finally:
        run.unlink()
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, result.stdout


def test_known_outputs():
    figures, _ = ngspice("outputs_known.sp")
    assert figures["out_mv"] == pytest.approx([180, -175])
    assert figures["ideal_mv"] == pytest.approx([177.8, -177.8])
    assert figures["error_mv"] == pytest.approx([2.8])


def test_worst_in_both_orders():
    first, _ = ngspice("outputs_known.sp", {"out0": 0.1878, "out1": -0.1758})
    second, _ = ngspice("outputs_known.sp", {"out0": 0.1798, "out1": -0.1878})
    assert first["error_mv"] == pytest.approx([10.0])
    assert second["error_mv"] == pytest.approx([10.0])


def test_swapped_sign_and_half_output():
    swapped, _ = ngspice("outputs_known.sp", {"out0": -0.1778, "out1": -0.1778})
    assert swapped["error_mv"] == pytest.approx([355.6])
    half, _ = ngspice("outputs_known.sp", {"out0": 0.0889, "out1": -0.1778})
    assert half["error_mv"] == pytest.approx([88.9])


def test_missing_valid_gives_no_figure():
    figures, log = ngspice("outputs_known.sp", {"rises": 1})
    assert "error_mv" not in figures
    assert "no output measured for 1 of the kernels" in log


def test_garbled_deck_gives_no_figure():
    figures, log = ngspice("outputs_garbled.sp")
    assert "error_mv" not in figures
    assert "no output measured" in log


def test_harness_is_current():
    for argument, name in (([], "harness.inc"), (["pins"], "pins.inc")):
        made = subprocess.run([sys.executable, ROOT / "benches" / "make_harness.py", *argument], capture_output=True, text=True, check=True)
        assert made.stdout == (ROOT / "benches" / name).read_text(), name


def test_harness_refuses_an_unknown_argument():
    made = subprocess.run([sys.executable, ROOT / "benches" / "make_harness.py", "everything"], capture_output=True, text=True)
    assert made.returncode != 0
    assert "usage" in made.stderr


def test_weight_bits_are_twos_complement(tmp_path):
    harness = (ROOT / "benches" / "pins.inc").read_text()
    functions = [line for line in harness.splitlines() if line.startswith(".func")]
    assert len(functions) == 2
    weights = [-4, -3, -2, -1, 0, 1, 2, 3]
    sources = [f"v{n}_{bit} n{n}_{bit} 0 {{wbit({w}, {bit})}}" for n, w in enumerate(weights) for bit in range(3)]
    deck = tmp_path / "bits.sp"
    deck.write_text("\n".join(["weight bits", *functions, *sources, ".control", "op", "print all", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    levels = {name: float(value) for name, value in re.findall(r"^(n\d_\d) = (\S+)$", result.stdout, re.M)}
    for n, weight in enumerate(weights):
        code = sum(int(levels[f"n{n}_{bit}"]) << bit for bit in range(3))
        assert code == weight % 8, weight


def test_known_decisions():
    figures, _ = ngspice("decisions_known.sp")
    assert figures["pass_bit"] == [0, 1]
    assert figures["errors"] == [0]


def test_wrong_decisions_in_both_orders():
    first, _ = ngspice("decisions_known.sp", {"bit0": 1, "bit1": 1})
    second, _ = ngspice("decisions_known.sp", {"bit0": 0, "bit1": 0})
    swapped, _ = ngspice("decisions_known.sp", {"bit0": 1, "bit1": 0})
    assert first["errors"] == [1]
    assert second["errors"] == [1]
    assert swapped["errors"] == [2]


def test_missing_valid_gives_no_count():
    figures, log = ngspice("decisions_known.sp", {"rises": 1})
    assert "errors" not in figures
    assert "no pass bit measured for 1 of the kernels" in log
