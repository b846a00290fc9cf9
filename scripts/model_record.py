#!/usr/bin/env python3
"""Writes the channel model's long records as Markdown tables.

Reads the CSV files and summary.json that model/records.py leaves under
build/model/CORNER for each corner named, and fails on any that is missing.
"""
import csv
import json
import sys
from pathlib import Path

LINEARITY_POINTS = (1, 10, 100, 200, 300, 400, 500)
SELECTIVITY_POINTS = (10, 100, 1e3, 2e3, 10e3, 19e3, 19.5e3, 19.9e3, 20e3, 20.1e3, 20.5e3, 21e3, 40e3, 60e3, 100e3, 200e3)
PHASE_POINTS = (0, 30, 45, 60, 90, 180)
AMBIENT_POINTS = (0, 1, 2, 3, 4, 5)


def read(folder, name):
    path = folder / f"{name}.csv"
    with open(path, newline="") as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def nearest(rows, key, value):
    return min(rows, key=lambda row: abs(row[key] - value))


def table(title, header, lines):
    out = [f"## {title}", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def main(root, corners):
    root = Path(root)
    folders = {corner: root / corner for corner in corners}
    names = ("linearity", "linearity_transistors", "selectivity", "phase", "reserve", "noise_ambient")
    data = {corner: {name: read(folder, name) for name in names}
            for corner, folder in folders.items()}
    summary = {corner: json.loads((folder / "summary.json").read_text()) for corner, folder in folders.items()}
    parts = []

    keys = [("rf_ohm", "TIA feedback resistance, kOhm", 1e-3), ("tia_bandwidth_hz", "TIA bandwidth, kHz", 1e-3),
            ("bpf_f0_hz", "band-pass centre, kHz", 1e-3), ("bpf_q", "band-pass q", 1), ("bpf_gain", "band-pass centre gain", 1),
            ("phase_lag_deg", "phase lag at 20 kHz, degrees", 1), ("channel_gain_mv_per_na", "channel gain, mV/nA", 1),
            ("dc_output_mv", "output for 100 nA, mV", 1), ("noise_pa", "noise 0.1 to 10 Hz at the input, pA rms", 1)]
    parts.append(table("Model parameters", ["parameter", *corners],
                       [[label, *(f"{summary[c][key] * scale:.4g}" for c in corners)] for key, label, scale in keys]))

    lines = []
    for point in LINEARITY_POINTS:
        lines.append([f"{point:g}", *(f"{nearest(data[c]['linearity'], 'input_na', point)['error_pct']:+.3f}" for c in corners)])
    parts.append(table("Linearity: departure from the 100 nA gain, %, dark output taken away",
                       ["input, nA peak", *corners], lines))

    levels = [row["input_na"] for row in data[corners[0]]["linearity_transistors"]]
    lines = [[f"{level:g}", *(f"{nearest(data[c]['linearity_transistors'], 'input_na', level)['error_pct']:+.3f}" for c in corners)]
             for level in levels]
    parts.append(table("Linearity on transistors: departure from the 100 nA gain, %, dark output taken away "
                       "(model/linearity.sp, outputs predicted by the low-pass from 0.3 ms runs)", ["input, nA peak", *corners], lines))

    lines = []
    for point in SELECTIVITY_POINTS:
        lines.append([f"{point:g}", *(f"{nearest(data[c]['selectivity'], 'frequency_hz', point)['output_mv']:.4g}" for c in corners)])
    parts.append(table("Selectivity: output move for 100 nA peak at the light frequency, mV (clock at 20 kHz)",
                       ["light, Hz", *corners], lines))

    lines = []
    for point in PHASE_POINTS:
        lines.append([f"{point:g}", *(f"{nearest(data[c]['phase'], 'phase_deg', point)['output_mv']:.4g}" for c in corners)])
    best = [f"{max(data[c]['phase'], key=lambda row: row['output_mv'])['phase_deg']:g}" for c in corners]
    lines.append(["largest output at", *best])
    parts.append(table("Output for 100 nA against the clock's delay behind the light, mV", ["delay, degrees", *corners], lines))

    frequencies = [row["interferer_hz"] for row in data[corners[0]]["reserve"]]
    lines = []
    for frequency in frequencies:
        values = [nearest(data[c]["reserve"], "interferer_hz", frequency)["error_pct"] for c in corners]
        lines.append([f"{frequency:g}", *(f"{value:+.3f}" + (" (missed)" if abs(value) > 1 else "") for value in values)])
    parts.append(table("Dynamic reserve: output error for a 3.16 uA interferer against 100 nA, % (limit 1 %)",
                       ["interferer, Hz", *corners], lines))
    lines = [[f"{point:g}", *(f"{nearest(data[c]['noise_ambient'], 'ambient_ua', point)['input_noise_pa']:.3g}" for c in corners)]
             for point in AMBIENT_POINTS]
    parts.append(table("Input noise in 0.1 to 10 Hz against ambient photocurrent, pA rms, with the shot noise of the ambient "
                       "and of the 100 nA signal's mean", ["ambient, uA", *corners], lines))
    print("\n" + "\n".join(parts))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_record.py FOLDER CORNER,CORNER,...")
    main(sys.argv[1], sys.argv[2].split(","))
