"""Transfer functions of the channel's stages.

The TIA is the classic feedback equation with a two-pole op-amp, fitted to the
drawn core's ac response. The filters and the demodulator's inverter are solved
node by node from their cells' passives, valued at the corner, around the
simulated open-loop gain of their own op-amp.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

PHOTODIODE = 20e-12
WIRE = 1e-12
GROUNDS = {"0", "vss", "vdd", "vmid"}


def interpolate_gain(frequency, gain):
    """Open-loop gain at any frequency, from log magnitude and unwrapped phase on a log axis.

    Below and above the simulated range the end values are held.
    """
    logf = np.log10(frequency)
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))

    def response(f):
        x = np.log10(np.clip(np.asarray(f, dtype=float), frequency[0], frequency[-1]))
        return np.exp(np.interp(x, logf, magnitude) + 1j * np.interp(x, logf, phase))

    return response


def tabulate(response, low=1e-2, high=1e8, points=2401):
    """A response solved once on a log grid and at dc, then read by interpolation.

    A waveform of 100 ms holds a quarter of a million bins, too many to solve one by one.
    """
    grid = np.logspace(np.log10(low), np.log10(high), points)
    table = interpolate_gain(grid, response(grid))
    dc = response(np.array([0.0]))[0]

    def lookup(f):
        f = np.asarray(f, dtype=float)
        return np.where(f == 0, dc, table(np.where(f == 0, low, f)))

    return lookup


@dataclass
class Tia:
    rf: float      # feedback resistor, ohm
    cf: float      # feedback capacitance, farad
    a0: float      # op-amp dc gain
    p1: float      # op-amp poles, Hz
    p2: float
    cin: float     # op-amp input capacitance, farad

    def opamp(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.a0 / ((1 + s / (2 * np.pi * self.p1)) * (1 + s / (2 * np.pi * self.p2)))

    def transimpedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        zf = self.rf / (1 + s * self.rf * self.cf)
        total = PHOTODIODE + WIRE + self.cin
        return zf / (1 + (1 + s * total * zf) / self.opamp(f))


def fit_tia(frequency, z, top=1e6):
    """The TIA's parameters, fitted to its simulated transimpedance up to TOP."""
    keep = frequency <= top
    f, target = frequency[keep], z[keep]
    rf = abs(target[0])
    # the closed loop crosses over where the noise gain meets the op-amp
    start = np.log([rf, 100e-15, 1e4, 100.0, 10e6, 1e-12])

    def tia_from(x):
        return Tia(*np.exp(x))

    def residual(x):
        ratio = tia_from(x).transimpedance(f) / target
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        result = least_squares(residual, start, method="lm", max_nfev=4000)
    tia = tia_from(result.x)
    error = np.abs(tia.transimpedance(f) / target - 1)
    return tia, float(np.max(error))


def solve_cell(cell, values, bodies, opamp, frequency):
    """Output over input of a filter cell, from its passives and its op-amp's open-loop gain.

    The first port is driven and the op-amp output is the output. A resistor's
    body capacitance to the substrate is split half to each end. A MOS capacitor
    joins its gate node to its rail, which is ac ground like vmid.
    """
    # the level above joins the feedback pin to the op-amp output
    rename = {"fb": cell.opamp[2]}
    drive = cell.ports[0]
    inp, inn, output = (rename.get(node, node) for node in cell.opamp)
    branches = []
    for device in cell.devices:
        a, b = (rename.get(node, node) for node in device.nodes[:2])
        value = values[device.size]
        if device.kind == "r":
            body = bodies[device.size] / 2
            branches.append((a, b, "g", 1 / value))
            branches.append((a, "0", "c", body))
            branches.append((b, "0", "c", body))
        else:
            branches.append((a, b, "c", value))

    fixed = GROUNDS | {drive}
    nodes = sorted({node for a, b, _, _ in branches for node in (a, b)} - fixed)
    if output not in nodes or inn not in nodes:
        raise ValueError(f"{cell.name}: op-amp nodes not reached by its passives")
    index = {node: k for k, node in enumerate(nodes)}
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    size = len(nodes)
    matrix = np.zeros((len(frequency), size, size), dtype=complex)
    source = np.zeros((len(frequency), size), dtype=complex)
    for a, b, kind, value in branches:
        admittance = value if kind == "g" else s * value
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            row = index[here]
            matrix[:, row, row] += admittance
            if there in index:
                matrix[:, row, index[there]] -= admittance
            elif there == drive:
                source[:, row] += admittance

    # the op-amp output row holds out = A (v(inp) - v(inn)), with inp on vmid
    row = index[output]
    matrix[:, row, :] = 0
    matrix[:, row, row] = 1
    matrix[:, row, index[inn]] = opamp(frequency)
    if inp in index:
        matrix[:, row, index[inp]] = -opamp(frequency)
    source[:, row] = 0
    voltages = np.linalg.solve(matrix, source[..., None])[..., 0]
    return voltages[:, index[output]]


def band_figures(frequency, response):
    """Centre frequency, Q and centre gain of a band-pass response on a fine log grid."""
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise ValueError("band-pass peak lies at the end of its grid")
    half = magnitude[peak] / np.sqrt(2)
    below = np.interp(half, magnitude[:peak + 1], frequency[:peak + 1])
    above = np.interp(-half, -magnitude[peak:], frequency[peak:])
    return frequency[peak], frequency[peak] / (above - below), magnitude[peak]
