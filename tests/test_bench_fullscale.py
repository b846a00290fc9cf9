"""The full-scale bench's dark subtraction, linearity read and gain check."""
import numpy as np
import pytest

from benchdeck import run_bench

DECK = "benches/fullscale.sp"
STANDIN = {"benches/fourel_fixture.inc": "lowpass_standin.inc"}
FAIL = 1e3


def fullscale(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "linearity_pct" in figures, result.stdout + result.stderr
    return figures


def test_linear_channel_reads_zero(tmp_path):
    figures = fullscale(tmp_path)
    assert figures["linearity_pct"] == pytest.approx(0, abs=0.01)
    assert figures["out100_mv"] == pytest.approx(127.3, rel=1e-3)
    assert figures["out500_mv"] == pytest.approx(636.5, rel=1e-3)


def test_dark_output_is_subtracted(tmp_path):
    # without the dark run, 19.5 mV of dark output reads as -10.6 %
    figures = fullscale(tmp_path, dark=19.5e-3)
    assert figures["dark_mv"] == pytest.approx(19.5, rel=1e-3)
    assert figures["linearity_pct"] == pytest.approx(0, abs=0.01)
    figures = fullscale(tmp_path, dark=-19.5e-3)
    assert figures["linearity_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("compress", [-0.01, 0.02])
def test_compression_known_with_its_sign(compress, tmp_path):
    figures = fullscale(tmp_path, compress=compress, dark=5e-3)
    expected = ((1 + compress) / (1 + compress / 5) - 1) * 100
    assert figures["linearity_pct"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("gain", [108, 0, -1.273e6, 0.635e6, 2.56e6])
def test_gain_far_from_nominal_fails(gain, tmp_path):
    assert fullscale(tmp_path, gain=gain)["linearity_pct"] == FAIL


def test_output_off_vmid_at_operating_point_fails(tmp_path):
    assert fullscale(tmp_path, start=0.3)["linearity_pct"] == FAIL


def test_missing_output_fails(tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, edit=lambda text: text.replace("bout out ", "bout outx ")
    )
    assert figures.get("linearity_pct", FAIL) == FAIL


def instants(first, second):
    """Out against its mean at the 16 sampling instants, for the stand-in's two carrier harmonics."""
    phase = 2 * np.pi * np.arange(16) / 16
    return first * np.sin(phase) + second * np.cos(2 * phase)


def test_sampled_read_of_the_carrier_residue(tmp_path):
    figures = fullscale(tmp_path)
    assert figures["sampled_fullscale_na"] == pytest.approx(5 / 1.273, rel=2e-3)


@pytest.mark.parametrize("second", [2e-3, -2e-3])
def test_sampled_read_takes_the_worst_instant_of_either_sign(second, tmp_path):
    figures = fullscale(tmp_path, residue=3e-3, residue2=second)
    worst = np.max(np.abs(instants(3e-3, second)))
    assert worst == pytest.approx(5e-3)
    assert figures["sampled_fullscale_na"] == pytest.approx(worst * 1e3 / 1.273, rel=2e-3)


def test_sampled_read_unequal_peaks(tmp_path):
    figures = fullscale(tmp_path, residue=1e-3, residue2=2.5e-3)
    # 3.5 mV below the mean at the 13th instant, 2.5 mV above it at the first
    worst = np.max(np.abs(instants(1e-3, 2.5e-3)))
    assert worst == pytest.approx(3.5e-3)
    assert figures["sampled_fullscale_na"] == pytest.approx(worst * 1e3 / 1.273, rel=2e-3)


def test_sampled_read_divides_by_measured_gain(tmp_path):
    figures = fullscale(tmp_path, gain=1.8e6)
    assert figures["sampled_fullscale_na"] == pytest.approx(5 / 1.8, rel=2e-3)


@pytest.mark.parametrize("gain", [108, 2.56e6])
def test_sampled_read_fails_with_gain_far_from_nominal(gain, tmp_path):
    assert fullscale(tmp_path, gain=gain)["sampled_fullscale_na"] == FAIL


def test_sampled_read_fails_without_output(tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, edit=lambda text: text.replace("bout out ", "bout outx ")
    )
    assert figures.get("sampled_fullscale_na", FAIL) == FAIL
