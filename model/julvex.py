"""Error-and-noise model of the Julvex accumulator.

The accumulator analysis follows Le Hir et al., "An Accuracy-Area Tradeoff for Mixed-Signal
Computation in Programmable Smart Image Sensors", Section II: each charge packet reaches the
feedback capacitor through an inverter of finite gain, and the charge that the summing node keeps
is taken partly back at every later transfer. The model works on one half of the differential
circuit, with deviations from the autozero state: vo is outp less its start level (half of
outp - outn), vs is sump less vss, and vg is a gate less its autozeroed level. The other half
mirrors it, so the opposite output is -vo and the opposite summing node -vs.
"""

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
SOBEL = (-1, -2, -1, 0, 0, 0, 1, 2, 1)
SWING = 0.6  # half-differential output range of the tables (V)


@dataclass
class Gate:
    """One gate of a half circuit's inverter and the capacitors that its charge sees."""

    cc: float  # offset capacitor to the own summing node, with their wiring
    cg: float  # to ac ground: rails, tails, sources, switch junctions
    cgd: float  # to the own output: overlap and wiring
    cn: float  # to the opposite output: the neutralising dummy, its stub and wiring
    cmid: float = 0.0  # to the middle node of its self-cascode
    follow: float = 0.0  # share of the output swing that the middle node follows
    weight: float = 0.5  # share of this gate in the inverter's transconductance

    @property
    def total(self):
        return self.cc + self.cg + self.cgd + self.cn + self.cmid


def gate_residual(gate, gain):
    """Summing-node residual k = -vs/vo read through one gate of gain A = -vo/vg.

    Charge on the floating gate:
    Cc (vg - vs) + Cg vg + Cgd (vg - vo) + Cn (vg + vo) + Cmid (vg - m vo) = 0, so
    k = [Cgd - Cn + m Cmid + (Cc + Cg + Cgd + Cn + Cmid)/A] / Cc, the residual of the gate-drain
    bypass (CR1) with the neutralisation as built.
    """
    bypass = gate.cgd - gate.cn + gate.follow * gate.cmid
    return (bypass + gate.total / gain) / gate.cc


@dataclass
class Amplifier:
    """Gains of the two gates over the swing, from the chords of the block bench's steps."""

    vod: np.ndarray  # differential output at the middle of each chord (V)
    gain_p: np.ndarray  # -d(vod)/d(vgp) over the chord
    gain_n: np.ndarray  # -d(vod)/d(vgn) over the chord
    follow_p: float = 0.0  # d(vmid)/d(vo) of the PMOS self-cascode
    follow_n: float = 0.0  # and of the NMOS one

    def gains(self, vo):
        """Gains at half-differential output vo; the circuit is symmetric, so |vod| is used."""
        swing = abs(2 * vo)
        order = np.argsort(abs(self.vod))
        magnitude = abs(self.vod)[order]
        return (np.interp(swing, magnitude, self.gain_p[order]),
                np.interp(swing, magnitude, self.gain_n[order]))


@dataclass
class Core:
    """Capacitors of one half of the core and the amplifier that they surround."""

    cin: float  # input capacitor of one side
    plate: float  # parasitic of Cin's amplifier-side plate, reset to vss with it
    cout: float  # feedback capacitor, with the wiring from the summing node to its output plate
    cp: float  # summing node to ac ground, with twice its coupling to the other summing node
    cx: float  # summing node to the opposite output
    gate_p: Gate
    gate_n: Gate
    amplifier: Amplifier
    offset: float = 0.0  # vod that autozero leaves before the first packet (V)
    unsettled: float = 0.0  # share of a packet's output step still on the summing node when
    # the plate opens at the end of phase 2

    def residual(self, vo):
        """k at output vo, the mean of the readings through the two gates."""
        gain_p, gain_n = self.amplifier.gains(vo)
        return 0.5 * (gate_residual(self.gate_p, gain_p) + gate_residual(self.gate_n, gain_n))

    @cached_property
    def profile(self):
        """vs = -integral of k dvo and vg = -integral of dvo / A from 0, tabulated over the swing."""
        grid = np.linspace(-SWING, SWING, 241)
        middle = len(grid) // 2
        gains = np.array([self.amplifier.gains(v) for v in grid])
        k = np.array([self.residual(v) for v in grid])
        tables = []
        for slope in (k, 1 / gains[:, 0], 1 / gains[:, 1]):
            integral = cumulative_trapezoid(slope, grid, initial=0.0)
            tables.append(-(integral - integral[middle]))
        return grid, tables

    def state(self, vo):
        """Summing node and gate voltages at output vo."""
        grid, tables = self.profile
        return tuple(np.interp(vo, grid, table) for table in tables)

    def charge(self, vo):
        """Charge on the summing node at vo, less its autozero charge.

        The offset capacitors carry what flows into the gates, and the opposite output pulls the
        coupling cx the other way.
        """
        vs, vgp, vgn = self.state(vo)
        return (self.cout * (vs - vo) + self.cp * vs + self.cx * (vs + vo)
                + self.gate_p.cc * (vs - vgp) + self.gate_n.cc * (vs - vgn))

    def packet(self, vo, step):
        """Output after one packet of differential input step (v_pixel - vref, signed by weight).

        In phase 2 Cin's amplifier-side plate, reset to vss in phase 1, joins the summing node
        and its input plate moves by step/2, so charge(vo_new) + (Cin + plate) vs_open =
        charge(vo) - Cin step/2. The second term is the charge that the next reset takes back:
        the plate opens with the summing node at vs_open = vs(vo_new) - u (vo_new - vo), where u
        is the part of the step that phase 2 leaves unsettled.
        """
        target = self.charge(vo) - self.cin * step / 2

        def balance(vo_new):
            opening = self.state(vo_new)[0] - self.unsettled * (vo_new - vo)
            return self.charge(vo_new) + (self.cin + self.plate) * opening - target

        return brentq(balance, -SWING, SWING, xtol=1e-9)

    def kernel(self, weights, inputs):
        """Differential output of one kernel: pixels in order, |w| packets each (V)."""
        if len(weights) != len(inputs):
            raise ValueError("one weight a pixel")
        if any(w not in (-2, -1, 0, 1, 2) for w in weights):
            raise ValueError(f"weights must be -2 to +2: {weights}")
        if sum(abs(w) for w in weights) > 9:
            raise ValueError(f"more than nine packets: {weights}")
        vo = 0.0
        for weight, level in zip(weights, inputs):
            for _ in range(abs(weight)):
                vo = self.packet(vo, np.sign(weight) * level)
        return 2 * vo + self.offset


def ideal(weights, inputs, ratio=9.0):
    """The transfer that the macro implements: (1/9) sum w_k (v_k - vref)."""
    return sum(w * v for w, v in zip(weights, inputs)) / ratio


@dataclass
class Noise:
    """Sampled noise terms of one kernel, as variances of outp - outn (V^2)."""

    packets: float
    autozero_gates: float
    autozero_summing: float
    autozero_output: float
    amplifier: float

    @property
    def total(self):
        return (self.packets + self.autozero_gates + self.autozero_summing
                + self.autozero_output + self.amplifier)


def noise(core, packets, temperature, amplifier_rms):
    """Output noise of a kernel of the given number of packets.

    Every sampling event freezes kT C of charge on the node it opens, and each side's charge
    reaches its output through Cout; the two sides are independent, so the differential variance
    is twice one side's. The amplifier's own noise at the read is its .noise density at the
    output integrated over the closed-loop bandwidth (amplifier_rms).
    """
    kt = BOLTZMANN * temperature
    cout = core.cout

    # input capacitor and plate, sampled at the end of every phase 1
    per_packet = kt * (core.cin + core.plate) / cout**2

    # gate charge frozen when autozero opens: an offset dq/Cc at the summing node, shared by the
    # gates in proportion to their transconductance, which the release of the summing node
    # amplifies by the capacitance on it over Cout
    summing = core.cout + core.cp + core.cx + core.gate_p.cc + core.gate_n.cc
    gates = sum(g.weight**2 * kt * g.total / g.cc**2 for g in (core.gate_p, core.gate_n))
    gates *= (summing / cout) ** 2

    return Noise(
        packets=2 * packets * per_packet,
        autozero_gates=2 * gates,
        autozero_summing=2 * kt * summing / cout**2,
        autozero_output=2 * kt / cout,
        amplifier=amplifier_rms**2,
    )
