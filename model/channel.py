"""The channel in periodic steady state, and its noise.

Every waveform spans a whole number of chopper periods (two reference periods),
so that a filter is a product with its response on the FFT bins. Between the
linear filters each stage's output passes through its own static transfer
curve, so that the model compresses and clips where the transistors do.
"""
from dataclasses import dataclass

import numpy as np

from .stages import band_figures, fit_tia, interpolate_gain, solve_cell, tabulate

REFERENCE = 20e3
SAMPLES = 256            # per reference period
NOMINAL_GAIN = 1.273e6   # V per A of peak photocurrent, 127.3 mV for 100 nA
ELECTRON = 1.602176634e-19


def high_share(cycle, half_width):
    """Share of each sample's interval in which the clock is high (the first half of a cycle).

    An edge that falls on a sample splits it, so the selector has no bias of one sample.
    """
    def high_time(x):
        return 0.5 * np.floor(x) + np.minimum(x - np.floor(x), 0.5)

    return (high_time(cycle + half_width) - high_time(cycle - half_width)) / (2 * half_width)


def power_density(at, frequency, density):
    """Noise power density at AT from a simulated density, V/rtHz, taken as a power law
    between neighbouring points, as flicker and filter roll-offs are."""
    return np.exp(2 * np.interp(np.log(at), np.log(frequency), np.log(density)))


@dataclass
class Channel:
    tia: object
    tia_fit_error: float
    bpf: object
    inverter: object
    lowpass: object
    offsets: dict
    swing: dict
    curves: dict
    noise: dict

    @classmethod
    def from_parameters(cls, parameters):
        tia, fit_error = fit_tia(parameters.frequency, parameters.tia)
        gain = {name: interpolate_gain(parameters.frequency, response)
                for name, response in parameters.opamp_gain.items()}

        def stage(cell, opamp):
            return tabulate(lambda f: solve_cell(parameters.cells[cell], parameters.values,
                                                 parameters.bodies, gain[opamp], f))

        channel = cls(tia, fit_error, stage("bpf", "op"), stage("demod", "chop"), stage("lpf", "lp"),
                      {}, parameters.swing, parameters.curves, parameters.noise)
        # each op-amp's offset at its input, from its stage's output at rest
        rest = parameters.rest
        channel.offsets = {stage: rest[f"{stage}_out"] / channel.noise_gain(stage)
                           for stage in ("tia", "bpf", "inv", "lpf")}
        return channel

    def noise_gain(self, stage):
        """Dc gain from the op-amp's input offset to its stage's output: 1 - H(0) for an
        inverting stage, and 1 for the TIA, whose photodiode is open at dc."""
        if stage == "tia":
            return 1.0
        response = {"bpf": self.bpf, "inv": self.inverter, "lpf": self.lowpass}[stage]
        return float(np.real(1 - response(np.array([0.0]))[0]))

    # single-frequency figures
    def front_end(self, f):
        return self.tia.transimpedance(f) * self.bpf(f)

    def phase_lag(self):
        """Delay of the band-pass output behind the light at the reference, degrees.

        The TIA is non-inverting for the photocurrent's sign here and the band-pass
        inverts, so the ideal chain sits at 180 degrees.
        """
        angle = np.degrees(np.angle(-self.front_end(np.array([REFERENCE]))[0]))
        return float(-angle)

    def band(self):
        grid = np.logspace(3, 6, 3001)
        return band_figures(grid, self.bpf(grid))

    # waveforms
    @staticmethod
    def grid(periods):
        if periods % 2:
            raise ValueError("a window must hold whole chopper periods")
        step = 1 / (REFERENCE * SAMPLES)
        return np.arange(periods * SAMPLES) * step

    def run(self, time, current, phase=0.0):
        """Output about vmid for a photocurrent sampled on a grid, the clock delayed by PHASE degrees."""
        n = len(time)
        frequency = np.fft.rfftfreq(n, time[1] - time[0])

        def apply(signal, response):
            return np.fft.irfft(np.fft.rfft(signal) * response(frequency), n)

        def clip(signal, stage):
            linear, actual = self.curves[stage]
            return np.interp(signal, linear, actual)

        cycle = time * REFERENCE - phase / 360
        clock = high_share(cycle, 0.5 * (time[1] - time[0]) * REFERENCE)
        chop = np.where(np.floor(cycle) % 2 == 0, 1.0, -1.0)

        def offset(stage):
            return self.offsets[stage] * self.noise_gain(stage)

        tia = clip(apply(current, self.tia.transimpedance) + offset("tia"), "tia")
        bpf = clip(apply(tia, self.bpf) + offset("bpf"), "bpf")
        inverter = clip(apply(bpf, self.inverter) + offset("inv") * chop, "inv")
        selected = clock * bpf + (1 - clock) * inverter
        return clip(apply(selected, self.lowpass) + offset("lpf"), "lpf")

    def dc_output(self, peak, periods=2, interferer=None, phase=0.0):
        """Mean output for a photocurrent PEAK (1 + sin) at the reference, with an optional
        interferer (peak, frequency) of the same form, its own dc included."""
        time = self.grid(periods)
        current = peak * (1 + np.sin(2 * np.pi * REFERENCE * time))
        if interferer is not None:
            level, frequency = interferer
            current = current + level * (1 + np.sin(2 * np.pi * frequency * time))
        return float(np.mean(self.run(time, current, phase)))

    # noise
    def output_noise(self, low=0.1, high=10.0, photocurrent=0.0):
        """Output noise in LOW to HIGH, V rms: the front end folded by the square wave,
        the inverter's white floor for the half it is selected, and the low-pass's own.

        PHOTOCURRENT, A, adds its shot noise (2 q I, white) at the TIA input, which
        folds with the front end's own noise.
        """
        if photocurrent < 0:
            raise ValueError("a photocurrent cannot be negative")
        frequency, density = self.noise["front"]
        harmonics = REFERENCE * np.arange(1, 200, 2)
        harmonics = harmonics[harmonics <= frequency[-1]]
        front = power_density(harmonics, frequency, density)
        shot = 2 * ELECTRON * photocurrent * np.abs(self.front_end(harmonics)) ** 2
        coefficient = 4 / (np.pi * harmonics / REFERENCE)
        folded = np.sum(coefficient ** 2 / 2 * (front + shot))

        frequency, density = self.noise["inv"]
        band = (frequency >= 10e3) & (frequency <= 200e3)
        if not np.any(band):
            raise ValueError("inverter noise holds no point between 10 and 200 kHz")
        inverter = 0.5 * np.min(density[band]) ** 2

        frequency, density = self.noise["lpf"]
        band = np.logspace(np.log10(low), np.log10(high), 400)
        lowpass = power_density(band, frequency, density)
        gain = np.abs(self.lowpass(band)) ** 2
        total = (folded + inverter) * gain + lowpass
        return float(np.sqrt(np.trapezoid(total, band)))

    def input_noise(self, low=0.1, high=10.0, photocurrent=0.0):
        """Output noise referred to the input by the model's own gain at 100 nA, A rms."""
        gain = (self.dc_output(100e-9) - self.dc_output(0.0)) / 100e-9
        if not gain > 0:
            raise ValueError("the model has no positive gain")
        return self.output_noise(low, high, photocurrent) / gain
