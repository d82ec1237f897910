"""The model bench: block benches at one corner, the model, and the core's transistors."""

import json
import re
import sys
from pathlib import Path

import numpy as np

from model import julvex, netlist, parameters, simulate

GATES = parameters.GATES
STEP = 0.4  # Sobel step edge of the core bench (V)
LEVEL = re.compile(r"^level (\d+) od = (\S+) sd = (\S+) gp = (\S+) gn = (\S+) oc = (\S+) "
                   r"sd_open = (\S+) mp = (\S+) mn = (\S+)$",
                   re.MULTILINE)
CAPACITANCE = re.compile(r"^capacitance (\S+) (\w+) = (\S+)$", re.MULTILINE)
VOLTAGE = re.compile(r"^voltage (\S+) = (\S+)$", re.MULTILINE)


def fixture_instance():
    """The nodes on the amplifier's ports in the block bench."""
    for line in (simulate.ROOT / "benches/amp_fixture.inc").read_text().splitlines():
        if line.startswith("xamp "):
            return line.split()[1:-1]
    raise simulate.SimulationError("the amp fixture has no instance xamp")


def operating_point_lines(amp):
    """Control lines that print the operating point of every device with a terminal on a gate."""
    lines = []
    nets = set()
    for device in amp.mos():
        if not set(device.nodes) & set(GATES):
            continue
        nets.update(device.nodes)
        for name in parameters.OPERATING_POINT:
            lines.append(f"let c = @n.xamp.{device.name}.n{device.model}[{name}]")
            lines.append(f'echo "capacitance {device.name} {name} = $&c"')
    ports = dict(zip(amp.ports, fixture_instance()))
    for net in sorted(nets):
        node = ports.get(net, f"xamp.{net}")
        lines.append("let c = 0" if node == "0" else f"let c = v({node})")
        lines.append(f'echo "voltage {net} = $&c"')
    return "\n".join(lines)


def block_bench(env, cells):
    text = simulate.run("amp", "benches/model_amp.sp", env,
                        {"*@capacitances": operating_point_lines(cells["amp"])})
    values = {(m[1], m[2]): float(m[3]) for m in CAPACITANCE.finditer(text)}
    values.update({(m[1], "voltage"): float(m[2]) for m in VOLTAGE.finditer(text)})
    expected = {(d.name, name) for d in cells["amp"].mos() if set(d.nodes) & set(GATES)
                for name in parameters.OPERATING_POINT}
    if {key for key in values if key[1] != "voltage"} != expected:
        raise simulate.SimulationError("amp: operating point of the gate devices incomplete")
    levels = [dict(level=int(m[1]), od=float(m[2]), sd=float(m[3]), gp=float(m[4]),
                   gn=float(m[5]), oc=float(m[6]), sd_open=float(m[7]), mp=float(m[8]),
                   mn=float(m[9]))
              for m in LEVEL.finditer(text)]
    if [level["level"] for level in levels] != list(range(2, 11)):
        raise simulate.SimulationError("amp: the levels of the swing are missing or garbled")
    noise = simulate.figures(text, "noise_total").get("noise_total")
    if not noise or not noise[0] > 0:
        raise simulate.SimulationError("amp: no output noise")
    return values, levels, noise[0]


def transistors(env):
    text = simulate.run("core", "benches/core.sp", env)
    outputs = simulate.figures(text, "out_mv").get("out_mv", [])
    if len(outputs) != 2:
        raise simulate.SimulationError("core: two Sobel outputs expected, "
                                       f"{len(outputs)} printed")
    return [value / 1000 for value in outputs]


def transfer_error(core):
    """Worst error over the input range and every weight code, in the model (V).

    Each code -2 to +2 on each pixel alone at both ends of the range and mid-range, the Sobel
    kernel in both signs, and full scale, nine packets of one sign, at both ends.
    """
    cases = []
    for pixel in range(9):
        for code in (-2, -1, 1, 2):
            for level in (-0.4, -0.2, 0.2, 0.4):
                weights = [0] * 9
                weights[pixel] = code
                cases.append((weights, [level] * 9))
    for level in (-0.4, 0.4):
        cases.append((list(julvex.SOBEL), [0, 0, 0, 0, 0, 0, level, level, level]))
        cases.append(([1] * 9, [level] * 9))
        cases.append(([2, 2, 2, 2, 1, 0, 0, 0, 0], [level] * 9))
    return max(abs(core.kernel(w, v) - julvex.ideal(w, v)) for w, v in cases)


def main():
    env = simulate.environment()
    cells = netlist.read(env["SIGNOFF_NETLIST"])
    for name in ("amp", "core"):
        if name not in cells:
            raise simulate.SimulationError(f"the netlist has no subcircuit {name}")

    values, levels, amplifier_noise = block_bench(env, cells)
    core = parameters.core(cells, values, levels, env["SIGNOFF_CAP"])
    measured = transistors(env)

    edges = [[0, 0, 0, 0, 0, 0, s * STEP, s * STEP, s * STEP] for s in (1, -1)]
    model = [core.kernel(julvex.SOBEL, edge) for edge in edges]
    difference = max(abs(a - b) for a, b in zip(model, measured))

    temperature = float(env["SIGNOFF_TEMP"]) + 273.15
    terms = julvex.noise(core, packets=8, temperature=temperature, amplifier_rms=amplifier_noise)

    gains = core.amplifier
    bench_k = [-level["sd"] / level["od"] for level in levels if abs(level["od"]) > 0.05]
    print(f"parameters: Cin {core.cin * 1e15:.2f} fF, Cout {core.cout * 1e15:.2f} fF, "
          f"plate {core.plate * 1e15:.2f} fF, Cp {core.cp * 1e15:.2f} fF, "
          f"to the opposite output {core.cx * 1e15:.3f} fF")
    for name, gate in (("PMOS", core.gate_p), ("NMOS", core.gate_n)):
        print(f"{name} gate: Cc {gate.cc * 1e15:.2f} fF, Cg {gate.cg * 1e15:.2f} fF, "
              f"Cgd {gate.cgd * 1e15:.2f} fF, Cn {gate.cn * 1e15:.2f} fF, "
              f"Cmid {gate.cmid * 1e15:.2f} fF following {gate.follow:.4f} of the output, "
              f"gm share {gate.weight:.2f}")
    print("gate gains over |vod| (V): " + ", ".join(
        f"{v:.2f}: {p:.0f}/{n:.0f}" for v, p, n in zip(gains.vod, gains.gain_p, gains.gain_n)))
    print(f"k: model {core.residual(0.0):.5f} at the middle and {core.residual(0.2):.5f} at "
          f"0.4 V of swing, block bench {min(bench_k):.5f} to {max(bench_k):.5f}")
    print(f"offset left by autozero {core.offset * 1e3:.3f} mV, summing node unsettled by "
          f"{core.unsettled:.4f} of each step when the plate opens")
    for edge, a, b in zip(("rising", "falling"), model, measured):
        print(f"Sobel {edge} edge: model {a * 1e3:.2f} mV, transistors {b * 1e3:.2f} mV, "
              f"ideal {julvex.ideal(julvex.SOBEL, edges[0 if edge == 'rising' else 1]) * 1e3:.2f} mV")
    print("noise, an estimate from .noise densities and kT/C terms, not a transient noise run: "
          + ", ".join(f"{name} {np.sqrt(value) * 1e3:.3f} mV" for name, value in vars(terms).items())
          + " rms")

    Path(env["SIGNOFF_DIR"], "parameters.json").write_text(json.dumps(
        dict(corner=env["SIGNOFF_CORNER"], cap=env["SIGNOFF_CAP"], temperature=temperature,
             amplifier_noise=amplifier_noise,
             values=[[d, q, v] for (d, q), v in values.items()], levels=levels), indent=1))

    print(f"sobel_diff_mv = {difference * 1e3:.4f}")
    print(f"noise_mv_rms = {np.sqrt(terms.total) * 1e3:.4f}")
    print(f"transfer_error_mv = {transfer_error(core) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
