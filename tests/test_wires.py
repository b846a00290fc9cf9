"""Every wiring-estimate capacitor in the benches lands on a net that exists.

ngspice joins a top-level node named xdut.net to that net of the flattened
instance, but a misspelt name silently makes a new floating node instead.
"""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# wire file, and the file whose instances its node paths start from
WIRED = [
    ("benches/wires.inc", "benches/fourel_fixture.inc"),
    ("benches/tia_fixture.inc", "benches/tia_fixture.inc"),
    ("benches/loops.sp", "benches/loops.sp"),
]


def spice_lines(text, deck=False):
    """Netlist lines with continuations joined; a deck's title and control section are left out."""
    lines = []
    control = False
    for raw in text.splitlines()[1 if deck else 0:]:
        line = raw.split(";")[0].strip()
        word = line.split()[0].lower() if line else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element_nodes(line):
    """Nodes of one element line, and the subcircuit it instantiates, if any."""
    tokens = [t for t in line.split() if "=" not in t]
    kind = tokens[0][0].lower()
    if kind == "x":
        return tokens[1:-1], tokens[-1].lower()
    if kind in "rclvi":
        return tokens[1:3], None
    raise ValueError(f"unexpected element: {line}")


def parse_netlist(text, deck=False):
    """Subcircuits as {name: (nodes, {instance: subcircuit})}, and the top level the same way."""
    subckts = {}
    top = (set(), {})
    current = top
    for line in spice_lines(text, deck):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            current = (set(t for t in tokens[2:] if "=" not in t), {})
            subckts[tokens[1].lower()] = current
        elif word == ".ends":
            current = top
        elif not word.startswith("."):
            nodes, child = element_nodes(line)
            current[0].update(n.lower() for n in nodes)
            if child:
                current[1][line.split()[0].lower()] = child
    return subckts, top


def resolve(path, subckts, top):
    """Follows instance names down to a net; raises KeyError when any step is missing."""
    *instances, net = path.lower().split(".")
    nodes, children = top
    for instance in instances:
        nodes, children = subckts[children[instance]]
    if net not in nodes:
        raise KeyError(net)


def cell_library():
    text = "\n".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.spice")))
    return parse_netlist(text)[0]


def wire_nodes(path):
    nodes = []
    for line in spice_lines((ROOT / path).read_text(), path.endswith(".sp")):
        name = line.split()[0].lower()
        if name.startswith("cw_"):
            nodes.append(element_nodes(line)[0][0])
    return nodes


@pytest.mark.parametrize("wires,fixture", WIRED)
def test_every_wire_lands_on_a_net(wires, fixture):
    subckts = cell_library()
    _, top = parse_netlist((ROOT / fixture).read_text(), fixture.endswith(".sp"))
    nodes = wire_nodes(wires)
    assert nodes, f"{wires} has no wiring estimate"
    for node in nodes:
        resolve(node, subckts, top)


SAMPLE = """
.subckt inner a b
r1 a mid 1k
c1 mid b 1p
.ends
.subckt outer p q
x1 p q inner
.ends
xdut in 0 outer
"""


def test_resolves_a_net_two_levels_down():
    subckts, top = parse_netlist(SAMPLE)
    resolve("xdut.x1.mid", subckts, top)
    resolve("in", subckts, top)


@pytest.mark.parametrize("path", ["xdut.x1.middle", "xdut.x2.mid", "xdev.x1.mid", "floating"])
def test_misspelt_node_fails(path):
    subckts, top = parse_netlist(SAMPLE)
    with pytest.raises(KeyError):
        resolve(path, subckts, top)


def test_deck_title_and_control_section_are_skipped():
    deck = "loop bench\n" + SAMPLE + ".control\nset num_threads=1\nlet x = 1\n.endc\n.end\n"
    subckts, top = parse_netlist(deck, deck=True)
    resolve("xdut.x1.mid", subckts, top)
    with pytest.raises(KeyError):
        resolve("loop", subckts, top)


def test_garbled_element_fails():
    with pytest.raises(ValueError):
        parse_netlist("q1 a b c npn\n")
