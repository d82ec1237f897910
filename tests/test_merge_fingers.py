import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

FINGERS = [
    "* core, extracted by Magic\n",
    ".subckt core d g s b\n",
    "X0 d g s b sg13_lv_nmos ad=1p pd=4u as=0.5p ps=2u w=4u l=1u pre_layout=0\n",
    "X1 s g d b sg13_lv_nmos ad=0.5p pd=2u as=1p ps=4u w=4u l=1u pre_layout=0\n",
    "X2 d g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=1u pre_layout=0\n",
    "X3 b b b b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0\n",
    "X4 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0\n",
    "Cw0 d s 1e-15\n",
    ".ends core\n",
]


def devices(lines):
    return [line.split() for line in lines if " sg13_lv_" in line]


def test_fingers_become_one_device():
    merged = devices(merge_fingers.merge(FINGERS))
    assert len(merged) == 2
    first = dict(item.split("=") for item in merged[0][6:])
    assert merged[0][1:5] == ["d", "g", "s", "b"]
    assert first["w"] == "12u" and first["ng"] == "3" and first["l"] == "1u"
    assert first["ad"] == "2p" and first["as"] == "1p"
    assert first["pd"] == "8u" and first["ps"] == "4u"


def test_other_length_stays_apart_and_dummy_is_dropped():
    merged = devices(merge_fingers.merge(FINGERS))
    assert merged[1][0] == "X4"
    assert not any(device[1:5] == ["b", "b", "b", "b"] for device in merged)


def test_capacitors_pass_through():
    assert "Cw0 d s 1e-15\n" in merge_fingers.merge(FINGERS)


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt core a b\nCw0 a b 1e-15\n.ends core\n")
    result = subprocess.run([sys.executable, ROOT / "layout" / "merge_fingers.py", source, tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no MOS" in result.stderr
