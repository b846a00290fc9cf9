"""The ground bench's demodulated bounce errors, per millivolt and at the sampling instants."""
import math

import pytest

from benchdeck import run_bench

DECK = "benches/ground.sp"
STANDIN = {"benches/fourel_fixture.inc": "lowpass_standin.inc"}
FAIL = 1e6
GAIN = 1.273


def ground(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "chip_100k_na" in figures, result.stdout + result.stderr
    return figures


# a square-wave reference demodulates a bounce at its nth harmonic with weight 2/(n pi) of the peak
def test_anode_bounce_per_millivolt_known(tmp_path):
    figures = ground(tmp_path, anodein=0.3, anodequad=0.4)
    assert figures["anode_20k_na_per_mv"] == pytest.approx(0.5 * 2 / math.pi / GAIN, rel=3e-3)
    assert figures["anode_100k_na_per_mv"] == pytest.approx(0.5 * 2 / (5 * math.pi) / GAIN, rel=3e-3)
    assert figures["anode_100k_mv_for_1na"] == pytest.approx(GAIN * 5 * math.pi / 2 / 0.5, rel=3e-3)
    assert figures["chip_100k_na"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("inphase, quadrature", [(0.8, -0.1), (-0.1, 0.8)])
def test_anode_phases_in_either_order(inphase, quadrature, tmp_path):
    figures = ground(tmp_path, anodein=inphase, anodequad=quadrature)
    expected = math.hypot(inphase, quadrature) * 2 / math.pi / GAIN
    assert figures["anode_20k_na_per_mv"] == pytest.approx(expected, rel=3e-3)


def test_chip_bounce_known(tmp_path):
    figures = ground(tmp_path, chipin=0.3, chipquad=-0.4)
    assert figures["chip_100k_na"] == pytest.approx(0.5 * 20 * 2 / (5 * math.pi) / GAIN, rel=3e-3)
    assert figures["anode_20k_na_per_mv"] == pytest.approx(0, abs=1e-3)


def test_chip_bounce_at_the_sampling_instants(tmp_path):
    figures = ground(tmp_path, chipfeed=0.05)
    assert figures["chip_100k_sampled_na"] == pytest.approx(0.05 * 20 / GAIN, rel=3e-3)
    assert figures["chip_100k_na"] == pytest.approx(0, abs=1e-3)


def test_divides_by_measured_gain(tmp_path):
    figures = ground(tmp_path, anodein=0.5, gain=1.8e6)
    assert figures["anode_20k_na_per_mv"] == pytest.approx(0.5 * 2 / math.pi / 1.8, rel=3e-3)


@pytest.mark.parametrize("gain", [108, 2.56e6])
def test_gain_far_from_nominal_fails(gain, tmp_path):
    figures = ground(tmp_path, anodein=0.5, gain=gain)
    for name in ("anode_20k_na_per_mv", "anode_100k_na_per_mv", "chip_100k_na", "chip_100k_sampled_na"):
        assert figures[name] == FAIL


def test_missing_anode_source_fails(tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, params={"anodein": 0.5},
        edit=lambda text: text.replace("vanode anode", "vanodex anode"),
    )
    assert figures.get("anode_20k_na_per_mv", FAIL) == FAIL
