"""The block noise benches' reads, on stand-ins whose only noise is one resistor."""
import math

import pytest

from benchdeck import run_bench

FAIL = 1e6
KT4 = 4 * 1.380649e-23 * 300.15

TIA = "benches/tia_dev.sp"
TIA_STANDIN = {"benches/tia_fixture.inc": "tia_dev_standin.inc"}
LPF = "benches/lpf_noise.sp"
LPF_STANDIN = {"cells/bias.spice": "bias_standin.inc", "cells/lpf.spice": "lpf_noise_standin.inc"}


def tia(tmp_path, **params):
    figures, result = run_bench(TIA, TIA_STANDIN, tmp_path, params=params)
    assert "en_nv" in figures, result.stdout + result.stderr
    return figures


def lpf(tmp_path, **params):
    figures, result = run_bench(LPF, LPF_STANDIN, tmp_path, params=params)
    assert "lpf_noise_pa" in figures, result.stdout + result.stderr
    return figures


def test_tia_reads_the_input_resistor(tmp_path):
    figures = tia(tmp_path)
    assert figures["en_nv"] == pytest.approx(math.sqrt(KT4 * 10e3) * 1e9, rel=0.01)


def test_tia_reads_four_times_the_resistor_as_twice_the_noise(tmp_path):
    figures = tia(tmp_path, rn="40k")
    assert figures["en_nv"] == pytest.approx(2 * math.sqrt(KT4 * 10e3) * 1e9, rel=0.01)


def test_tia_low_gain_fails(tmp_path):
    figures = tia(tmp_path, a0=0.5)
    assert figures["en_nv"] == FAIL


def test_tia_dead_output_fails(tmp_path):
    figures = tia(tmp_path, a0=0)
    assert figures["en_nv"] == FAIL


def test_tia_output_off_vmid_fails(tmp_path):
    figures = tia(tmp_path, drift=0.1)
    assert figures["en_nv"] == FAIL


def test_tia_missing_output_prints_no_figure(tmp_path):
    figures, result = run_bench(
        TIA, TIA_STANDIN, tmp_path, edit=lambda text: text.replace("noise v(vt) vnin", "noise v(vtx) vnin")
    )
    assert figures.get("en_nv", FAIL) == FAIL


def lpf_expected(rn):
    return math.sqrt(KT4 * rn * 9.9) / (1.273e6 / 2) * 1e12


def test_lpf_integrates_0p1_to_10_hz(tmp_path):
    figures = lpf(tmp_path)
    assert figures["gain_dc"] == pytest.approx(-2, rel=1e-3)
    assert figures["lpf_noise_pa"] == pytest.approx(lpf_expected(10e6), rel=0.01)


def test_lpf_reads_four_times_the_resistor_as_twice_the_noise(tmp_path):
    figures = lpf(tmp_path, rn="40meg")
    assert figures["lpf_noise_pa"] == pytest.approx(2 * lpf_expected(10e6), rel=0.01)


def test_lpf_noise_is_referred_through_its_own_gain(tmp_path):
    figures = lpf(tmp_path, gain=3)
    assert figures["lpf_noise_pa"] == pytest.approx(lpf_expected(10e6), rel=0.01)


@pytest.mark.parametrize("gain", [0.5, 8, 0, -2])
def test_lpf_gain_far_from_two_fails(tmp_path, gain):
    figures = lpf(tmp_path, gain=gain)
    assert figures["lpf_noise_pa"] == FAIL


def test_lpf_operating_point_off_vmid_fails(tmp_path):
    figures = lpf(tmp_path, drift=0.1)
    assert figures["lpf_noise_pa"] == FAIL
