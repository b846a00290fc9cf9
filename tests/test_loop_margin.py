"""The loop benches' phase-margin read, on a stand-in core with a known loop gain."""
import cmath
import math

import pytest

from benchdeck import run_bench

DECK = "benches/tia_loop.sp"
STANDIN = {"benches/tia_fixture.inc": "loop_standin.inc"}
FAIL = -1e3


def lag(f, pole):
    return 1 / (1 + 1j * f / pole)


def single(f):
    return 1e3 * lag(f, 1e3) * lag(f, 2e6)


def late(f):
    x = f / 5e6
    return 1e3 * lag(f, 1e3) / (1 - x * x + 1j * x / 10)


def early(f):
    return 100 * (1 + 1j * f / 4e5) ** 3 * lag(f, 1e3) * lag(f, 3e4) * lag(f, 1e8) ** 3


def crossings(loop):
    """Every 0 dB crossing from 100 Hz to 1 GHz, with its margin from the unwrapped phase."""
    points = [10 ** (2 + k / 2000) for k in range(14001)]
    phase = []
    for f in points:
        angle = math.degrees(cmath.phase(loop(f)))
        if phase:
            angle -= 360 * round((angle - phase[-1]) / 360)
        phase.append(angle)
    found = []
    for k in range(len(points) - 1):
        low, high = points[k], points[k + 1]
        if (abs(loop(low)) >= 1) != (abs(loop(high)) >= 1):
            for _ in range(60):
                middle = math.sqrt(low * high)
                if (abs(loop(middle)) >= 1) == (abs(loop(points[k])) >= 1):
                    low = middle
                else:
                    high = middle
            turn = phase[k] - math.degrees(cmath.phase(loop(points[k])))
            found.append((low, 180 + math.degrees(cmath.phase(loop(low))) + turn))
    return found


def margin(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "pm_deg" in figures, result.stdout + result.stderr
    return figures


def test_single_crossing(tmp_path):
    (fc, pm), = crossings(single)
    figures = margin(tmp_path)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.01)
    assert figures["lg20_db"] == pytest.approx(20 * math.log10(abs(single(20e3))), abs=0.05)


def test_worst_of_three_is_the_last(tmp_path):
    found = crossings(late)
    assert len(found) == 3 and min(found, key=lambda c: c[1]) == found[-1]
    figures = margin(tmp_path, wsingle=0, wlate=1)
    # the bench interpolates between 50 points a decade, which misses the steep phase of a Q of 10 by 1.6 degrees
    assert figures["pm_deg"] == pytest.approx(found[-1][1], abs=2)
    assert figures["fc_mhz"] == pytest.approx(found[-1][0] / 1e6, rel=0.01)


def test_worst_of_three_is_the_first(tmp_path):
    found = crossings(early)
    assert len(found) == 3 and min(found, key=lambda c: c[1]) == found[0]
    figures = margin(tmp_path, wsingle=0, wearly=1)
    assert figures["pm_deg"] == pytest.approx(found[0][1], abs=1)
    assert figures["fc_mhz"] == pytest.approx(found[0][0] / 1e6, rel=0.01)


def test_positive_feedback_fails(tmp_path):
    figures = margin(tmp_path, sign=-1)
    assert figures["pm_deg"] == FAIL


def test_no_crossing_fails(tmp_path):
    figures = margin(tmp_path, wsingle=1e-4)
    assert figures["pm_deg"] == FAIL


def test_dead_output_fails(tmp_path):
    figures = margin(tmp_path, wsingle=0)
    assert figures["pm_deg"] == FAIL
    assert figures["lg20_db"] == -1e6


def test_operating_point_off_vmid_fails(tmp_path):
    figures = margin(tmp_path, drift=0.1)
    assert figures["pm_deg"] == FAIL


def test_missing_vector_prints_no_margin(tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, edit=lambda text: text.replace("v(vt) - {$injected}", "v(vtx) - {$injected}")
    )
    assert figures["pm_deg"] == FAIL
    assert "no such vector" in result.stderr
