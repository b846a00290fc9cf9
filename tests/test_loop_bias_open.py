"""The loop bench's opened bias parent against cells/bias.spice."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    """Ports and instance lines, by instance name, of one subcircuit in a netlist."""
    ports, devices, inside = None, {}, False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            devices[words[0]] = words[1:]
    assert ports is not None, f"{path} has no subcircuit {name}"
    return ports, devices


def test_opened_parent_matches_the_cell():
    cell_ports, cell = subcircuit("cells/bias.spice", "bias")
    open_ports, opened = subcircuit("benches/bias_open.inc", "bias_open")
    assert open_ports == cell_ports + ["out", "outfb", "vmidr"]
    assert sorted(opened) == sorted(cell)

    # only the buffer keeps out, every load of the buffer moves to outfb
    for name, words in cell.items():
        if name != "xbuf":
            words = ["outfb" if word == "out" else word for word in words]
        assert opened[name] == words, name


def test_loop_bench_uses_the_opened_parent():
    deck = (ROOT / "benches/loops.sp").read_text()
    assert ".include benches/bias_open.inc" in deck
    assert "bias_open" in [line.split()[-1] for line in deck.splitlines() if line.startswith("xbias ")]
