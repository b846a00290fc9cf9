"""The vmid sampler bench's sweep of sampling instants, its worst pick over instants and loads, and its gain check."""
import math

import pytest

from benchdeck import run_bench

DECK = "benches/vmid_kick.sp"
STANDIN = {"benches/fourel_fixture.inc": "lowpass_standin.inc"}
FAIL = 1e6
PERIOD = 50e-6
INSTANTS = sorted([5e-6 + 3.125e-6 * k for k in range(16)]
                  + [5e-6 + 0.78125e-6 * k for k in (21, 22, 23, 25, 53, 54, 55, 57)])
OMEGA = 2 * math.pi * 20e3


def shift(instant, kick, phase, bias):
    """The stand-in's output shift: its weighting averaged over one period under the sampler's connect gate.

    The gate rises over 10 ns from the instant, stays high for 1 us and falls over 10 ns, as in the deck.
    """
    rise, width = 10e-9, 1e-6
    steps = 20400
    span = 2 * rise + width
    total = 0.0
    for step in range(steps + 1):
        local = span * step / steps
        gate = min(local / rise, (span - local) / rise, 1.0)
        weight = 0.5 if step in (0, steps) else 1.0
        total += weight * gate * (math.sin(OMEGA * (instant + local) + phase) + bias)
    return kick * total * (span / steps) / PERIOD


def phase_for_peak(instant):
    """The stand-in's phase that puts the positive peak of its weighting at this instant's share."""
    return math.pi / 2 - OMEGA * (instant + 0.51e-6)


def kick_bench(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "error_na" in figures, result.stdout + result.stderr
    return figures


@pytest.mark.parametrize("index", [1, 20])
def test_worst_instant_found_early_and_late(index, tmp_path):
    phase = phase_for_peak(INSTANTS[index])
    figures = kick_bench(tmp_path, kick=1e-3, kickphase=phase, kickbias=0.5)
    shifts = [shift(instant, 1e-3, phase, 0.5) for instant in INSTANTS]
    worst = max(range(len(shifts)), key=lambda index: abs(shifts[index]))
    assert worst == index
    assert figures["instant_10p_us"] == pytest.approx((INSTANTS[index] % PERIOD) * 1e6, abs=1e-3)
    assert figures["dark_shift_10p_mv"] == pytest.approx(shifts[worst] * 1e3, rel=2e-3)
    assert figures["error_na"] == pytest.approx(abs(shifts[worst]) * 1e3 / 1.273, rel=2e-3)


def test_negative_lobe_is_the_worst(tmp_path):
    # the bias makes the negative lobe larger, so the worst shift is negative and half a period away
    phase = phase_for_peak(INSTANTS[3])
    figures = kick_bench(tmp_path, kick=1e-3, kickphase=phase, kickbias=-0.5)
    shifts = [shift(instant, 1e-3, phase, -0.5) for instant in INSTANTS]
    worst = max(range(len(shifts)), key=lambda index: abs(shifts[index]))
    assert shifts[worst] < 0
    assert figures["instant_10p_us"] == pytest.approx((INSTANTS[worst] % PERIOD) * 1e6, abs=1e-3)
    assert figures["dark_shift_10p_mv"] == pytest.approx(shifts[worst] * 1e3, rel=2e-3)
    assert figures["error_na"] == pytest.approx(abs(shifts[worst]) * 1e3 / 1.273, rel=2e-3)


@pytest.mark.parametrize("loadkick, worse", [(-0.5, "10p"), (1.0, "1n")])
def test_worse_load_picked_in_both_orders(loadkick, worse, tmp_path):
    phase = phase_for_peak(INSTANTS[6])
    figures = kick_bench(tmp_path, kick=1e-3, kickphase=phase, kickbias=0.5, loadkick=loadkick)
    small = abs(shift(INSTANTS[6], 1e-3, phase, 0.5)) * 1e3 / 1.273
    large = small * (1 + loadkick)
    assert figures["error_10p_na"] == pytest.approx(small, rel=2e-3)
    assert figures["error_1n_na"] == pytest.approx(large, rel=2e-3)
    assert figures["error_na"] == pytest.approx(small if worse == "10p" else large, rel=2e-3)


def test_each_load_against_its_own_dark(tmp_path):
    phase = phase_for_peak(INSTANTS[6])
    figures = kick_bench(tmp_path, kick=1e-3, kickphase=phase, kickbias=0.5, loaddark=5e-3, dark=2e-3)
    expected = abs(shift(INSTANTS[6], 1e-3, phase, 0.5)) * 1e3 / 1.273
    assert figures["error_10p_na"] == pytest.approx(expected, rel=2e-3)
    assert figures["error_1n_na"] == pytest.approx(expected, rel=2e-3)


def test_error_divides_by_measured_gain(tmp_path):
    phase = phase_for_peak(INSTANTS[6])
    figures = kick_bench(tmp_path, kick=1e-3, kickphase=phase, kickbias=0.5, gain=1.8e6)
    expected = abs(shift(INSTANTS[6], 1e-3, phase, 0.5)) * 1e3 / 1.8
    assert figures["gain_mv_per_na"] == pytest.approx(1.8, rel=1e-3)
    assert figures["error_na"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("gain", [108, 0, -1.273e6, 0.635e6, 2.56e6])
def test_gain_far_from_nominal_fails(gain, tmp_path):
    figures = kick_bench(tmp_path, kick=1e-3, kickbias=0.5, gain=gain)
    assert figures["error_na"] == FAIL


def test_output_off_vmid_at_operating_point_fails(tmp_path):
    figures = kick_bench(tmp_path, kick=1e-3, kickbias=0.5, start=0.3)
    assert figures["error_na"] == FAIL


@pytest.mark.parametrize("node", ["bvd xdut.vd", "bout out"])
def test_missing_vector_fails(node, tmp_path):
    figures, result = run_bench(
        DECK,
        STANDIN,
        tmp_path,
        params={"kick": 1e-3, "kickbias": 0.5},
        edit=lambda text: text.replace(node + " ", node + "x "),
    )
    assert figures.get("error_na", FAIL) == FAIL
