import numpy as np
import pytest
from scipy.special import zeta

from model.channel import Channel
from model.stages import Tia

WIDE = (np.array([-10.0, 10.0]), np.array([-10.0, 10.0]))


def flat(value):
    return lambda f: np.full(np.shape(f), value, dtype=complex)


def bandpass(centre, q=0.8):
    def response(f):
        x = np.asarray(f, dtype=float) / 20e3
        return centre * (1j * x / q) / (1 - x ** 2 + 1j * x / q)
    return response


def ideal_channel(bpf=-10.0, curves=None, offsets=None, noise=None):
    tia = Tia(rf=100e3, cf=1e-18, a0=1e12, p1=1e9, p2=1e12, cin=0.0)
    curves = curves or {}
    return Channel(
        tia=tia, tia_fit_error=0.0, bpf=bpf if callable(bpf) else flat(bpf), inverter=flat(-1.0), lowpass=flat(-2.0),
        offsets=offsets or {"tia": 0.0, "bpf": 0.0, "inv": 0.0, "lpf": 0.0},
        swing={}, curves={stage: curves.get(stage, WIDE) for stage in ("tia", "bpf", "inv", "lpf")},
        noise=noise or {},
    )


def test_ideal_chain_gives_its_average():
    # rf 100 kohm, band-pass 10, 2/pi, low-pass 2: 127.3 mV for 100 nA
    assert ideal_channel().dc_output(100e-9) == pytest.approx(0.1273, rel=2e-3)


def test_clock_phase_moves_the_output_as_a_cosine():
    channel = ideal_channel()
    assert channel.dc_output(100e-9, phase=90) == pytest.approx(0.0, abs=2e-4)
    assert channel.dc_output(100e-9, phase=180) == pytest.approx(-0.1273, rel=2e-3)
    assert channel.dc_output(100e-9, phase=60) == pytest.approx(0.1273 / 2, rel=5e-3)


def test_chopped_inverter_offset_averages_out_and_others_do_not():
    offsets = {"tia": 0.0, "bpf": 0.0, "inv": 0.01, "lpf": 0.0}
    assert ideal_channel(offsets=offsets).dc_output(0.0) == pytest.approx(0.0, abs=1e-9)
    # the low-pass offset reaches the output times its noise gain of 3
    offsets = {"tia": 0.0, "bpf": 0.0, "inv": 0.0, "lpf": 0.001}
    assert ideal_channel(offsets=offsets).dc_output(0.0) == pytest.approx(0.003, rel=1e-9)
    offsets = {"tia": 0.0, "bpf": 0.002, "inv": 0.0, "lpf": 0.0}
    assert ideal_channel(offsets=offsets).dc_output(0.0) == pytest.approx(0.0, abs=1e-9)


def test_odd_window_is_refused():
    with pytest.raises(ValueError):
        Channel.grid(3)


def test_interferer_far_from_the_reference_leaves_a_linear_channel_alone():
    channel = ideal_channel(bpf=-1.0)
    alone = channel.dc_output(100e-9)
    mixed = channel.dc_output(100e-9, periods=20, interferer=(3.16e-6, 2e3))
    assert mixed == pytest.approx(alone, rel=1e-9)


def test_clipping_band_pass_loses_signal_under_an_interferer():
    clipped = (np.array([-10.0, -0.2, 0.2, 10.0]), np.array([-0.2, -0.2, 0.2, 0.2]))
    channel = ideal_channel(bpf=-1.0, curves={"bpf": clipped})
    alone = channel.dc_output(100e-9)
    mixed = channel.dc_output(100e-9, periods=20, interferer=(3.16e-6, 2e3))
    assert mixed < 0.9 * alone


def test_tone_off_the_reference_gives_no_dc():
    channel = ideal_channel()
    time = channel.grid(20)
    current = 100e-9 * (1 + np.sin(2 * np.pi * 21e3 * time))
    assert np.mean(channel.run(time, current)) == pytest.approx(0.0, abs=1e-6)


def white(level):
    frequency = np.logspace(-2, 7, 91)
    return frequency, np.full(frequency.shape, level)


def test_white_front_noise_folds_over_the_odd_harmonics():
    quiet = white(1e-15)
    channel = ideal_channel(noise={"front": white(1e-6), "inv": quiet, "lpf": quiet})
    # sum over odd k of (4/(pi k))^2/2 is 1 for all k; harmonics up to 1e7 Hz are k < 200
    harmonics = np.arange(1, 200, 2)
    folded = np.sum((4 / (np.pi * harmonics)) ** 2 / 2) * 1e-12
    expected = np.sqrt(folded * 4 * 9.9)
    assert channel.output_noise() == pytest.approx(expected, rel=1e-3)


DECADES = np.logspace(-3, 8, 12)


def odd_zeta(power):
    """Sum of k**-power over odd k, (1 - 2**-power) zeta(power)."""
    return (1 - 2.0 ** -power) * zeta(power)


@pytest.mark.parametrize("slope", [1, 2])
def test_front_noise_falling_as_a_power_of_frequency_folds_to_its_sum(slope):
    # density 1 uV/rtHz at 20 kHz falling as f**-slope, given only at whole decades:
    # each odd harmonic k brings (8 / pi^2 k^2) (1e-6 k**-slope)^2
    quiet = white(1e-15)
    front = (DECADES, 1e-6 * (DECADES / 20e3) ** -slope)
    channel = ideal_channel(noise={"front": front, "inv": quiet, "lpf": quiet})
    folded = 8 / np.pi ** 2 * 1e-12 * odd_zeta(2 + 2 * slope)
    assert channel.output_noise() == pytest.approx(np.sqrt(folded * 4 * 9.9), rel=1e-4)


def test_low_pass_flicker_integrates_to_its_logarithm():
    # 3 uV/rtHz at 1 Hz with a 1/f power density, given only at whole decades
    quiet = white(1e-15)
    flicker = (DECADES, 3e-6 / np.sqrt(DECADES))
    channel = ideal_channel(noise={"front": quiet, "inv": quiet, "lpf": flicker})
    assert channel.output_noise() == pytest.approx(np.sqrt(9e-12 * np.log(100)), rel=1e-4)


def test_inverter_floor_counts_for_its_half_and_the_low_pass_adds_its_own():
    quiet = white(1e-15)
    channel = ideal_channel(noise={"front": quiet, "inv": white(2e-6), "lpf": white(3e-6)})
    expected = np.sqrt((0.5 * 4e-12 * 4 + 9e-12) * 9.9)
    assert channel.output_noise() == pytest.approx(expected, rel=1e-3)


def test_input_noise_divides_by_the_measured_gain():
    quiet = white(1e-15)
    channel = ideal_channel(noise={"front": quiet, "inv": quiet, "lpf": white(3e-6)})
    gain = 0.1273 / 100e-9
    assert channel.input_noise() == pytest.approx(np.sqrt(9e-12 * 9.9) / gain, rel=3e-3)


def test_dead_channel_has_no_input_noise():
    quiet = white(1e-15)
    channel = ideal_channel(bpf=0.0, noise={"front": quiet, "inv": quiet, "lpf": quiet})
    with pytest.raises(ValueError):
        channel.input_noise()


def test_missing_inverter_band_fails():
    quiet = white(1e-15)
    low = (np.array([1.0, 100.0]), np.array([1e-6, 1e-6]))
    channel = ideal_channel(noise={"front": quiet, "inv": low, "lpf": quiet})
    with pytest.raises(ValueError):
        channel.output_noise()


def test_phase_lag_of_an_ideal_chain_is_zero():
    assert ideal_channel().phase_lag() == pytest.approx(0.0, abs=1e-3)



ELECTRON = 1.602176634e-19


def quiet_channel(bpf=-10.0):
    quiet = white(1e-15)
    return ideal_channel(bpf=bpf, noise={"front": quiet, "inv": quiet, "lpf": quiet})


def test_shot_noise_of_a_photocurrent_reads_pi_over_two_root_2qib():
    # square-wave detection referred to the peak: (pi/2) sqrt(2 q I B), the odd harmonics
    # below 1e7 Hz holding all but 0.2 % of the folded power
    harmonics = np.arange(1, 200, 2)
    share = np.sum(8 / (np.pi * harmonics) ** 2)
    expected = np.pi / 2 * np.sqrt(2 * ELECTRON * 5e-6 * 9.9 * share)
    assert quiet_channel().input_noise(photocurrent=5e-6) == pytest.approx(expected, rel=3e-3)
    assert quiet_channel().input_noise(photocurrent=1.25e-6) == pytest.approx(expected / 2, rel=3e-3)


def test_shot_noise_adds_in_power_to_the_dark_noise():
    quiet = white(1e-15)
    channel = ideal_channel(noise={"front": quiet, "inv": quiet, "lpf": white(3e-6)})
    dark = channel.input_noise()
    shot = quiet_channel().input_noise(photocurrent=2e-6)
    assert channel.input_noise(photocurrent=2e-6) == pytest.approx(np.hypot(dark, shot), rel=1e-6)


def test_shot_noise_follows_the_front_end_at_each_harmonic():
    channel = quiet_channel(bpf=bandpass(-10.0))
    harmonics = np.arange(1, 200, 2)
    x = harmonics.astype(float)
    weight = np.abs((1j * x / 0.8) / (1 - x ** 2 + 1j * x / 0.8)) ** 2
    folded = np.sum(8 / (np.pi * harmonics) ** 2 * weight) * 2 * ELECTRON * 1e-6 * (100e3 * 10) ** 2
    gain = channel.dc_output(100e-9) / 100e-9
    expected = np.sqrt(folded * 4 * 9.9) / gain
    assert channel.input_noise(photocurrent=1e-6) == pytest.approx(expected, rel=3e-3)


def test_negative_photocurrent_is_refused():
    with pytest.raises(ValueError):
        quiet_channel().output_noise(photocurrent=-1e-6)
