import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_core_phases as phases  # noqa: E402


def windows(name):
    """(rise, fall) times in ns of a gate in the committed include, at half supply."""
    text = (ROOT / "benches" / "core_phases.inc").read_text()
    line = re.search(rf"^v{name} {name}_s 0 pwl\((.*)\)$", text, re.M).group(1)
    points = [(float(t), level == "{vdd}") for t, level in re.findall(r"(\S+)n (\{\w+\})", line)]
    edges, high = [], points[0][1]
    start = 0.0 if high else None
    for (t0, l0), (t1, l1) in zip(points, points[1:]):
        if l0 != l1:
            middle = (t0 + t1) / 2
            if l1:
                start = middle
            else:
                edges.append((start, middle))
    return edges


def test_include_is_current():
    made = subprocess.run([sys.executable, ROOT / "benches" / "make_core_phases.py"], capture_output=True, text=True, check=True)
    assert made.stdout == (ROOT / "benches" / "core_phases.inc").read_text()


def test_generator_refuses_an_argument():
    made = subprocess.run([sys.executable, ROOT / "benches" / "make_core_phases.py", "3"], capture_output=True, text=True)
    assert made.returncode != 0
    assert "usage" in made.stderr


def test_phases_never_overlap():
    events = sorted([(a, b, "p1") for a, b in windows("p1")] + [(a, b, "p2") for a, b in windows("p2")])
    for (a0, b0, n0), (a1, b1, n1) in zip(events, events[1:]):
        assert n0 != n1
        assert a1 - b0 >= 3.0


def test_one_packet_a_unit_of_weight():
    weights = sum(abs(w) for w in phases.SOBEL)
    assert len(windows("rb")) == 2 * weights
    assert len(windows("sh")) == 2 * weights
    assert len(windows("bt")) + len(windows("bx")) == 2 * weights
    for pixel, weight in enumerate(phases.SOBEL):
        assert len(windows(f"pa{pixel}")) == 2 * abs(weight)


def test_input_plates_open_after_the_amplifier_side():
    p1 = windows("p1")
    for rise, fall in windows("rb"):
        closing = [f for r, f in p1 if r <= rise < f]
        assert closing and fall > closing[0]


def test_az2_opens_after_az1():
    for (_, az1), (_, az2) in zip(windows("az1"), windows("az2")):
        assert az2 - az1 >= 2.0
