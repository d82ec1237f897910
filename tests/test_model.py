import itertools

import numpy as np
import pytest

from model import bench, julvex, netlist, parameters, simulate
from model.julvex import Amplifier, Core, Gate

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def flat_amplifier(gain):
    return Amplifier(vod=np.array([0.05, 0.35]), gain_p=np.array([gain, gain]),
                     gain_n=np.array([gain, gain]))


def ideal_core(cin=100e-15, gain=1e15):
    zero = Gate(cc=600e-15, cg=0.0, cgd=0.0, cn=0.0)
    return Core(cin=cin, plate=0.0, cout=9 * cin, cp=0.0, cx=0.0, gate_p=zero, gate_n=zero,
                amplifier=flat_amplifier(gain))


def test_ideal_parts_give_the_weighted_sum():
    core = ideal_core()
    generator = np.random.default_rng(7)
    for _ in range(20):
        weights = list(generator.integers(-2, 3, size=9))
        while sum(abs(w) for w in weights) > 9:
            weights[int(generator.integers(9))] = 0
        inputs = list(generator.uniform(-0.4, 0.4, size=9))
        assert core.kernel(weights, inputs) == pytest.approx(julvex.ideal(weights, inputs),
                                                             abs=1e-7)


def test_bad_weights_are_refused():
    core = ideal_core()
    with pytest.raises(ValueError):
        core.kernel([3, 0, 0, 0, 0, 0, 0, 0, 0], [0.1] * 9)
    with pytest.raises(ValueError):
        core.kernel([2, 2, 2, 2, 2, 0, 0, 0, 0], [0.1] * 9)
    with pytest.raises(ValueError):
        core.kernel([1, 1], [0.1] * 9)


def nodal_residual(gate, gain):
    """-vs/vo of one gate from the charge on its node, solved as a linear system.

    Unknowns vs and vg, with vo = 1: the gate's node holds no net charge, and the inverter makes
    vo = -A vg. Each capacitor is stamped between its two nodes.
    """
    vo = 1.0
    edges = [("g", "s", gate.cc), ("g", "0", gate.cg), ("g", "o", gate.cgd),
             ("g", "o'", gate.cn), ("g", "m", gate.cmid)]
    fixed = {"0": 0.0, "o": vo, "o'": -vo, "m": gate.follow * vo}
    row = {"s": 0.0, "g": 0.0}
    constant = 0.0
    for a, b, c in edges:
        row[a] += c
        if b in fixed:
            constant += c * fixed[b]
        else:
            row[b] -= c
    matrix = np.array([[row["s"], row["g"]], [0.0, 1.0]])
    vector = np.array([constant, -vo / gain])
    vs, _ = np.linalg.solve(matrix, vector)
    return -vs / vo


def agrees(residual):
    generator = np.random.default_rng(3)
    for _ in range(50):
        gate = Gate(cc=generator.uniform(300e-15, 700e-15), cg=generator.uniform(50e-15, 300e-15),
                    cgd=generator.uniform(5e-15, 30e-15), cn=generator.uniform(5e-15, 30e-15),
                    cmid=generator.uniform(20e-15, 200e-15), follow=generator.uniform(0, 0.05))
        gain = generator.uniform(20, 1000)
        if not np.isclose(residual(gate, gain), nodal_residual(gate, gain), rtol=1e-9, atol=0):
            return False
    return True


def test_residual_matches_the_nodal_solution():
    assert agrees(julvex.gate_residual)


def test_residual_check_catches_slips():
    def doubled(gate, gain):
        return 2 * julvex.gate_residual(gate, gain)

    def swapped_sign(gate, gain):
        return (gate.cn - gate.cgd + gate.follow * gate.cmid + gate.total / gain) / gate.cc

    def swapped_edge(gate, gain):
        # the neutralising capacitor counted on the own output
        return (gate.cgd + gate.cn + gate.follow * gate.cmid + gate.total / gain) / gate.cc

    for slip in (doubled, swapped_sign, swapped_edge):
        assert not agrees(slip), slip.__name__


def test_first_packet_matches_the_closed_form():
    gate_p = Gate(cc=650e-15, cg=100e-15, cgd=14e-15, cn=12e-15, cmid=150e-15, follow=0.002)
    gate_n = Gate(cc=430e-15, cg=90e-15, cgd=24e-15, cn=25e-15, cmid=60e-15, follow=0.027)
    core = Core(cin=100e-15, plate=13e-15, cout=910e-15, cp=68e-15, cx=1e-15, gate_p=gate_p,
                gate_n=gate_n, amplifier=flat_amplifier(400.0))
    k = core.residual(0.0)
    summing = core.cout + core.cp + core.cx + gate_p.cc + gate_n.cc
    closed = core.cin / (core.cout + k * (summing + core.cin + core.plate) - core.cx
                         - gate_p.cc / 400.0 - gate_n.cc / 400.0)
    step = 0.3
    assert 2 * core.packet(0.0, step) / step == pytest.approx(closed, rel=1e-6)


def test_noise_of_the_ideal_core_is_kt_over_c():
    core = ideal_core()
    terms = julvex.noise(core, packets=1, temperature=300.0, amplifier_rms=0.0)
    kt = julvex.BOLTZMANN * 300.0
    assert terms.packets == pytest.approx(2 * kt * 100e-15 / (900e-15) ** 2)
    assert terms.autozero_output == pytest.approx(2 * kt / 900e-15)


def amp_text(noise=True, levels=range(2, 11), garble=None):
    cells = netlist.read(CASES / "model_cells.spice")
    lines = []
    for device in cells["amp"].mos():
        if set(device.nodes) & set(bench.GATES):
            for name in parameters.OPERATING_POINT:
                lines.append(f"capacitance {device.name} {name} = 1e-15")
    for level in levels:
        od = -0.1 * (4 - abs(level - 6))
        lines.append(f"level {level} od = {od} sd = {-0.004 * od} gp = {-od / 400} "
                     f"gn = {-od / 560} oc = 0.01 sd_open = {-0.03 * od} mp = 0 mn = {0.02 * od}")
    if noise:
        lines.append("noise_total = 2e-4")
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble)
    return cells, text


def test_block_bench_reads_a_whole_output(monkeypatch):
    cells, text = amp_text()
    monkeypatch.setattr(simulate, "run", lambda *args, **kwargs: text)
    values, levels, noise = bench.block_bench({}, cells)
    assert len(levels) == 9 and noise == pytest.approx(2e-4)


@pytest.mark.parametrize("case", [dict(noise=False), dict(levels=range(2, 10)),
                                  dict(garble=("level 7 od", "level 7 0d")),
                                  dict(garble=("capacitance x3 cgd", "capacitance x3 cdg"))])
def test_block_bench_refuses_a_broken_output(monkeypatch, case):
    cells, text = amp_text(**case)
    monkeypatch.setattr(simulate, "run", lambda *args, **kwargs: text)
    with pytest.raises(simulate.SimulationError):
        bench.block_bench({}, cells)


@pytest.mark.parametrize("text", ["", "out_mv = 174.6\n", "out_mv = 174.6\nout_mv = x\n"])
def test_transistor_outputs_must_be_whole(monkeypatch, text):
    monkeypatch.setattr(simulate, "run", lambda *args, **kwargs: text)
    with pytest.raises(simulate.SimulationError):
        bench.transistors({})


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: Timestep too small",
                                  "tran simulation(s) aborted", "error: no gain reading"])
def test_failed_simulations_are_seen(line):
    assert simulate.FAILURE.search(line)


def test_figures_are_not_failures():
    assert not simulate.FAILURE.search("error_mv = 3.16")
