"""Runs a bench deck's own control lines on a stand-in circuit with a known answer.

A bench reaches its circuit through `.include` lines. The stand-in replaces
those lines with a test fixture from tests/cases/, so that the deck's
analyses, measures and guards run unchanged on signals whose figures are
known in advance.
"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def swap_includes(deck_text, fixtures):
    """The deck with each `.include NAME` listed in fixtures replaced by that fixture's text."""
    lines = []
    used = set()
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in fixtures:
            replacement = fixtures[words[1]]
            used.add(words[1])
            if replacement is not None:
                lines.append((CASES / replacement).read_text())
            continue
        lines.append(line)
    missing = set(fixtures) - used
    if missing:
        raise ValueError(f"deck has no include of {sorted(missing)}")
    return "\n".join(lines) + "\n"


def run_bench(deck, fixtures, tmp_path, vdd=1.8, temp=27, params=None, edit=None):
    """Figures printed by the deck on the stand-in, with ngspice's output and exit status.

    params adds `.param` lines ahead of `.end`, where they override the
    fixture's own (the supply comes as vdd, as signoff gives it). edit, if given, changes the assembled deck text.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    text = swap_includes((ROOT / deck).read_text(), fixtures)
    title, _, body = text.partition("\n")
    header = [f".param vdd={vdd}", f".temp {temp}"]
    text = "\n".join([title, *header, body])
    # the last definition of a parameter wins, so overrides follow the fixture's own
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    head, end, tail = text.rpartition("\n.end")
    if not end:
        raise ValueError(f"{deck} has no .end line")
    text = head + "\n" + overrides + end.lstrip("\n") + tail
    if edit is not None:
        text = edit(text)
    path = Path(tmp_path) / Path(deck).name
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result
