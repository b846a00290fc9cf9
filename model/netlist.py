"""Passive devices of a filter cell, read from its SPICE subcircuit."""
from dataclasses import dataclass
from pathlib import Path

RESISTORS = {"sky130_fd_pr__res_high_po"}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
# rails on which a MOS capacitor's drain, source and body may sit, by model
MOS_RAILS = {
    "sky130_fd_pr__nfet_01v8": ("vss",),
    "sky130_fd_pr__nfet_01v8_lvt": ("vss",),
    "sky130_fd_pr__pfet_01v8": ("vss", "vdd"),
    "sky130_fd_pr__pfet_01v8_lvt": ("vss", "vdd"),
}
SWITCH = "demod_sw"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "r", "c" or "m" (MOS gate capacitance)
    nodes: tuple       # (a, b, body) for a resistor, (a, b) for a capacitor, (gate, rail) for a MOS capacitor
    model: str
    params: tuple      # (name, value) pairs as written in the cell, sorted

    @property
    def size(self):
        """What sets the device's value at a corner: a MOS capacitor's rail sets its bias."""
        rail = self.nodes[1] if self.kind == "m" else ""
        return (self.kind, self.model, rail, self.params)


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list
    opamp: tuple       # (inp, inn, out) nodes of the cell's op-amp


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_device(cell, words):
    """The kit passive or MOS capacitor of one instance line of CELL."""
    name = words[0]
    pairs = (word.split("=", 1) for word in words if "=" in word)
    params = tuple(sorted((key.lower(), value) for key, value in pairs))
    plain = [word for word in words[1:] if "=" not in word]
    model = plain[-1].lower() if plain else ""

    def check(count):
        if len(plain) != count + 1:
            raise ValueError(f"{cell}: {name} ({model}) has {len(plain) - 1} nodes, not {count}")
        if not {"w", "l"} <= set(dict(params)):
            raise ValueError(f"{cell}: {name} ({model}) has no w or no l")

    if model in RESISTORS:
        check(3)
        return Device(name, "r", tuple(plain[:3]), model, params)
    if model in CAPACITORS:
        check(2)
        return Device(name, "c", tuple(plain[:2]), model, params)
    if model in MOS_RAILS:
        check(4)
        drain, gate, source, body = plain[:4]
        if not drain == source == body:
            raise ValueError(f"{cell}: {name} ({model}) is not a capacitor: drain, source and body differ")
        if gate == body:
            raise ValueError(f"{cell}: {name} ({model}) has its gate on its own drain, source and body")
        if body not in MOS_RAILS[model]:
            raise ValueError(f"{cell}: {name} ({model}) ties drain, source and body to {body}, "
                             f"where the model cannot value it (allowed: {', '.join(MOS_RAILS[model])})")
        return Device(name, "m", (gate, body), model, params)
    raise ValueError(f"{cell}: device {name} ({model or 'no model'}) is not one the model can read")


def read_cell(path, name):
    """The subcircuit NAME from PATH: its passives and the nodes of its op-amp."""
    inside = False
    ports = ()
    devices = []
    opamp = None
    for line in logical_lines(path):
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
            raise ValueError(f"{name}: device {words[0]} is not one the model can read ({line!r})")
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1].lower() if plain else ""
        if model.startswith("opamp"):
            opamp = tuple(plain[:3])
        elif model != SWITCH:
            devices.append(read_device(name, words))
    if not inside:
        raise ValueError(f"no subcircuit {name} in {path}")
    if opamp is None:
        raise ValueError(f"{name}: no op-amp instance found")
    return Cell(name, ports, devices, opamp)
