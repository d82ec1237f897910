import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "couplings.py"
NETS = ["xamp_pgate_p", "xamp_pgate_n", "xamp_ngate_p", "xamp_ngate_n", "sump", "sumn"]


def run(tmp_path, lines):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core, extracted by Magic\n.subckt core a b\n" + "".join(lines) + ".ends core\n")
    return subprocess.run([sys.executable, SCRIPT, netlist], capture_output=True, text=True)


def test_known_couplings(tmp_path):
    lines = [f"Cw{i} {net} vss 1e-15\n" for i, net in enumerate(NETS)]
    lines += ["Cw10 xamp_pgate_p outp 1.5e-15\n", "Cw11 outn xamp_pgate_p 0.5e-15\n", "Cw12 xamp_pgate_p az1 0.25e-15\n"]
    result = run(tmp_path, lines)
    assert result.returncode == 0
    row = next(line for line in result.stdout.splitlines() if line.startswith("| xamp_pgate_p "))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:5] == ["3.25", "1.50", "0.50", "0.25"]


def test_no_capacitance_fails(tmp_path):
    result = run(tmp_path, ["X0 a b a b sg13_lv_nmos w=1u l=1u\n"])
    assert result.returncode != 0
    assert "no Cw lines" in result.stderr


def test_missing_gate_fails(tmp_path):
    result = run(tmp_path, [f"Cw{i} {net} vss 1e-15\n" for i, net in enumerate(NETS[1:])])
    assert result.returncode != 0
    assert "xamp_pgate_p" in result.stderr
