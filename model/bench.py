"""Command bench of the channel model at the corner under test.

Runs the block deck and one transistor transient of the whole channel, both
through the corner's header and netlist, and prints the model's figures.
"""
import math
import re
import subprocess
import sys

import numpy as np

from .blocks import ROOT, BlockRunError, Corner, run_blocks
from .channel import NOMINAL_GAIN, Channel

SIGNAL = 100e-9
INTERFERER = (3.16e-6, 2e3)
FAILED = 1e3
# a figure is judged only when its output lies within 6 dB of nominal
GAIN_WINDOW_DB = 6.0
# ambient photocurrents of the noise figures; the signal's mean adds its own shot noise
AMBIENT = {"noise_1ua_pa": 1e-6, "noise_5ua_pa": 5e-6}
# the solved band-pass must follow the simulated one within 2 % over this band
BPF_BAND = (5e3, 100e3)
BPF_TOLERANCE_PCT = 2.0

CHANNEL_CONTROL = """
.control
set num_threads=1
save v(out) v(vmid) v(vdd)
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
tran 20n 4m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=4m
echo "transistor output $opv $&vout"
.endc
.end
"""


def channel_deck(corner):
    fixture = (ROOT / "benches" / "fourel_fixture.inc").read_text()
    fixture = fixture.replace(".include cells/", f".include {ROOT}/cells/")
    fixture = fixture.replace(".include benches/", f".include {ROOT}/benches/")
    return "\n".join(["model channel transient", f".include {corner.header}",
                      f".include {corner.netlist}", fixture, CHANNEL_CONTROL])


def run_transistors(corner):
    """Mean output about vmid of the transistor channel for 100 nA, V."""
    folder = corner.folder
    (folder / "model_channel.sp").write_text(channel_deck(corner))
    result = subprocess.run(["ngspice", "-b", "model_channel.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "model_channel.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockRunError(f"channel transient failed, see {folder / 'model_channel.log'}")
    return read_transistor_output(result.stdout)


def read_transistor_output(text):
    found = re.findall(r"^transistor output (\S+) (\S+)$", text, re.M)
    if len(found) != 1:
        raise BlockRunError("channel transient printed no output line")
    state, output = found[0]
    try:
        state, output = float(state), float(output)
    except ValueError:
        raise BlockRunError(f"channel transient printed {found[0]}") from None
    if state != 1:
        raise BlockRunError("channel operating point not in the expected state")
    return output


def near_nominal(output):
    return output > 0 and abs(20 * math.log10(output / (NOMINAL_GAIN * SIGNAL))) <= GAIN_WINDOW_DB


def figures(channel, transistor):
    model = channel.dc_output(SIGNAL)
    dark = channel.dc_output(0.0)
    with_interferer = channel.dc_output(SIGNAL, periods=20, interferer=INTERFERER)
    try:
        f0, q, centre = channel.band()
    except ValueError:
        f0, q, centre = FAILED * 1e3, FAILED, FAILED
    nominal = NOMINAL_GAIN * SIGNAL

    values = {
        "dc_out_mv": model * 1e3,
        "dark_mv": dark * 1e3,
        "transistor_mv": transistor * 1e3,
        "dc_error_db": 20 * math.log10(model / nominal) if model > 0 else -100.0,
        "dc_agreement_pct": FAILED,
        "reserve_error_pct": FAILED,
        "noise_pa": FAILED,
        **{name: FAILED for name in AMBIENT},
        "tia_rf_kohm": channel.tia.rf / 1e3,
        "tia_cf_pf": channel.tia.cf * 1e12,
        "tia_fit_error_pct": channel.tia_fit_error * 100,
        "bpf_f0_khz": f0 / 1e3,
        "bpf_q": q,
        "bpf_gain": centre,
        "phase_lag_deg": channel.phase_lag(),
    }
    if near_nominal(model) and near_nominal(transistor):
        values["dc_agreement_pct"] = 100 * abs(model - transistor) / transistor
    if near_nominal(model):
        values["reserve_error_pct"] = 100 * abs(with_interferer - model) / model
        values["noise_pa"] = channel.input_noise() * 1e12
        for name, ambient in AMBIENT.items():
            values[name] = channel.input_noise(photocurrent=ambient + SIGNAL) * 1e12
    return values


def bpf_solve_error(solved, frequency, simulated):
    """Worst magnitude error of the solved band-pass against the simulated one over BPF_BAND, %."""
    band = (frequency >= BPF_BAND[0]) & (frequency <= BPF_BAND[1])
    if np.count_nonzero(band) < 10:
        raise BlockRunError("band-pass response holds too few points between 5 and 100 kHz")
    ratio = np.abs(solved(frequency[band])) / np.abs(simulated[band])
    return float(100 * np.max(np.abs(ratio - 1)))


def check_band_pass(values):
    error = values["bpf_solve_error_pct"]
    if not error <= BPF_TOLERANCE_PCT:
        raise BlockRunError(f"solved band-pass departs {error:.3g} % from the simulated one "
                            f"(at most {BPF_TOLERANCE_PCT} %)")


def print_figures(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise BlockRunError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def run_command(main, name):
    """Runs a command bench's main, with a non-zero exit on any failed simulation or read."""
    try:
        main()
    except (BlockRunError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    corner = Corner.from_environment()
    parameters = run_blocks(corner)
    channel = Channel.from_parameters(parameters)
    values = figures(channel, run_transistors(corner))
    values["bpf_solve_error_pct"] = bpf_solve_error(channel.bpf, parameters.frequency, parameters.bpf)
    print_figures(values)
    check_band_pass(values)


if __name__ == "__main__":
    run_command(main, "model")
