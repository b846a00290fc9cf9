#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLES = {"tt": ("black", "-"), "ss_cold": ("tab:blue", "--"), "ff_hot": ("tab:red", ":")}
SIZE = (5.0, 3.2)
DPI = 100


def read_curve(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [name for name in columns if name not in (reader.fieldnames or [])]
        if absent:
            raise ValueError(f"{path} has no column {', '.join(absent)}")
        data = {name: [] for name in columns}
        for number, record in enumerate(reader, start=2):
            for name in columns:
                try:
                    value = float(record[name])
                except (TypeError, ValueError):
                    raise ValueError(f"{path} line {number}: {name} = {record[name]!r} is not a number")
                if not math.isfinite(value):
                    raise ValueError(f"{path} line {number}: {name} is {value}")
                data[name].append(value)
    if len(data[columns[0]]) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    return data


def read_corners(model_dir, name, columns):
    return {corner: read_curve(Path(model_dir) / corner / name, columns) for corner in CORNERS}


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * (1 + 0.5 * (rows - 1))), sharex=True,
                                squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", linewidth=0.3)
    return figure, axes[:, 0]


def draw(axis, curves, x, y, scale=1.0, transform=None, marker=None, width=1.2, labelled=True):
    for corner, data in curves.items():
        colour, line = STYLES[corner]
        values = [scale * v for v in data[y]]
        if transform is not None:
            values = [transform(v) for v in values]
        axis.plot(data[x], values, color=colour, linestyle=line, linewidth=width, marker=marker, markersize=3,
                  label=corner if labelled else None)


def save(figure, axes, path):
    axes[0].legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_tia(curves, path):
    figure, (magnitude, phase) = new_figure(2)
    draw(magnitude, curves, "frequency_hz", "magnitude_ohm", transform=lambda v: 20 * math.log10(v))
    draw(phase, curves, "frequency_hz", "phase_deg")
    magnitude.set_xscale("log")
    magnitude.set_ylabel("transimpedance (dBΩ)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, [magnitude], path)


def plot_linearity(curves, path):
    model, transistors = curves
    figure, (output, error) = new_figure(2)
    draw(output, transistors, "input_na", "output_mv", marker="o")
    draw(error, transistors, "input_na", "error_pct", marker="o")
    draw(error, model, "input_na", "error_pct", width=0.6, labelled=False)
    output.set_xscale("log")
    output.set_yscale("log")
    output.set_ylabel("DC output (mV)")
    error.set_ylabel("error (%)")
    error.set_xlabel("input, peak photocurrent at 20 kHz (nA)")
    error.text(0.02, 0.04, "points: transistors, thin lines: model", transform=error.transAxes, fontsize=7)
    save(figure, [output], path)


def plot_selectivity(curves, path):
    figure, (axis,) = new_figure()

    # a null of the beat can read zero or below, so the magnitude is drawn with a floor
    draw(axis, curves, "frequency_hz", "output_mv", transform=lambda v: max(abs(v), 1e-3))
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_ylabel("output move for 100 nA (mV)")
    axis.set_xlabel("light modulation frequency (Hz)")
    save(figure, [axis], path)


def plot_phase(curves, path):
    figure, (axis,) = new_figure()
    draw(axis, curves, "phase_deg", "output_mv")
    axis.set_xlim(0, 360)
    axis.set_xticks(range(0, 361, 45))
    axis.set_ylabel("DC output for 100 nA (mV)")
    axis.set_xlabel("light-to-clock phase (°)")
    save(figure, [axis], path)


def plot_reserve(curves, path):
    figure, (axis,) = new_figure()
    draw(axis, curves, "interferer_hz", "error_pct")

    # linear within 0.1 % and logarithmic beyond, so that the 1 % limit and the overload both show
    axis.set_xscale("log")
    axis.set_yscale("symlog", linthresh=0.1, linscale=0.5)
    for limit in (-1, 1):
        axis.axhline(limit, color="grey", linestyle="-.", linewidth=0.8)
    axis.text(0.02, 0.9, "limit ±1 %", transform=axis.transAxes, fontsize=7, color="grey")
    axis.set_ylabel("output error (%)")
    axis.set_xlabel("frequency of a 3.16 µA interferer (Hz)")
    save(figure, [axis], path)


def plot_noise(curves, path):
    figure, (axis,) = new_figure()
    draw(axis, curves, "frequency_hz", "input_density_a_rthz", scale=1e12)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_ylabel("input noise (pA/√Hz)")
    axis.set_xlabel("frequency (Hz)")
    save(figure, [axis], path)


def plot_noise_ambient(curves, path):
    figure, (axis,) = new_figure()
    draw(axis, curves, "ambient_ua", "input_noise_pa", marker="o")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.set_ylabel("input noise, 0.1 to 10 Hz (pA rms)")
    axis.set_xlabel("ambient photocurrent (µA), with 100 nA of signal")
    save(figure, [axis], path)


PLOTS = [
    ("tia_z.csv", ["frequency_hz", "magnitude_ohm", "phase_deg"], plot_tia, "curve_tia_z.png"),
    (("linearity.csv", "linearity_transistors.csv"), ["input_na", "output_mv", "error_pct"], plot_linearity,
     "curve_linearity.png"),
    ("selectivity.csv", ["frequency_hz", "output_mv"], plot_selectivity, "curve_selectivity.png"),
    ("phase.csv", ["phase_deg", "output_mv"], plot_phase, "curve_phase.png"),
    ("reserve.csv", ["interferer_hz", "error_pct"], plot_reserve, "curve_reserve.png"),
    ("noise.csv", ["frequency_hz", "input_density_a_rthz"], plot_noise, "curve_noise.png"),
    ("noise_ambient.csv", ["ambient_ua", "input_noise_pa"], plot_noise_ambient, "curve_noise_ambient.png"),
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_curves.py MODEL_DIR OUT_DIR")
    model_dir, out_dir = Path(argv[1]), Path(argv[2])

    # every curve is read before any picture is written, so a bad record leaves the old set whole
    curves = []
    for names, columns, plot, picture in PLOTS:
        if isinstance(names, str):
            curves.append((read_corners(model_dir, names, columns), plot, picture))
        else:
            curves.append(([read_corners(model_dir, name, columns) for name in names], plot, picture))

    out_dir.mkdir(parents=True, exist_ok=True)
    for data, plot, picture in curves:
        plot(data, out_dir / picture)
        print(f"wrote {out_dir / picture}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_curves: {error}")
