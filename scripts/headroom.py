"""Saturation margin (vds - vdsat) of every transistor that must stay saturated, as a table for doc/.

Two runs of the channel's schematic through `signoff sim`: its dark operating point at ss_cold
with the nominal devices and five mismatch samples, and the last reference period of the
500 nA full-scale run at the highest-gain crossing. Tails and mirrors must keep 100 mV at
ss_cold, and output devices 50 mV at full scale on the crossing.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from area import read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "headroom"
TOP = "fourel"
SAMPLES = 5
OP_CORNER = "ss_cold"
FULL_CORNER = "tt_cold_lowv_maxgain"
LIMITS = {"tail": 100.0, "mirror": 100.0, "output": 50.0}
MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt)?$")

# role of each transistor by cell and instance name; a device that matches none is an error
ROLES = {
    "bias_core": [(r"xmsp|xmsn|xmst", "start-up"), (r"xmn2|xmn1|xmp", "mirror"), (r"xmo", "mirror")],
    "opamp": [(r"xmb", "mirror"), (r"xmt$", "tail"), (r"xm[12]$", "pair"), (r"xm[34]$", "mirror"),
              (r"xm[67]", "output")],
    "opamp_chop": [(r"xs", "switch"), (r"xmb", "mirror"), (r"xmt$", "tail"), (r"xm[12]$", "pair"),
                   (r"xm[34]$", "mirror"), (r"xm[67]", "output")],
    "opamp_lp": [(r"xmb", "mirror"), (r"xmt$", "tail"), (r"xm[12]$", "pair"), (r"xm[34]$", "mirror"),
                 (r"xm5[ab]$|xm9c$", "cascode"), (r"xm(9|10)$", "mirror"), (r"xm[67]", "output")],
    "tia_core": [(r"xmb", "mirror"), (r"xmt$", "tail"), (r"xm[12]$", "pair"), (r"xm[34]$", "mirror"),
                 (r"xm[67]", "output")],
    "demod_sw": [(r"x", "switch")],
}
JUDGED = ("tail", "mirror", "output")
# listed with their margins but held to no figure
LISTED = JUDGED + ("cascode",)


class HeadroomError(RuntimeError):
    pass


def transistors(subcircuits, cell=TOP, path="xdut"):
    """(instance path, cell, device, model line) of every transistor under CELL, MOS capacitors left out."""
    found = []
    for words in subcircuits[cell][1]:
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model in subcircuits:
            found += transistors(subcircuits, model, f"{path}.{words[0]}")
            continue
        match = MOS.match(model)
        if not match:
            continue
        drain, _, source, body = plain[:4]
        if drain == source == body:
            continue
        found.append((f"{path}.{words[0]}", cell, words[0], model))
    return found


def role(cell, device):
    for pattern, name in ROLES.get(cell, []):
        if re.match(pattern, device):
            return name
    raise HeadroomError(f"{cell}.{device} has no role in the headroom table")


def figure_name(path):
    return "m_" + path.removeprefix("xdut.").replace(".", "_")


def parameter(path, model, name):
    return f"@m.{path}.m{model}[{name}]"


def op_deck(devices):
    lines = ["channel dark operating point, saturation margin of each transistor",
             ".include benches/fourel_fixture.inc", ".control", "set num_threads=1",
             "alterparam ipk=0", "reset", "op",
             "let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1",
             "echo \"op_ok = $&op_ok\""]
    for path, _, _, model in devices:
        vds, vdsat = parameter(path, model, "vds"), parameter(path, model, "vdsat")
        lines += [f"let margin = 1e3*(abs({vds}) - abs({vdsat}))", f"echo \"{figure_name(path)} = $&margin\""]
    return "\n".join(lines + [".endc", ".end", ""])


def full_deck(devices):
    """The full-scale deck. The device saves follow the reset, which drops them, and a parameter left
    unsaved would read as its last value alone, so every margin is taken only from a full vector."""
    saves = [f"save {parameter(p, m, 'vds')} {parameter(p, m, 'vdsat')}" for p, _, _, m in devices]
    lines = ["channel at 500 nA peak, least saturation margin of each transistor over the last period",
             ".include benches/fourel_fixture.inc", ".control", "set num_threads=1",
             "alterparam ipk=500n", "reset", "save v(out) v(vmid)", *saves,
             "tran 20n 4m 3.95m 100n",
             "let points = length(v(out))",
             "let peak = 1e3*vecmax(v(out) - v(vmid))",
             "echo \"out_peak_mv = $&peak\""]
    for path, _, _, model in devices:
        vds, vdsat = parameter(path, model, "vds"), parameter(path, model, "vdsat")
        lines += ["let margin = -1e6",
                  f"if length({vds}) = points and length({vdsat}) = points and points gt 100",
                  f"  let margin = 1e3*vecmin(abs({vds}) - abs({vdsat}))", "end",
                  f"echo \"{figure_name(path)} = $&margin\""]
    return "\n".join(lines + [".endc", ".end", ""])


def config_text():
    return "\n".join([
        "# written by scripts/headroom.py; the corners come from the crossings",
        'include = "sweeps/crossings.toml"', "",
        "[[bench]]", 'name = "headroom_op"', 'deck = "build/headroom/headroom_op.sp"', "",
        "[[bench]]", 'name = "headroom_full"', 'deck = "build/headroom/headroom_full.sp"', ""])


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$", re.M)


def read_logs(folder):
    """Figures printed in each run.log under FOLDER: {run folder name: {figure: value}}."""
    runs = {}
    for log in sorted(Path(folder).rglob("run.log")):
        values = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        runs[str(log.parent.relative_to(folder))] = values
    if not runs:
        raise HeadroomError(f"no run.log under {folder}")
    return runs


def run(bench, corner, samples, out):
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", str(OUT / "headroom.toml"), bench, "--corner", corner,
               "--samples", str(samples), "--schematic", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    return read_logs(out)


def margins(runs, devices):
    """Nominal and least margin of each device over the runs, mV; a missing figure is an error."""
    table = {}
    for path, *_ in devices:
        name = figure_name(path)
        values = [figures.get(name) for figures in runs.values()]
        if any(value is None for value in values):
            raise HeadroomError(f"{name} missing from a run")
        table[path] = values
    return table


def write_table(devices, nominal_runs, sample_runs, full_runs):
    for runs in (nominal_runs, sample_runs):
        for figures in runs.values():
            if figures.get("op_ok") != 1:
                raise HeadroomError("an operating point is not in the expected state")
    if len(nominal_runs) != 1 or len(sample_runs) != SAMPLES or len(full_runs) != 1:
        raise HeadroomError("runs missing: expected one nominal, five samples and one full-scale run")
    nominal = margins(nominal_runs, devices)
    op = margins(sample_runs, devices)
    full = margins(full_runs, devices)
    lines = [f"| device | cell | role | {OP_CORNER}, nominal (mV) | {OP_CORNER}, least of {SAMPLES} samples (mV) "
             f"| full scale at {FULL_CORNER} (mV) | needs (mV) | met |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for path, cell, device, _ in devices:
        kind = role(cell, device)
        if kind not in LISTED:
            continue
        first = nominal[path][0]
        least = min(op[path] + nominal[path])
        at_full = min(full[path])
        if kind in JUDGED:
            need = LIMITS[kind]
            judged = at_full if kind == "output" else least
            met = "yes" if judged >= need else "no"
            need_text = f"{need:.0f}"
        else:
            met, need_text = "", ""
        if met == "no":
            misses.append(path)
        lines.append(f"| {path.removeprefix('xdut.')} | {cell} | {kind} | {first:.0f} | {least:.0f} | {at_full:.0f} "
                     f"| {need_text} | {met} |")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits()
        devices = transistors(subcircuits)
        for _, cell, device, _ in devices:
            role(cell, device)
        judged = [d for d in devices if role(d[1], d[2]) in LISTED]
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "headroom_op.sp").write_text(op_deck(judged))
        (OUT / "headroom_full.sp").write_text(full_deck(judged))
        (OUT / "headroom.toml").write_text(config_text())
        nominal_runs = run("headroom_op", OP_CORNER, 0, OUT / "nominal")
        sample_runs = run("headroom_op", OP_CORNER, SAMPLES, OUT / "samples")
        full_runs = run("headroom_full", FULL_CORNER, 0, OUT / "full")
        lines, misses = write_table(judged, nominal_runs, sample_runs, full_runs)
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("# Saturation margins\n")
    print(f"Generated by scripts/headroom.py (`make headroom`). Each margin is |vds| - |vdsat| of one transistor "
          f"of the channel's schematic: the dark operating point at {OP_CORNER}, nominal and the least over "
          f"{SAMPLES} mismatch samples, and the least over the last reference period of the 500 nA peak run "
          f"at the crossing {FULL_CORNER}, where the output is highest. Tails and mirrors need "
          f"{LIMITS['tail']:.0f} mV at {OP_CORNER} and output devices {LIMITS['output']:.0f} mV at full scale. "
          "Diode-connected devices show their gate voltage less vdsat. Cascodes are listed but held to no figure. "
          "Switches, start-up devices, input pairs and MOS capacitors are left out.\n")
    print("\n".join(lines))
    print()
    print("Below their need: " + (", ".join(m.removeprefix("xdut.") for m in misses) if misses else "none") + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())
