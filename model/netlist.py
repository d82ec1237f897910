"""Devices and capacitors of a SPICE netlist, for the model's parameters."""

from dataclasses import dataclass, field


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def mos(self):
        return [e for e in self.elements if e.model in ("sg13_lv_nmos", "sg13_lv_pmos")]

    def mim(self):
        return [e for e in self.elements if e.model == "cap_cmim"]

    def wiring(self):
        """Plain capacitors as (net, net, farads)."""
        return [(e.nodes[0], e.nodes[1], e.params["value"])
                for e in self.elements if e.model == "c"]


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(path):
    """Every subcircuit of a netlist, by lower-case name."""
    with open(path) as handle:
        text = handle.read()
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = Subckt(words[1], words[2:])
            subckts[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xc":
            current.elements.append(element(words, line))
    return subckts


def element(words, line):
    if words[0][0] == "c":
        if len(words) < 4:
            raise ValueError(f"capacitor without a value: {line}")
        return Element(words[0], words[1:3], "c", {"value": number(words[3])})
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            positional.append(word)
    if not positional:
        raise ValueError(f"instance without a cell: {line}")
    return Element(words[0], positional[:-1], positional[-1], params)
