"""Passive devices of a filter cell, read from its SPICE subcircuit."""
from dataclasses import dataclass
from pathlib import Path

RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "r" or "c"
    nodes: tuple       # (a, b) for a capacitor, (a, b, body) for a resistor
    width: float
    length: float

    @property
    def size(self):
        return (self.kind, self.width, self.length)


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list
    opamp: tuple       # (inp, inn, out) nodes of the cell's op-amp


def read_cell(path, name):
    """The subcircuit NAME from PATH: its passives and the nodes of its op-amp."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    ports = ()
    devices = []
    opamp = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            inside, ports = True, tuple(words[2:])
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if not key.startswith("x"):
            raise ValueError(f"{name}: unexpected line {line!r}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model == RESISTOR:
            devices.append(Device(words[0], "r", tuple(plain[:3]), float(params["w"]), float(params["l"])))
        elif model == CAPACITOR:
            devices.append(Device(words[0], "c", tuple(plain[:2]), float(params["w"]), float(params["l"])))
        elif model.startswith("opamp"):
            opamp = tuple(plain[:3])
        # the demodulator's switch cell carries no passives of the filter path
    if not inside:
        raise ValueError(f"no subcircuit {name} in {path}")
    if opamp is None:
        raise ValueError(f"{name}: no op-amp instance found")
    return Cell(name, ports, devices, opamp)
