"""The vmid settling bench's read of the last 1 mV crossing after each supply ramp, on a one-pole stand-in."""
import math

import pytest

from benchdeck import run_bench

DECK = "benches/vmid_settle.sp"
STANDIN = {"cells/bias.spice": "vmid_settle_standin.inc"}
FAIL = 1e6
FINAL = 0.46 * 1.8


def settle_ms(tau, ramp):
    """Time from the end of a linear ramp until a one-pole follower comes within 1 mV."""
    error_at_end = FINAL / ramp * tau * (1 - math.exp(-ramp / tau))
    return tau * math.log(error_at_end / 1e-3) * 1e3


def settle(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "settle_ms" in figures, result.stdout + result.stderr
    return figures


def test_fast_ramp_is_the_worse_for_one_pole(tmp_path):
    figures = settle(tmp_path)
    assert figures["settle_fast_ramp_ms"] == pytest.approx(settle_ms(0.5e-3, 1e-6), rel=2e-3)
    assert figures["settle_slow_ramp_ms"] == pytest.approx(settle_ms(0.5e-3, 1e-3), rel=2e-3)
    assert figures["settle_ms"] == pytest.approx(settle_ms(0.5e-3, 1e-6), rel=2e-3)
    assert figures["vmid_v"] == pytest.approx(FINAL, rel=1e-6)


def test_twice_the_time_constant_reads_about_twice_the_time(tmp_path):
    figures = settle(tmp_path, tau="1m")
    assert figures["settle_ms"] == pytest.approx(settle_ms(1e-3, 1e-6), rel=2e-3)


def test_slow_ramp_is_taken_when_it_is_the_worse(tmp_path):
    figures = settle(tmp_path, slow=1)
    slow = settle_ms(1e-3, 1e-3)
    assert slow > settle_ms(0.5e-3, 1e-6)
    assert figures["settle_ms"] == pytest.approx(slow, rel=2e-3)


def test_never_settling_fails(tmp_path):
    assert settle(tmp_path, tau="5m")["settle_ms"] == FAIL


def test_vmid_off_its_share_fails(tmp_path):
    assert settle(tmp_path, share=0.3)["settle_ms"] == FAIL


def test_missing_vmid_fails(tmp_path):
    figures, result = run_bench(DECK, STANDIN, tmp_path, edit=lambda text: text.replace("rpole div vmid", "rpole div vmidx"))
    assert figures.get("settle_ms", FAIL) == FAIL
