import sys

from schematic import Devices, Sheet

PORTS = ["vdd", "vss", "vref"] + [f"vin{k}" for k in range(9)] + ["sump", "sumn", "outp", "outn", "vocm"] + [
    f"pa{k}" for k in range(9)] + [f"pa{k}_b" for k in range(9)] + [
    "rb", "rb_b", "sh", "sh_b", "bs", "bt", "bx", "az2", "az2_b"]
BIDIRECTIONAL = ["vdd", "vss", "sump", "sumn", "outp", "outn"]

NOTES = {
    "in": "pixel gates onto ia, one a pixel: l=1u keeps them conducting at mid-supply\nat ss_cold; 4u/8u keeps the sampling loop under 30 kohm with a 20 kohm source",
    "ref": "vref gate onto ib and the plate short, sized as the pixel gates",
    "comp": "half-width compensation devices, source and drain on the plate, gated\nagainst the vref gate: they take back the channel charge of the gates that\nopen at the end of phase 1 and balance ia against ib",
    "cap": "unit capacitors 8.11u x 8.11u = 100 ff, top plate (c0) on the amplifier side",
    "cout": "cout, nine units a side",
    "side": "amplifier-side switches see vss, so nmos with full drive; 1u/0.13u keeps\ninjection small at about 1 kohm. bt takes a positive packet straight, bx crossed",
    "out": "cout output-plate switches sit in the feedback loop:\nwide and short so 0.9 pf sees well under 1 ns",
    "vocm": "vocm gates three times the first size: cout resets within\n200 ns of autozero near mid-supply at ss_cold",
}


def devices():
    d = Devices()

    d.group = "in"
    for k in range(9):
        d.mos(f"MNA{k}", "n", f"vin{k}", f"pa{k}", "ia", 4, 1)
        d.mos(f"MPA{k}", "p", "ia", f"pa{k}_b", f"vin{k}", 8, 1)

    d.group = "ref"
    d.mos("MNRB", "n", "vref", "rb", "ib", 4, 1)
    d.mos("MPRB", "p", "ib", "rb_b", "vref", 8, 1)
    d.mos("MNSH", "n", "ia", "sh", "ib", 4, 1)
    d.mos("MPSH", "p", "ib", "sh_b", "ia", 8, 1)

    d.group = "comp"
    d.mos("MNCA", "n", "ia", "rb_b", "ia", 2, 1)
    d.mos("MPCA", "p", "ia", "rb", "ia", 4, 1)
    d.mos("MNCB", "n", "ib", "rb_b", "ib", 2, 1)
    d.mos("MPCB", "p", "ib", "rb", "ib", 4, 1)

    d.group = "cap"
    d.capacitor("CINA", "xa", "ia", 8.11, 8.11)
    d.capacitor("CINB", "xb", "ib", 8.11, 8.11)
    d.group = "cout"
    for k in range(9):
        d.capacitor(f"COUTP{k}", "sump", "cop", 8.11, 8.11)
    for k in range(9):
        d.capacitor(f"COUTN{k}", "sumn", "con", 8.11, 8.11)

    d.group = "side"
    d.mos("MBSA", "n", "xa", "bs", "vss", 1)
    d.mos("MBSB", "n", "xb", "bs", "vss", 1)
    d.mos("MBTA", "n", "xa", "bt", "sump", 1)
    d.mos("MBTB", "n", "xb", "bt", "sumn", 1)
    d.mos("MBXA", "n", "xa", "bx", "sumn", 1)
    d.mos("MBXB", "n", "xb", "bx", "sump", 1)

    d.group = "out"
    d.mos("MNOP", "n", "outp", "az2_b", "cop", 8, ng=4)
    d.mos("MPOP", "p", "cop", "az2", "outp", 16, ng=8)
    d.mos("MNON", "n", "outn", "az2_b", "con", 8, ng=4)
    d.mos("MPON", "p", "con", "az2", "outn", 16, ng=8)

    d.group = "vocm"
    d.mos("MNVP", "n", "vocm", "az2", "cop", 6, ng=3)
    d.mos("MPVP", "p", "cop", "az2_b", "vocm", 12, ng=3)
    d.mos("MNVN", "n", "vocm", "az2", "con", 6, ng=3)
    d.mos("MPVN", "p", "con", "az2_b", "vocm", 12, ng=3)

    return d


def write(path):
    d = devices()
    ports = [(net, "io" if net in BIDIRECTIONAL else "in") for net in PORTS]
    sheet = Sheet("xschem/gen/array.py")
    sheet.place(ports, [(NOTES[group], names) for group, names in d.groups().items()], d.devices)
    sheet.write(path)
    return d


if __name__ == "__main__":
    write(sys.argv[1])
