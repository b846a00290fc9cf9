"""Estimated area of each block of the channel, and of the channel, from the cells' device sizes.

A block's estimate is 1.3 times the sum of its device footprints at the pitch that the kit's
Magic generators draw. Capacitors stack within a block: cap_mim_m3_2 units stand over
cap_mim_m3_1 units and both over MOS capacitors, so the capacitor footprint is the largest of
the three, not their sum. The channel adds 15 % for the wiring between blocks. A drawn cell
takes its extracted area from its own sign-off report. A device that the generators cannot draw
is estimated as the nearest drawable equivalent and listed.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.netlist import logical_lines  # noqa: E402

CELLS = ROOT / "cells"
BLOCKS = {"bias": 0.05, "bpf": 0.08, "demod": 0.01, "lpf": 0.15}
CHANNEL_BUDGET = 0.35
DRAWN = ("tia_core",)
BLOCK_MARGIN = 1.3
WIRING = 1.15

MIM = {"sky130_fd_pr__cap_mim_m3_1": (2.76, 1.6), "sky130_fd_pr__cap_mim_m3_2": (5.0, 2.0)}
RESISTOR = "sky130_fd_pr__res_high_po"
STRIP_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
STRIP_GAP = 0.48
STRIP_ENDS = 4.2
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")


class AreaError(ValueError):
    pass


def read_subcircuits(folder=CELLS):
    """Every subcircuit in the folder's .spice files: name -> (ports, device lines as word lists)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for line in logical_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1]
                found[name] = (words[2:], [])
            elif key == ".ends":
                name = None
            elif name is not None:
                found[name][1].append(words)
    return found


def footprint(words, undrawable=None, cell=""):
    """(kind, um2) of one kit device line, kind being mos, moscap, mim1, mim2 or resistor.

    A MIM larger than 30 um counts as 30 um units of the same total area, and a resistor of
    another width at its own width plus the strip gap; each such device is added to undrawable.
    """
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    model = plain[-1]

    def size(key):
        if key not in params:
            raise AreaError(f"{words[0]}: no {key}")
        return float(params[key])

    if model in MIM:
        extra_w, extra_l = MIM[model]
        side = max(size("w"), size("l"))
        kind = "mim1" if model.endswith("m3_1") else "mim2"
        if side > 30:
            if undrawable is not None:
                undrawable.append(f"{cell}.{words[0]} ({model} {size('w')} x {size('l')} um)")
            units = size("w") * size("l") / 900
            return kind, units * (30 + extra_w) * (30 + extra_l)
        return kind, (size("w") + extra_w) * (size("l") + extra_l)
    if model == RESISTOR:
        width = size("w")
        if not any(abs(width - drawn) < 1e-9 for drawn in STRIP_WIDTHS) and undrawable is not None:
            undrawable.append(f"{cell}.{words[0]} (res_high_po {width} um wide)")
        return "resistor", (size("l") + STRIP_ENDS) * (width + STRIP_GAP)
    if model in MOS:
        fingers = int(params.get("nf", 1))
        drain, _, source, body = plain[:4]
        kind = "moscap" if drain == source == body else "mos"
        return kind, (fingers * (size("l") + 0.29) + 1.7) * (size("w") / fingers + 2.1)
    raise AreaError(f"{words[0]}: no footprint for {model}")


def block_footprint(name, subcircuits, undrawable=None):
    """Summed footprints of a block, um2, by kind, with its subcircuit instances expanded."""
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name} in cells/")
    totals = {"mos": 0.0, "moscap": 0.0, "mim1": 0.0, "mim2": 0.0, "resistor": 0.0}
    for words in subcircuits[name][1]:
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in subcircuits:
            for kind, value in block_footprint(model, subcircuits, undrawable).items():
                totals[kind] += value
        elif model.startswith("sky130_fd_pr__"):
            kind, value = footprint(words, undrawable, name)
            totals[kind] += value
        else:
            raise AreaError(f"{name}: {words[0]} ({model}) is neither a kit device nor a cell")
    return totals


def block_estimate(totals):
    """The block's estimate in um2: transistors and resistors summed, capacitors stacked."""
    capacitors = max(totals["moscap"], totals["mim1"], totals["mim2"])
    return BLOCK_MARGIN * (totals["mos"] + totals["resistor"] + capacitors)


def drawn_area(cell, reports):
    """CELL.area_um2 of a drawn cell from the report.json of its own sign-off."""
    path = Path(reports) / cell / "report.json"
    if not path.exists():
        raise AreaError(f"{cell} is drawn but {path} is missing: run its sign-off first")
    figures = json.loads(path.read_text()).get("figures", {})
    figure = f"{cell}.area_um2"
    if not isinstance(figures.get(figure), (int, float)):
        raise AreaError(f"{path} holds no {figure}")
    return float(figures[figure])


def table(subcircuits, drawn, undrawable=None):
    rows = []
    total = 0.0
    for cell, area in drawn.items():
        rows.append((cell, "drawn, sign-off", area, None))
        total += area
    for name, budget in BLOCKS.items():
        area = block_estimate(block_footprint(name, subcircuits, undrawable))
        rows.append((name, "estimate", area, budget))
        total += area
    rows.append(("channel", "with 15 % wiring", WIRING * total, CHANNEL_BUDGET))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reports", default=str(ROOT / "build" / "signoff"),
                        help="folder of the drawn cells' sign-off runs")
    args = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits()
        drawn = {cell: drawn_area(cell, args.reports) for cell in DRAWN}
        undrawable = []
        rows = table(subcircuits, drawn, undrawable)
    except (AreaError, OSError, json.JSONDecodeError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("| block | source | area (mm2) | budget (mm2) | within |")
    print("|---|---|---|---|---|")
    for name, source, area, budget in rows:
        within = "" if budget is None else ("yes" if area <= budget * 1e6 else "no")
        budget_text = "" if budget is None else f"{budget:.2f}"
        print(f"| {name} | {source} | {area / 1e6:.4f} | {budget_text} | {within} |")
    print()
    undrawable = list(dict.fromkeys(undrawable))
    print(f"Devices the generators cannot draw: {len(undrawable)}")
    for device in undrawable:
        print(f"- {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
