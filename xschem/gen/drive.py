import sys

from schematic import Devices, Sheet

INPUTS = ["clk", "en", "hold_b", "az"] + [f"sel{k}" for k in range(9)] + [
    "take", "xfer", "xp_b", "xn_b", "samp", "strobe_b", "clr_b"]
BIDIRECTIONAL = ["vdd", "vss", "ready", "valid", "err"]
PORTS = ["vdd", "vss", "vdds", "clk", "en", "arm", "hold_b", "az"] + [f"sel{k}" for k in range(9)] + [
    "take", "xfer", "xp_b", "xn_b", "samp", "strobe_b", "clr_b", "ready", "valid", "err",
    "p1", "p1_b", "p2", "p2_b", "az1", "az1_b", "az2", "az2_b", "holdo", "sampo", "samp_b", "samd",
    "samd_b", "strb", "clro"] + [f"pa{k}" for k in range(9)] + [f"pa{k}_b" for k in range(9)] + [
    "rb", "rb_b", "sh", "sh_b", "bt", "bx"]

NOTES = {
    "MHDR": "seq rail header: hv pmos 100u/0.45u in 10 fingers,\nabout 0.3 kohm on at ss_cold and 1 na off at ff_hot",
    "MCUT": "0.15u/1u: holds vdds and the seq outputs\nat vss in power-down",
    "CDEC": "45u x 45u, 3 pf: a clock edge of seq\ndroops vdds by less than 0.15 v",
    "HG": "header gate: the 0.15u/6u nmos turns the header\non slowly (soft start), the 1u pmos\nturns it off within 1 ns",
    "RS": "rail sense: two stacked 0.15u nmos against\na 2u pmos trip near 0.6 vdd",
    "ARM": "arm: en and the rail up; seq's en\nand the isolation enable",
    "A": "clock gate: 1.5u clk pmos so a_b rises fast,\nthe edge that opens phase 1; pmos of a\nat l=0.2 because it is off in power-down",
    "CK": "phase-2 clock, high in power-down so the\nphase-2 pmos stacks hold two off devices;\nsized so phase 2 opens as early as phase 1",
    "R1": "phase-1 delay: 0.5u x 62u rppd\ninto 5.72u cap_cmim",
    "H1": "reader: 4u pmos against a 0.3u/1u nmos trips\nnear vdd - |vtp|, so a slow pmos shortens\nthe stage that wcs passives lengthen",
    "R2": "phase-2 delay: 99u, longer because a_b\nstarts it one gate before a starts phase 1",
    "H2": "hold_b stops phase 2 until\nthe wake-up count releases it",
    "P1X": "p1x 3u/4u: drives the ten\nplate nands and p1_b",
    "P1B": "p1_b: cmfb pmos switches and the\nclosing input of bs",
    "P1": "bs and cmfb p1: 2u nmos on a_b opens the\namplifier side first; closes from p1_b,\ntwo gates after p1x like the plates",
    "P2X": "p2x: drives the sh nand and p2_b",
    "P2B": "p2_b: cmfb pmos switches and the\nclosing input of p2, bt and bx",
    "P2": "cmfb p2: closes with bt and bx",
    "BT": "bt and bx: 1u nmos on ck opens the\namplifier side first; the sign of the\npacket picks one of them",
    "PA0": "pixel gate drivers: 4u nand stack and 3u pmos\nclose the 4u/1u and 8u/1u gate within the\nedge of bs; inverter pmos 4u at l=0.2\nbecause it is off in power-down",
    "RB": "vref gate and four compensation devices:\nabout three pixel loads",
    "SH": "plate short: one gate pair",
    "HO": "hold forced high in power-down",
    "Z1": "az1 = az or hold",
    "ZS": "0.15u/1u pmos: az2 opens after az1;\na long pmos leaks little at ff_hot",
    "Z2": "az2 and az2_b drive the output-plate\nand vocm gates",
    "SA": "samp forced high in power-down",
    "SS": "0.15u/1u pmos: samd opens after samp",
    "ST": "strobe only in phase 1",
    "CL": "clr forced high in power-down",
    "O": "0.3u clamps: ready, valid and err\nat vss in power-down",
    "CW": "estimated wire loads",
}


def devices():
    d = Devices(finger_um=4)

    # seq rail
    d.group = "MHDR"
    d.mos("MHDR", "hp", "vdds", "hg", "vdd", 100, 0.45, ng=10)
    d.group = "MCUT"
    d.mos("MCUT", "n", "vdds", "hg", "vss", 0.15, 1)
    d.group = "CDEC"
    d.capacitor("CDEC", "vdds", "vss", 45, 45)

    # enable, rail sense and isolation
    d.group = "EN"
    d.inv("EN", "en_b", "en", 0.3, 0.6)
    d.group = "HG"
    d.inv("HG", "hg", "en", 0.15, 1, ln=6)
    d.group = "RS"
    d.mos("MNRSa", "n", "low", "vdds", "rs_n", 0.15)
    d.mos("MNRSb", "n", "rs_n", "vdds", "vss", 0.15)
    d.mos("MPRS", "p", "low", "vdds", "vdd", 2)
    d.group = "ARM"
    d.nor("ARM", "arm", ["low", "en_b"], 0.3, 0.6)
    d.group = "PD"
    d.inv("PD", "pd", "arm", 0.3, 0.6, lp=0.2)

    # clock gate
    d.group = "A"
    d.nand("A", "a_b", ["clk", "arm", "hold_b"], 0.6, [1.5, 0.6, 0.6])
    d.inv("A", "a", "a_b", 0.6, 1.2, lp=0.2)

    # rc stages and their readers
    d.group = "R1"
    d.resistor("R1", "a", "rc1", 0.5, 62)
    d.capacitor("C1", "rc1", "vss", 5.72, 5.72)
    d.group = "R2"
    d.resistor("R2", "a_b", "rc2", 0.5, 99)
    d.capacitor("C2", "rc2", "vss", 5.72, 5.72)
    d.group = "H1"
    d.nand("H1", "h1", ["rc1", "arm"], [0.3, 0.3], [4, 0.3], ln=[1, 0.13])
    d.group = "H2"
    d.nand("H2", "h2", ["rc2", "arm", "hold_b"], [0.3, 0.3, 0.3], [4, 0.3, 0.3], ln=[1, 0.13, 0.13])

    # phases
    d.group = "CK"
    d.nor("CK", "ck_b", ["clk", "pd"], 0.8, 1)
    d.inv("CK", "ck", "ck_b", 1, 2)
    d.group = "P1X"
    d.nor("P1X", "p1x", ["h1", "a_b"], 3, 4)
    d.group = "P1B"
    d.inv("P1B", "p1_b", "p1x", 1.5, 2)
    d.group = "P1"
    d.nor("P1", "p1", ["p1_b", "a_b"], 2, 4)
    d.group = "P2X"
    d.nor("P2X", "p2x", ["h2", "ck"], 0.6, 2)
    d.group = "P2B"
    d.inv("P2B", "p2_b", "p2x", 1.5, 2)
    d.group = "P2"
    d.nor("P2", "p2", ["p2_b", "ck"], 0.6, 1.5)
    d.group = "BT"
    d.nor("BT", "bt", ["p2_b", "xp_b", "ck"], [1, 0.3, 1], 2)
    d.group = "BX"
    d.nor("BX", "bx", ["p2_b", "xn_b", "ck"], [1, 0.3, 1], 2)

    # input plates
    for k in range(9):
        d.group = f"PA{k}"
        d.nand(f"PA{k}", f"pa{k}_b", ["p1x", f"sel{k}"], 4, 3)
        d.inv(f"PA{k}", f"pa{k}", f"pa{k}_b", 3, 4, lp=0.2)
    d.group = "RB"
    d.nand("RB", "rb_b", ["p1x", "take"], 6, 4)
    d.inv("RB", "rb", "rb_b", 5, 8, lp=0.2)
    d.group = "SH"
    d.nand("SH", "sh_b", ["p2x", "xfer"], 3, 3)
    d.inv("SH", "sh", "sh_b", 2, 3, lp=0.2)

    # amplifier and cmfb
    d.group = "HO"
    d.nand("HO", "holdo", ["hold_b", "arm"], 0.3, 0.4)
    d.group = "Z1"
    d.nor("Z1", "az1_b", ["holdo", "az"], 0.3, 0.6, lp=0.2)
    d.inv("Z1", "az1", "az1_b", 0.3, 0.6)
    d.group = "ZS"
    d.mos("MNZS", "n", "az1s_b", "az1", "vss", 0.3)
    d.mos("MPZS", "p", "az1s_b", "az1", "vdd", 0.15, 1)
    d.group = "Z2"
    d.nand("Z2", "az2", ["az1_b", "az1s_b"], 1, 1.2, lp=0.2)
    d.inv("Z2", "az2_b", "az2", 0.5, 1.2, lp=0.2)

    # comparator
    d.group = "SA"
    d.nor("SA", "samp_b", ["samp", "pd"], 0.3, 0.6, lp=0.2)
    d.inv("SA", "sampo", "samp_b", 0.3, 0.6)
    d.group = "SS"
    d.mos("MNSS", "n", "samps_b", "sampo", "vss", 0.3)
    d.mos("MPSS", "p", "samps_b", "sampo", "vdd", 0.15, 1)
    d.group = "SD"
    d.nand("SD", "samd", ["samp_b", "samps_b"], 0.6, 0.8, lp=0.2)
    d.inv("SD", "samd_b", "samd", 0.4, 0.8, lp=0.2)
    d.group = "ST"
    d.nor("ST", "strb", ["strobe_b", "p1_b"], 0.3, 0.6, lp=0.2)
    d.group = "CL"
    d.nand("CL", "clro", ["clr_b", "arm"], 0.3, 0.3)

    # macro outputs
    d.group = "O"
    for k, net in enumerate(["ready", "valid", "err"]):
        d.mos(f"MNO{k}", "n", net, "pd", "vss", 0.3)

    # wire loads
    d.group = "CW"
    for net, femto in [("p1x", 10), ("p1", 10), ("p2x", 5), ("p2", 5), ("bt", 5), ("bx", 5),
                       ("rb", 5), ("rb_b", 5), ("sh", 5), ("sh_b", 5)]:
        d.wire(f"CW{net.upper()}", net, femto)
    for k in range(9):
        d.wire(f"CWPA{k}", f"pa{k}", 5)
        d.wire(f"CWPB{k}", f"pa{k}_b", 5)
    return d


def write(path):
    d = devices()
    ports = [(net, "io" if net in BIDIRECTIONAL else "in" if net in INPUTS else "out") for net in PORTS]
    sheet = Sheet("xschem/gen/drive.py")
    sheet.place(ports, [(NOTES.get(group, ""), names) for group, names in d.groups().items()], d.devices)
    sheet.write(path)
    return d


if __name__ == "__main__":
    write(sys.argv[1])
