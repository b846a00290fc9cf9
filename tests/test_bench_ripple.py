"""The ripple benches' period averages, low-pass prediction, root-sum-square and gain check."""
import math

import pytest

from benchdeck import run_bench

STANDIN = {"benches/fourel_fixture.inc": "lowpass_standin.inc"}
FAIL = 1e6

# a reference square wave demodulates a ripple at its nth harmonic with weight 2/(n pi) of the peak
DECKS = {
    "benches/ripple.sp": 20e-3 * 2 / (5 * math.pi),
    "benches/ripple_carrier.sp": 20e-3 * 2 / math.pi,
}


def ripple(deck, tmp_path, **params):
    figures, result = run_bench(deck, STANDIN, tmp_path, params=params)
    assert "error_na" in figures, result.stdout + result.stderr
    return figures


@pytest.mark.parametrize("deck", DECKS)
def test_in_phase_and_quadrature_known(deck, tmp_path):
    weight = DECKS[deck]
    figures = ripple(deck, tmp_path, inphase=0.3, quadrature=0.4)
    assert figures["e0_mv"] == pytest.approx(0.3 * weight * 1e3, rel=2e-3)
    assert figures["e90_mv"] == pytest.approx(0.4 * weight * 1e3, rel=2e-3)
    assert figures["error_na"] == pytest.approx(0.5 * weight * 1e3 / 1.273, rel=2e-3)
    assert figures["gain_mv_per_na"] == pytest.approx(1.273, rel=1e-3)


@pytest.mark.parametrize("deck", DECKS)
def test_phases_swapped_and_negative(deck, tmp_path):
    weight = DECKS[deck]
    figures = ripple(deck, tmp_path, inphase=-0.4, quadrature=0.3)
    assert figures["e0_mv"] == pytest.approx(-0.4 * weight * 1e3, rel=2e-3)
    assert figures["e90_mv"] == pytest.approx(0.3 * weight * 1e3, rel=2e-3)
    assert figures["error_na"] == pytest.approx(0.5 * weight * 1e3 / 1.273, rel=2e-3)


def test_error_divides_by_measured_gain(tmp_path):
    weight = DECKS["benches/ripple.sp"]
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, gain=1.8e6)
    assert figures["gain_mv_per_na"] == pytest.approx(1.8, rel=1e-3)
    assert figures["error_na"] == pytest.approx(0.5 * weight * 1e3 / 1.8, rel=2e-3)


def test_dark_output_and_summing_node_cancel(tmp_path):
    weight = DECKS["benches/ripple.sp"]
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, dark=19.5e-3, sum=2e-3)
    assert figures["error_na"] == pytest.approx(0.5 * weight * 1e3 / 1.273, rel=2e-3)
    assert figures["gain_mv_per_na"] == pytest.approx(1.273, rel=1e-3)


def test_summing_node_counts_three_times(tmp_path):
    # the stand-in moves the whole ripple term onto the summing node, so only a weight of 3 keeps the answer
    weight = DECKS["benches/ripple.sp"]
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, sumshare=1)
    assert figures["error_na"] == pytest.approx(0.5 * weight * 1e3 / 1.273, rel=2e-3)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("gain", [108, 0, -1.273e6, 0.635e6, 2.56e6])
def test_gain_far_from_nominal_fails(deck, gain, tmp_path):
    figures = ripple(deck, tmp_path, inphase=0.3, quadrature=0.4, gain=gain)
    assert figures["error_na"] == FAIL


@pytest.mark.parametrize("gain", [0.645e6, 2.5e6])
def test_gain_just_inside_6_db_passes(gain, tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, gain=gain)
    assert figures["error_na"] < 10


def test_settled_output_off_the_prediction_fails(tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, lowpass=0.95)
    assert figures["lowpass_error_pct"] == pytest.approx(-5, abs=0.05)
    assert figures["error_na"] == FAIL
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, lowpass=1.01)
    assert figures["error_na"] < 10


def test_output_off_vmid_at_operating_point_fails(tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, inphase=0.3, quadrature=0.4, start=0.3)
    assert figures["error_na"] == FAIL


@pytest.mark.parametrize("node", ["bvd xdut.vd", "binn xdut.xlpf.inn", "bout out"])
def test_missing_vector_fails(node, tmp_path):
    figures, result = run_bench(
        "benches/ripple.sp",
        STANDIN,
        tmp_path,
        params={"inphase": 0.3, "quadrature": 0.4},
        edit=lambda text: text.replace(node + " ", node + "x "),
    )
    assert figures.get("error_na", FAIL) == FAIL


# out follows the supply by feed, so every instant reads feed times the 20 mV peak in one phase or the other
def test_sampled_read_of_supply_feedthrough(tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, feed=0.05)
    assert figures["sampled_na"] == pytest.approx(0.05 * 20 / 1.273, rel=3e-3)
    assert figures["error_na"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("feedmod, instant", [(0.5, 4), (-0.5, 12)])
def test_sampled_read_takes_the_worst_instant(feedmod, instant, tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, feed=0.05, feedmod=feedmod)
    assert figures["sampled_na"] == pytest.approx(1.5 * 0.05 * 20 / 1.273, rel=3e-3)
    assert figures["sampled_instant"] == instant


def test_sampled_read_divides_by_measured_gain(tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, feed=0.05, gain=1.8e6)
    assert figures["sampled_na"] == pytest.approx(0.05 * 20 / 1.8, rel=3e-3)


def test_sampled_read_subtracts_the_quiet_residue(tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, feed=0.05, residue=20e-3, residue2=-10e-3)
    assert figures["sampled_na"] == pytest.approx(0.05 * 20 / 1.273, rel=3e-3)


@pytest.mark.parametrize("gain", [108, 2.56e6])
def test_sampled_read_fails_with_gain_far_from_nominal(gain, tmp_path):
    figures = ripple("benches/ripple.sp", tmp_path, feed=0.05, gain=gain)
    assert figures["sampled_na"] == FAIL


def test_sampled_read_fails_without_output(tmp_path):
    figures, result = run_bench(
        "benches/ripple.sp",
        STANDIN,
        tmp_path,
        params={"feed": 0.05},
        edit=lambda text: text.replace("bout out ", "bout outx "),
    )
    assert figures.get("sampled_na", FAIL) == FAIL
