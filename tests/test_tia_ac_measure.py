"""The TIA ac bench's transimpedance, bandwidth and open-loop reads, on a one-pole stand-in."""
import math

import numpy as np
import pytest

from benchdeck import run_bench
from model.stages import Tia

DECK = "benches/tia_ac.sp"
STANDIN = {"benches/tia_fixture.inc": "tia_ac_standin.inc"}
FAIL = -1e6


def standin(rf=100e3, cf=4e-12, a0=1e4, pole=100.0):
    # the stand-in's op-amp has one pole, and its input sees 21 pF as the model's TIA does
    return Tia(rf=rf, cf=cf, a0=a0, p1=pole, p2=1e15, cin=0.0)


def bandwidth_khz(tia):
    grid = np.logspace(2, 8, 60001)
    magnitude = np.abs(tia.transimpedance(grid))
    reference = abs(tia.transimpedance(np.array([100.0]))[0])
    below = int(np.argmax(magnitude < reference / math.sqrt(2)))
    return grid[below] / 1e3


def tia_ac(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "zt_dbohm" in figures, result.stdout + result.stderr
    return figures


def test_transimpedance_bandwidth_and_gain_of_a_known_loop(tmp_path):
    figures = tia_ac(tmp_path)
    tia = standin()
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(abs(tia.transimpedance(np.array([20e3]))[0])), abs=0.01)
    assert figures["bw_khz"] == pytest.approx(bandwidth_khz(tia), rel=0.02)
    assert figures["a0_db"] == pytest.approx(20 * math.log10(1e4 / math.sqrt(2)), abs=0.05)
    assert figures["gbw_mhz"] == pytest.approx(1.0, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(30.0, rel=1e-3)


def test_twice_the_feedback_resistor_reads_six_db_more(tmp_path):
    figures = tia_ac(tmp_path, rf="200k", cf="2p")
    tia = standin(rf=200e3, cf=2e-12)
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(abs(tia.transimpedance(np.array([20e3]))[0])), abs=0.01)
    assert figures["zt_dbohm"] - tia_ac(tmp_path)["zt_dbohm"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("params", [{"drift": 0.1}, {"ibias": "10u"}])
def test_output_off_vmid_or_a_starved_core_fails(tmp_path, params):
    figures = tia_ac(tmp_path, **params)
    assert figures["zt_dbohm"] == FAIL
    assert figures["bw_khz"] == 0


def test_missing_output_fails(tmp_path):
    figures, result = run_bench(DECK, STANDIN, tmp_path, edit=lambda text: text.replace("eout out vss", "eout outx vss"))
    assert figures.get("zt_dbohm", FAIL) == FAIL
