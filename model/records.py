"""Long records of the channel model at the corner under test, too long for CI.

Writes the curves as CSV files under build/model/CORNER and prints each
record's worst figure for the sweep's rows.
"""
import csv
import json
import math
import os
import re

import numpy as np

from .bench import INTERFERER, SIGNAL, print_figures, run_command
from .blocks import ROOT, BlockRunError, Corner, run_blocks, run_deck, with_corner
from .channel import REFERENCE, Channel

# 100 ms windows hold whole periods of every frequency on a 10 Hz grid
LONG_WINDOW = 2000
FREQUENCY_STEP = 10.0
# peak photocurrents of model/linearity.sp, nA
TRANSISTOR_LEVELS = (0, 10, 20, 50, 100, 200, 300, 400, 500)
AMBIENT_UA = np.linspace(0, 5, 11)


def on_grid(frequencies):
    return sorted({max(FREQUENCY_STEP, round(f / FREQUENCY_STEP) * FREQUENCY_STEP) for f in frequencies})


def linearity(channel):
    currents = np.geomspace(1e-9, 500e-9, 31)
    dark = channel.dc_output(0.0)
    gain = (channel.dc_output(SIGNAL) - dark) / SIGNAL
    rows = []
    for current in currents:
        output = channel.dc_output(current)
        rows.append((current * 1e9, output * 1e3, 100 * ((output - dark) / (gain * current) - 1)))
    return rows


def selectivity(channel):
    """Output for 100 nA against light frequency: the largest move from the dark output,
    which for a tone off the reference is the beat's amplitude after the low-pass."""
    frequencies = on_grid(list(np.geomspace(10, 200e3, 61)) + list(np.linspace(19e3, 21e3, 21))
                          + [1e3, 2e3, 3 * REFERENCE, 5 * REFERENCE, 200e3])
    time = channel.grid(LONG_WINDOW)
    dark = np.mean(channel.run(time, np.zeros_like(time)))
    rows = []
    for frequency in frequencies:
        current = SIGNAL * (1 + np.sin(2 * np.pi * frequency * time))
        output = channel.run(time, current)
        rows.append((frequency, np.max(np.abs(output - dark)) * 1e3))
    return rows


def phase(channel):
    return [(degrees, channel.dc_output(SIGNAL, phase=degrees) * 1e3) for degrees in range(0, 361, 5)]


def reserve(channel):
    level = INTERFERER[0]
    frequencies = on_grid([50, 100, 200, 500, 1e3, 2e3, 3e3, 5e3, 7e3, 10e3, 14e3, 30e3, 50e3, 100e3, 200e3])
    time = channel.grid(LONG_WINDOW)
    signal = SIGNAL * (1 + np.sin(2 * np.pi * REFERENCE * time))
    alone = np.mean(channel.run(time, signal))
    rows = []
    for frequency in frequencies:
        current = signal + level * (1 + np.sin(2 * np.pi * frequency * time))
        rows.append((frequency, 100 * (np.mean(channel.run(time, current)) - alone) / alone))
    return rows


def read_transistor_linearity(text):
    """Rows (input nA, output mV, error %) of model/linearity.sp's log: the output above the dark
    output, against the gain at 100 nA."""
    found = {}
    for level, value in re.findall(r"^out(\d+)na_mv = (\S+)$", text, re.M):
        if int(level) in found:
            raise BlockRunError(f"transistor linearity printed {level} nA twice")
        try:
            found[int(level)] = float(value)
        except ValueError:
            raise BlockRunError(f"transistor linearity printed {value!r} at {level} nA") from None
    missing = [level for level in TRANSISTOR_LEVELS if level not in found]
    if missing:
        raise BlockRunError(f"transistor linearity printed no output at {missing} nA")
    if any(not abs(value) < 1e6 for value in found.values()):
        raise BlockRunError("a transistor linearity point failed its measurement")
    valid = re.findall(r"^valid = (\S+)$", text, re.M)
    if valid != ["1"]:
        raise BlockRunError("transistor linearity run failed its prediction or gain check")
    dark = found[0]
    gain = (found[100] - dark) / 100
    return [(level, found[level], 100 * ((found[level] - dark) / (gain * level) - 1))
            for level in TRANSISTOR_LEVELS if level > 0]


def transistor_linearity(corner):
    run_deck(corner.folder, "model_linearity", with_corner(corner, "linearity.sp"), "model linearity done")
    return read_transistor_linearity((corner.folder / "model_linearity.log").read_text())


def ambient_noise(channel):
    """0.1 to 10 Hz input noise against ambient photocurrent, with the 100 nA signal's mean."""
    return [(ambient, channel.input_noise(photocurrent=ambient * 1e-6 + SIGNAL) * 1e12) for ambient in AMBIENT_UA]


def front_noise(channel):
    frequency, density = channel.noise["front"]
    return list(zip(frequency, density / np.abs(channel.front_end(frequency))))


def transimpedance(parameters):
    keep = parameters.frequency <= 100e6
    return [(f, abs(z), math.degrees(np.angle(z)))
            for f, z in zip(parameters.frequency[keep], parameters.tia[keep])]


def bandwidth(frequency, response):
    magnitude = np.abs(response)
    below = magnitude < magnitude[0] / math.sqrt(2)
    if not np.any(below):
        raise BlockRunError("TIA response never falls 3 dB")
    first = int(np.argmax(below))
    return float(np.interp(magnitude[0] / math.sqrt(2), magnitude[first - 1:first + 1][::-1],
                           frequency[first - 1:first + 1][::-1]))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])


def main():
    corner = Corner.from_environment()
    parameters = run_blocks(corner)
    channel = Channel.from_parameters(parameters)
    folder = ROOT / "build" / "model" / os.environ.get("SIGNOFF_CORNER", "unnamed")
    folder.mkdir(parents=True, exist_ok=True)

    records = {
        "tia_z": (("frequency_hz", "magnitude_ohm", "phase_deg"), transimpedance(parameters)),
        "linearity": (("input_na", "output_mv", "error_pct"), linearity(channel)),
        "selectivity": (("frequency_hz", "output_mv"), selectivity(channel)),
        "phase": (("phase_deg", "output_mv"), phase(channel)),
        "reserve": (("interferer_hz", "error_pct"), reserve(channel)),
        "noise": (("frequency_hz", "input_density_a_rthz"), front_noise(channel)),
        "noise_ambient": (("ambient_ua", "input_noise_pa"), ambient_noise(channel)),
        "linearity_transistors": (("input_na", "output_mv", "error_pct"), transistor_linearity(corner)),
    }
    for name, (header, rows) in records.items():
        write_csv(folder / f"{name}.csv", header, rows)

    f0, q, centre = channel.band()
    output = channel.dc_output(SIGNAL)
    summary = {
        "rf_ohm": channel.tia.rf,
        "tia_bandwidth_hz": bandwidth(parameters.frequency, parameters.tia),
        "bpf_f0_hz": f0, "bpf_q": q, "bpf_gain": centre,
        "phase_lag_deg": channel.phase_lag(),
        "channel_gain_mv_per_na": (output - channel.dc_output(0.0)) / SIGNAL * 1e-6,
        "dc_output_mv": output * 1e3,
        "noise_pa": channel.input_noise() * 1e12,
        "noise_5ua_pa": channel.input_noise(photocurrent=5e-6 + SIGNAL) * 1e12,
    }
    for stage, (low, high) in channel.swing.items():
        summary[f"swing_{stage}_low_v"] = low
        summary[f"swing_{stage}_high_v"] = high
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    peak = max(records["phase"][1], key=lambda row: row[1])
    selective = dict(records["selectivity"][1])
    figures = {
        "linearity_worst_pct": max(abs(row[2]) for row in records["linearity"][1]),
        "transistor_linearity_worst_pct": max(abs(row[2]) for row in records["linearity_transistors"][1]),
        "reserve_worst_pct": max(abs(row[1]) for row in records["reserve"][1]),
        "best_phase_deg": peak[0],
        "rejection_2k_db": 20 * math.log10(selective[2e3] / selective[REFERENCE]),
        "rejection_200k_db": 20 * math.log10(selective[200e3] / selective[REFERENCE]),
    }
    print_figures({**summary, **figures})


if __name__ == "__main__":
    run_command(main, "model records")
