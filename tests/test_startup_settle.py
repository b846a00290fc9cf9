"""The start-up bench's settling time, on a stand-in bias with a known step response."""
import math

import pytest

from benchdeck import run_bench

DECK = "benches/startup.sp"
STANDIN = {"cells/bias.spice": "startup_standin.inc"}
FAIL = 1e6
F0 = 232e3


def step_error(zeta, t):
    """Distance of a second-order step from its final value, as a fraction of it."""
    omega = 2 * math.pi * F0
    if zeta == 1:
        return (1 + omega * t) * math.exp(-omega * t)
    damped = omega * math.sqrt(1 - zeta * zeta)
    ring = math.cos(damped * t) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * t)
    return abs(math.exp(-zeta * omega * t) * ring)


def settling(zeta, band=0.02):
    """Last time, in us, at which the step is a band or more from its final value."""
    error = lambda t: step_error(zeta, t)
    times = [k * 1e-9 for k in range(40000)]
    last = max(t for t in times if error(t) >= band)
    low, high = last, last + 1e-9
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) >= band else (low, middle)
    return low * 1e6


def startup(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "settle_us" in figures, result.stdout + result.stderr
    return figures


def test_held_run_is_the_worst(tmp_path):
    expected = settling(1)
    figures = startup(tmp_path)
    assert figures["iref_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["settle_held_us"] == pytest.approx(expected, abs=0.05)
    # the stand-in starts at 0.8 vdd, 0.8 us into the 1 us ramp
    assert figures["settle_fast_us"] == pytest.approx(expected - 0.2, abs=0.05)
    assert figures["settle_slow_us"] == 0
    assert figures["settle_us"] == pytest.approx(expected, abs=0.05)


def test_fast_ramp_is_the_worst(tmp_path):
    expected = settling(1) + 2
    figures = startup(tmp_path, faststart="3u")
    assert figures["settle_fast_us"] == pytest.approx(expected, abs=0.05)
    assert figures["settle_us"] == figures["settle_fast_us"]


def test_slow_ramp_is_the_worst(tmp_path):
    expected = settling(1) + 5
    figures = startup(tmp_path, slowstart="1.005m")
    # the 1 ms ramp is stored at 1 us steps, which reads the last crossing about 0.3 us early
    assert figures["settle_slow_us"] == pytest.approx(expected, abs=0.5)
    assert figures["settle_us"] == figures["settle_slow_us"]


def test_ringing_reads_the_last_crossing(tmp_path):
    expected = settling(0.2)
    first = min(k * 1e-9 for k in range(1, 40000) if step_error(0.2, k * 1e-9) < 0.02) * 1e6
    assert expected > 5 * first
    figures = startup(tmp_path, zeta=0.2)
    assert figures["settle_held_us"] == pytest.approx(expected, abs=0.1)


def test_core_that_never_starts_fails(tmp_path):
    figures = startup(tmp_path, startup=0)
    assert figures["iref_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["settle_us"] == FAIL


def test_reference_off_fails(tmp_path):
    figures = startup(tmp_path, alive=0)
    assert figures["settle_us"] == FAIL


def test_unsettled_ramp_after_a_settled_one_fails(tmp_path):
    figures = startup(tmp_path, faststart="50u")
    assert figures["settle_held_us"] < 5
    assert figures["settle_fast_us"] == FAIL
    assert figures["settle_us"] == FAIL


def test_open_sense_resistor_fails(tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, edit=lambda text: text.replace("rst vdd ibt 1k", "rst vdd ibtx 1k")
    )
    assert figures["settle_us"] == FAIL


def test_missing_vector_in_a_later_run_fails(tmp_path):
    def garble(text):
        head, _, tail = text.partition("* 1 us ramp")
        return head + "* 1 us ramp" + tail.replace("v(ibt))/1k", "v(ibtx))/1k", 1)

    figures, result = run_bench(DECK, STANDIN, tmp_path, edit=garble)
    assert "no such vector" in result.stderr
    assert figures["settle_held_us"] < 5
    assert figures["settle_fast_us"] == FAIL
    assert figures["settle_us"] == FAIL


def test_started_core_reads_its_start_node(tmp_path):
    figures = startup(tmp_path, st_on="35m")
    assert figures["st_mv"] == pytest.approx(35, abs=0.1)
    assert figures["ripple_pct"] < 1e-3


def test_core_that_never_starts_keeps_its_start_node_high(tmp_path):
    figures = startup(tmp_path, startup=0)
    assert figures["st_mv"] == pytest.approx(1800, rel=1e-3)


def test_ring_reads_peak_to_peak(tmp_path):
    # 5 % peak at 13 MHz is 10 % peak to peak of the started current
    figures = startup(tmp_path, ring=0.05)
    assert figures["ripple_pct"] == pytest.approx(10, rel=0.02)
    figures = startup(tmp_path, ring=0.02, fring="4meg")
    assert figures["ripple_pct"] == pytest.approx(4, rel=0.02)


def test_ring_before_the_window_is_not_read(tmp_path):
    early = startup(tmp_path, ring=0.05, ringstop="30u")
    assert early["ripple_pct"] < 1e-3
    late = startup(tmp_path, ring=0.05, ringstop="38u")
    assert late["ripple_pct"] == pytest.approx(10, rel=0.02)


def test_missing_start_node_fails(tmp_path):
    drop = lambda text: text.replace("bst st vss", "bst stx vss")
    figures, result = run_bench(DECK, STANDIN, tmp_path, edit=drop)
    # the measure fails and st_mv keeps its failing start value of 10 V
    assert "no such vector" in result.stdout + result.stderr
    assert figures["st_mv"] == 10000
