"""The noise bench's input-referred read and its resistor guard, on a stand-in whose every noise source is a
resistor of known value."""
import math

import numpy as np
import pytest

from benchdeck import run_bench
from test_tia_ac_measure import standin

DECK = "benches/tia_noise.sp"
STANDIN = {"benches/tia_fixture.inc": "tia_noise_standin.inc"}
FAIL = 1e6
THERMAL = 4 * 1.380649e-23 * 300.15
NAMED = 14


def expected_pa(rf=100e3, cf=4e-12, rn=24e3, rpiece=10e3, lift=10.0):
    """Input noise at 20 kHz: rf's own current, rn's voltage through the input admittance,
    and the named string's voltage times lift through the band-pass gain of 10."""
    frequency = 20e3
    admittance = 1 / rf + 2j * math.pi * frequency * (cf + 21e-12)
    zt = abs(standin(rf=rf, cf=cf).transimpedance(np.array([frequency]))[0])
    power = THERMAL / rf + THERMAL * rn * abs(admittance) ** 2 + THERMAL * NAMED * rpiece * (lift / (10 * zt)) ** 2
    return math.sqrt(power) * 1e12


def tia_noise(tmp_path, edit=None, **params):
    return run_bench(DECK, STANDIN, tmp_path, params=params, edit=edit)


@pytest.mark.parametrize("params, values", [
    ({}, {}),
    ({"rf": "200k", "cf": "2p"}, {"rf": 200e3, "cf": 2e-12}),
    ({"rn": "96k"}, {"rn": 96e3}),
    ({"lift": 20}, {"lift": 20.0}),
])
def test_input_noise_of_known_resistors(tmp_path, params, values):
    figures, result = tia_noise(tmp_path, **params)
    assert "in_pa" in figures, result.stdout + result.stderr
    assert figures["in_pa"] == pytest.approx(expected_pa(**values), rel=2e-3)
    assert figures["silent_res"] == 0


def test_every_named_resistor_is_read(tmp_path):
    figures, result = tia_noise(tmp_path)
    shares = [float(line.split(":")[1].split()[0]) for line in result.stdout.splitlines()
              if line.startswith("thermal noise of ")]
    zt = abs(standin().transimpedance(np.array([20e3]))[0])
    assert shares == pytest.approx([math.sqrt(THERMAL * 10e3) * 10 / (10 * zt) * 1e12] * NAMED, rel=2e-3)


def test_silent_resistors_fail_the_figure(tmp_path):
    figures, result = tia_noise(tmp_path, lift=0)
    assert figures["silent_res"] == NAMED
    assert figures["in_pa"] == FAIL


@pytest.mark.parametrize("old, new", [("xr2d n4 n5 piece", "xr2e n4 n5 piece"), ("rbody m b", "rbulk m b")])
def test_resistor_missing_from_the_noise_fails_the_figure(tmp_path, old, new):
    figures, result = tia_noise(tmp_path, edit=lambda text: text.replace(old, new))
    assert figures["silent_res"] >= 1
    assert figures["in_pa"] == FAIL


@pytest.mark.parametrize("drift", [0.1, -0.1])
def test_front_end_off_vmid_fails(tmp_path, drift):
    figures, result = tia_noise(tmp_path, drift=drift)
    assert figures["in_pa"] == FAIL


def test_missing_band_pass_output_fails(tmp_path):
    figures, result = tia_noise(tmp_path, edit=lambda text: text.replace("xf vt vb vmid", "xf vt vbx vmid"))
    assert figures.get("in_pa", FAIL) == FAIL
