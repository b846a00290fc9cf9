"""Block simulations at the corner under test, and the parameters read from them.

The deck model/blocks.sp holds the block circuits. It is run once, with the
corner's header and cell netlist from signoff, plus one instance of every
passive and MOS capacitor size found in the filter cells, valued at that corner.
"""
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import read_cell

ROOT = Path(__file__).resolve().parent.parent
FILTER_CELLS = {"bpf": "cells/bpf.spice", "demod": "cells/demod.spice", "lpf": "cells/lpf.spice"}
PASSIVE_FREQUENCY = 20e3
# where the filter nodes rest, as a share of the supply
REST_SHARE = 0.46
# the swing ramps of model/blocks.sp
RAMP_START = 1e-3
RAMP_LENGTH = 20e-3
CURVE_FLOOR = 1e-4
OUTPUTS = ("rest.txt", "passive_op.txt", "ac.txt", "passive_ac.txt", "swing.txt", "swing_lpf.txt",
           "noise_front.txt", "noise_inv.txt", "noise_lpf.txt")


class BlockRunError(RuntimeError):
    pass


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockRunError(f"not set: {', '.join(missing)}")
        return cls(*(Path(os.environ[name]).resolve() for name in names))


@dataclass
class Parameters:
    frequency: np.ndarray          # Hz, of the ac runs
    tia: np.ndarray                # transimpedance, ohm, complex
    bpf: np.ndarray                # band-pass gain in the channel, complex
    opamp_gain: dict               # open-loop gain of each op-amp, complex
    cells: dict                    # filter cells from cells/
    values: dict                   # (kind, w, l) -> value, ohm or farad
    bodies: dict                   # (kind, w, l) -> body capacitance of a resistor, farad
    rest: dict                     # output offsets at rest, V
    swing: dict                    # stage -> (low, high) output swing about vmid, V
    curves: dict                   # stage -> (linear output, actual output), V
    noise: dict = field(default_factory=dict)   # name -> (frequency, density V/rtHz)


def passive_lines(cells):
    """Netlist and control lines for one instance of every passive size.

    A MOS capacitor is valued with its gate at the filter nodes' rest level
    (REST_SHARE of the supply) and its drain, source and body on their rail.
    """
    sizes = sorted({device.size for cell in cells.values() for device in cell.devices})
    netlist, op_lines, ac_lines, drive = [], [], [], []
    for k, (kind, model, rail, params) in enumerate(sizes):
        values = " ".join(f"{key}={value}" for key, value in params)
        if kind == "r":
            netlist += [
                f"xpr{k} pr{k}a pr{k}b pr{k}s {model} {values}",
                f"vpr{k}a pr{k}a 0 dc 1.3",
                f"vpr{k}b pr{k}b 0 dc 0.3",
                f"vpr{k}s pr{k}s 0 dc 0 ac 0",
            ]
            op_lines.append(f"let p{k} = 1/abs(i(vpr{k}b))")
            ac_lines.append(f"let p{k} = abs(imag(i(vpr{k}s)))/(2*pi*{PASSIVE_FREQUENCY})")
            drive.append(f"alter vpr{k}s acmag = 1")
        elif kind == "c":
            netlist += [
                f"xpc{k} pc{k}a pc{k}b {model} {values}",
                f"vpc{k}a pc{k}a 0 dc 0 ac 0",
                f"vpc{k}b pc{k}b 0 dc 0",
            ]
            op_lines.append(f"let p{k} = 0")
            ac_lines.append(f"let p{k} = abs(imag(i(vpc{k}b)))/(2*pi*{PASSIVE_FREQUENCY})")
            drive.append(f"alter vpc{k}a acmag = 1")
        else:
            level = "{vdd}" if rail == "vdd" else "0"
            netlist += [
                f"xpm{k} pm{k}t pm{k}g pm{k}t pm{k}t {model} {values}",
                f"vpm{k}g pm{k}g 0 dc {{{REST_SHARE}*vdd}} ac 0",
                f"vpm{k}t pm{k}t 0 dc {level}",
            ]
            op_lines.append(f"let p{k} = 0")
            ac_lines.append(f"let p{k} = abs(imag(i(vpm{k}t)))/(2*pi*{PASSIVE_FREQUENCY})")
            drive.append(f"alter vpm{k}g acmag = 1")
    names = " ".join(f"p{k}" for k in range(len(sizes)))
    op_lines.append(f"wrdata passive_op.txt {names}")
    # the passives get their ac drive only for their own run, so the channel's ac run is clean
    ac_lines = drive + [f"ac lin 1 {PASSIVE_FREQUENCY} {PASSIVE_FREQUENCY}"] + ac_lines
    ac_lines.append(f"wrdata passive_ac.txt {names}")
    return sizes, netlist, op_lines, ac_lines


def with_corner(corner, deck, netlist=()):
    """A deck of model/ behind the corner's header and netlist, its includes made absolute."""
    title, _, body = (ROOT / "model" / deck).read_text().partition("\n")
    body = body.replace(".include cells/", f".include {ROOT}/cells/")
    head = [title, f".include {corner.header}", f".include {corner.netlist}", *netlist]
    return "\n".join(head) + "\n" + body


def compose_deck(corner, cells):
    """The block deck with one instance of each passive size of the filter cells."""
    sizes, netlist, op_lines, ac_lines = passive_lines(cells)
    body = with_corner(corner, "blocks.sp", netlist)
    body = body.replace("PASSIVE_OP", "\n".join(op_lines))
    body = body.replace("PASSIVE_AC", "\n".join(ac_lines))
    return sizes, body


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"block run wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockRunError(f"{path.name} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BlockRunError(f"{path.name}: {error}") from None
    if data.shape[1] != len(names):
        raise BlockRunError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path.name} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def swing_limits(drive, output, slope_share=0.5):
    """Output levels about vmid where the incremental gain falls to slope_share of its value at rest.

    The swing is read on each side of the rest point, which is where the drive is nearest zero.
    """
    slope = np.gradient(output, drive)
    rest = int(np.argmin(np.abs(drive)))
    nominal = slope[rest]
    if abs(nominal) == 0 or not np.isfinite(nominal):
        raise BlockRunError("stage has no gain at rest")
    ratio = slope / nominal
    upper = rest
    while upper + 1 < len(drive) and ratio[upper + 1] > slope_share:
        upper += 1
    lower = rest
    while lower > 0 and ratio[lower - 1] > slope_share:
        lower -= 1
    if upper == len(drive) - 1 or lower == 0:
        raise BlockRunError("stage did not clip within its sweep")
    levels = sorted((output[lower], output[upper]))
    return levels[0], levels[1]


def stage_curve(drive, output, swing):
    """Static transfer of a stage as (linear output, actual output), sorted by the first.

    The line has the stage's slope at rest, taken over a tenth of its swing, so the
    curve leaves small signals to the ac response. A ramp's lag behind a slow stage
    is a constant shift of the drive, which the line's offset absorbs.
    """
    low, high = swing
    rest = int(np.argmin(np.abs(drive)))
    near = np.abs(output - output[rest]) < (high - low) / 20
    if np.count_nonzero(near) < 5:
        raise BlockRunError("too few ramp points near a stage's rest point")
    slope, offset = np.polyfit(drive[near], output[near], 1)
    linear = offset + slope * drive

    # departures under 0.1 mV are the ramp's own step noise, not compression
    departure = output - linear
    departure = np.sign(departure) * np.maximum(np.abs(departure) - CURVE_FLOOR, 0)
    order = np.argsort(linear)
    return linear[order], (linear + departure)[order]


def write_spiceinit(folder):
    """ngspice start-up file of the run folder, with signoff's mismatch behaviour."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, marker):
    """Runs one deck in the run folder, and fails on an ngspice error or a missing end marker."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or marker not in result.stdout:
        raise BlockRunError(f"{name} failed, see {folder / (name + '.log')}")


def run_blocks(corner):
    cells = {name: read_cell(ROOT / path, name) for name, path in FILTER_CELLS.items()}
    sizes, deck = compose_deck(corner, cells)
    folder = corner.folder
    write_spiceinit(folder)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    run_deck(folder, "model_blocks", deck, "model blocks done")
    run_deck(folder, "model_swing", with_corner(corner, "swing.sp"), "model swing done")
    return read_parameters(folder, cells, sizes)


def read_passives(folder, sizes):
    """Value of each passive size, ohm or farad, and each resistor's body capacitance, farad."""
    op = read_table(Path(folder) / "passive_op.txt")
    at20k = read_table(Path(folder) / "passive_ac.txt")
    values, bodies = {}, {}
    for k, size in enumerate(sizes):
        key = f"p{k}"
        if key not in op or key not in at20k:
            raise BlockRunError(f"block run wrote no value for {size[1]} {dict(size[3])}")
        if size[0] == "r":
            values[size] = float(op[key][0])
            bodies[size] = float(at20k[key][0])
        else:
            values[size] = float(at20k[key][0])
        if not values[size] > 0:
            raise BlockRunError(f"{size[1]} {dict(size[3])} has no positive value")
    return values, bodies


def read_parameters(folder, cells, sizes):
    folder = Path(folder)
    ac = read_table(folder / "ac.txt")
    frequency = ac["frequency"]
    values, bodies = read_passives(folder, sizes)

    rest_table = read_table(folder / "rest.txt")
    rest = {name: float(column[0]) for name, column in rest_table.items()}

    ramp = read_table(folder / "swing.txt")
    share = (ramp["time"] - RAMP_START) / RAMP_LENGTH
    swing, curves = {}, {}
    sweeps = [(stage, span * (2 * share - 1), ramp[column])
              for stage, column, span in (("tia", "tia_v", 40e-6), ("inv", "inv_v", 1.0), ("bpf", "op_v", 0.2))]
    lowpass = read_table(folder / "swing_lpf.txt")
    sweeps.append(("lpf", lowpass["v-sweep"], lowpass["lpf_v"]))
    for stage, drive, output in sweeps:
        swing[stage] = swing_limits(drive, output)
        curves[stage] = stage_curve(drive, output, swing[stage])

    noise = {}
    for name in ("front", "inv", "lpf"):
        table = read_table(folder / f"noise_{name}.txt")
        noise[name] = (table["frequency"], table[f"{name}_onoise"])

    return Parameters(
        frequency=frequency,
        tia=ac["tia_re"] + 1j * ac["tia_im"],
        bpf=ac["bpf_re"] + 1j * ac["bpf_im"],
        opamp_gain={name: ac[f"{name}_re"] + 1j * ac[f"{name}_im"] for name in ("op", "chop", "lp")},
        cells=cells, values=values, bodies=bodies, rest=rest, swing=swing, curves=curves, noise=noise,
    )
