"""The model's parameters from the netlists and the block bench at one corner."""

from collections import defaultdict

import numpy as np

from model.julvex import Amplifier, Core, Gate

# cap_cmim: area and perimeter terms of the kit's model, scaled by its corner
MIM_AREA = 1.5e-3  # F/m2
MIM_PERIMETER = 40e-12  # F/m
MIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
OPERATING_POINT = ("cgd", "cgs", "cgb", "cgdol", "cgsol", "cjd", "cjs", "gm")
GATES = ("pgate_p", "ngate_p", "pgate_n", "ngate_n")


def mim(element, corner):
    w = float(element.params["w"].rstrip("u")) * 1e-6
    l = float(element.params["l"].rstrip("u")) * 1e-6
    return MIM_CORNER[corner] * (MIM_AREA * w * l + MIM_PERIMETER * 2 * (w + l))


def couplings(subckt, corner):
    """Capacitance between every pair of nets: wiring and cap_cmim, in both directions."""
    table = defaultdict(float)
    pairs = list(subckt.wiring())
    pairs += [(e.nodes[0], e.nodes[1], mim(e, corner)) for e in subckt.mim()]
    for a, b, value in pairs:
        if a != b:
            table[a, b] += value
            table[b, a] += value
    return table


def around(table, net):
    """Every coupling of one net, by the net at its other end."""
    return {b: value for (a, b), value in table.items() if a == net}


def halves(prefix=""):
    """Net names of the two halves: own output, opposite output, own summing node, gates."""
    return {
        "p": dict(own="outp", other="outn", sum="sump", other_sum="sumn",
                  pgate=prefix + "pgate_p", ngate=prefix + "ngate_p", plate="xarray_cop",
                  pmid=prefix + "pmid_p", nmid=prefix + "nmid_p",
                  other_plate="xarray_con"),
        "n": dict(own="outn", other="outp", sum="sumn", other_sum="sump",
                  pgate=prefix + "pgate_n", ngate=prefix + "ngate_n", plate="xarray_con",
                  pmid=prefix + "pmid_n", nmid=prefix + "nmid_n",
                  other_plate="xarray_cop"),
    }


def device_gates(amp, values):
    """Capacitances and transconductance that the amplifier's devices put on each gate.

    values holds the block bench's operating point, by (device, quantity). A device whose gate is
    the net gives its terminal capacitances to the nets at those terminals; a switch with a
    terminal on the net gives its junction and its overlap to its own gate, both to ac ground.
    """
    found = defaultdict(lambda: defaultdict(float))
    for device in amp.mos():
        if not set(device.nodes) & set(GATES):
            continue
        drain, gate, source, bulk = device.nodes
        value = lambda name: values[device.name, name]

        # the model reports drain and source by the current, not by the pin order
        vd, vs = values[drain, "voltage"], values[source, "voltage"]
        if (vd > vs) if device.model == "sg13_lv_pmos" else (vd < vs):
            drain, source = source, drain
        if gate in GATES:
            found[gate][drain] += value("cgd") + value("cgdol")
            found[gate][source] += value("cgs") + value("cgsol")
            found[gate][bulk] += value("cgb")
            if "out" in (drain[:3], source[:3]):
                found[gate]["gm"] += value("gm")
        for terminal, junction, overlap in ((drain, "cjd", "cgdol"), (source, "cjs", "cgsol")):
            if terminal in GATES and terminal != gate:
                found[terminal]["ground"] += value(junction) + value(overlap)
    return found


def gate(net, nets, wiring, devices):
    """One gate's capacitors: devices from the block bench, wiring from the core's extraction."""
    cc = cg = cgd = cn = cmid = 0.0
    mid = {nets["pgate"]: nets["pmid"], nets["ngate"]: nets["nmid"]}[net]
    for other, value in around(wiring, net).items():
        if other == nets["sum"]:
            cc += value
        elif other == mid:
            cmid += value
        elif other in (nets["own"], nets["plate"]):
            cgd += value
        elif other in (nets["other"], nets["other_plate"]):
            cn += value
        else:
            cg += value
    local = net.split("_", 1)[1] if net.startswith("xamp_") else net
    local_mid = mid.split("_", 1)[1]
    for other, value in devices[local].items():
        if other == "gm":
            continue
        if other == local_mid:
            cmid += value
        elif other == nets["own"]:
            cgd += value
        elif other == nets["other"]:
            cn += value
        elif other == nets["sum"]:
            cc += value
        else:
            cg += value
    return Gate(cc=cc, cg=cg, cgd=cgd, cn=cn, cmid=cmid), devices[local]["gm"]


def core_half(side, wiring, devices, amplifier, offset):
    nets = halves("xamp_")[side]
    gate_p, gm_p = gate(nets["pgate"], nets, wiring, devices)
    gate_n, gm_n = gate(nets["ngate"], nets, wiring, devices)
    gate_p.follow = amplifier.follow_p
    gate_n.follow = amplifier.follow_n
    gate_p.weight = gm_p / (gm_p + gm_n)
    gate_n.weight = gm_n / (gm_p + gm_n)

    plates = {"p": ("xarray_xa", "xarray_ia"), "n": ("xarray_xb", "xarray_ib")}[side]
    cin = wiring[plates]
    plate = sum(v for other, v in around(wiring, plates[0]).items()
                if other not in (plates[1], nets["sum"]))

    cout = cx = cp = 0.0
    for other, value in around(wiring, nets["sum"]).items():
        if other in (nets["own"], nets["plate"]):
            cout += value
        elif other in ("outp", "outn", "xarray_cop", "xarray_con"):
            cx += value
        elif other == nets["other_sum"]:
            cp += 2 * value
        elif other in (nets["pgate"], nets["ngate"]):
            continue
        else:
            cp += value
    return Core(cin=cin, plate=plate, cout=cout, cp=cp, cx=cx, gate_p=gate_p, gate_n=gate_n,
                amplifier=amplifier, offset=offset)


def mean_core(a, b):
    """The two halves folded into one, as the half-circuit model takes them."""
    def fold(x, y):
        return 0.5 * (x + y)

    gates = [Gate(cc=fold(g.cc, h.cc), cg=fold(g.cg, h.cg), cgd=fold(g.cgd, h.cgd),
                  cn=fold(g.cn, h.cn), cmid=fold(g.cmid, h.cmid), follow=g.follow,
                  weight=fold(g.weight, h.weight))
             for g, h in ((a.gate_p, b.gate_p), (a.gate_n, b.gate_n))]
    return Core(cin=fold(a.cin, b.cin), plate=fold(a.plate, b.plate), cout=fold(a.cout, b.cout),
                cp=fold(a.cp, b.cp), cx=fold(a.cx, b.cx), gate_p=gates[0], gate_n=gates[1],
                amplifier=a.amplifier, offset=a.offset)


def amplifier(levels):
    """Chords between consecutive levels of the block bench, folded onto |vod|."""
    chords = defaultdict(list)
    for before, after in zip(levels, levels[1:]):
        step = after["od"] - before["od"]
        if abs(step) < 0.01:
            raise ValueError("the block bench made no output step between two levels")
        middle = round(abs(0.5 * (after["od"] + before["od"])), 2)
        chords[middle].append((-step / (after["gp"] - before["gp"]),
                               -step / (after["gn"] - before["gn"])))
    vod = np.array(sorted(chords))
    gains = np.array([np.mean(chords[v], axis=0) for v in vod])
    if not np.all(np.isfinite(gains)):
        raise ValueError("a gate did not move over a step of the swing")
    od = np.array([level["od"] for level in levels])
    follow = [np.polyfit(od, [level[name] for level in levels], 1)[0] for name in ("mp", "mn")]
    return Amplifier(vod=vod, gain_p=gains[:, 0], gain_n=gains[:, 1], follow_p=follow[0],
                     follow_n=follow[1])


def core(cells, values, levels, corner):
    wiring = couplings(cells["core"], corner)
    devices = device_gates(cells["amp"], values)
    amp = amplifier(levels)
    offset = levels[0]["od"]
    folded = mean_core(core_half("p", wiring, devices, amp, offset),
                       core_half("n", wiring, devices, amp, offset))
    folded.unsettled = unsettled(levels)
    return folded


def unsettled(levels):
    """Share of each output step still on the summing node at the end of its phase 2."""
    steps = np.array([b["od"] - a["od"] for a, b in zip(levels, levels[1:])])
    tails = np.array([b["sd_open"] - b["sd"] for b in levels[1:]])
    return float(-np.dot(tails, steps) / np.dot(steps, steps))
