"""The clock bench's points against its nominal point, on a stand-in that demodulates its light by the clock
exactly as driven."""
import math

import pytest

from benchdeck import run_bench

DECK = "benches/clock.sp"
STANDIN = {"benches/fourel_fixture.inc": "clock_standin.inc"}
FAIL = 1e6
DUTIES = (40, 45, 48, 49, 51, 52, 55, 60)
FREQUENCIES = (18000, 19000, 19500, 19800, 20200, 20500, 21000, 22000)
POINTS = [f"duty{duty}_pct" for duty in DUTIES] + ["edge100ns_pct", "edge1000ns_pct"] + [
    f"freq{frequency}hz_pct" for frequency in FREQUENCIES]


def clock(tmp_path, edit=None, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params, edit=edit)
    return figures, result


def duty_error(duty, lead=0.0):
    """A square wave high for DUTY % from the light's rising zero crossing, against the light led by LEAD radians:
    its mean product is (cos(lead) - cos(2 pi d + lead)) / pi, against 2 cos(lead) / pi at 50 %."""
    share = duty / 100
    return 100 * ((math.cos(lead) - math.cos(2 * math.pi * share + lead)) / (2 * math.cos(lead)) - 1)


def test_flat_light_path(tmp_path):
    figures, result = clock(tmp_path)
    assert "nominal_mv" in figures, result.stdout + result.stderr
    assert figures["nominal_mv"] == pytest.approx(127.3, rel=1e-3)
    for duty in DUTIES:
        assert figures[f"duty{duty}_pct"] == pytest.approx(duty_error(duty), abs=0.02)
    for name in ("edge100ns_pct", "edge1000ns_pct"):
        assert figures[name] == pytest.approx(0.0, abs=0.1)
    for frequency in FREQUENCIES:
        assert figures[f"freq{frequency}hz_pct"] == pytest.approx(0.0, abs=0.02)


def test_light_led_by_a_high_pass(tmp_path):
    # a high-pass at 20 kHz leads the light 45 degrees at 20 kHz and passes Re H = x^2 / (1 + x^2), x = f / 20 kHz
    figures, result = clock(tmp_path, corner="20k", gain=2.546e6)
    assert figures["nominal_mv"] == pytest.approx(127.3, rel=1e-3)
    for duty in DUTIES:
        assert figures[f"duty{duty}_pct"] == pytest.approx(duty_error(duty, math.pi / 4), abs=0.02)
    assert figures["duty40_pct"] > 19 and figures["duty60_pct"] < -38
    # an edge not centred on the nominal crossing would lag the clock and read several per cent low
    for name in ("edge100ns_pct", "edge1000ns_pct"):
        assert figures[name] == pytest.approx(0.0, abs=0.1)
    for frequency in FREQUENCIES:
        x = frequency / 20e3
        expected = 100 * (x ** 2 / (1 + x ** 2) / 0.5 - 1)
        assert figures[f"freq{frequency}hz_pct"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("gain", [0.6e6, 2.6e6, -1.273e6])
def test_gain_far_from_nominal_fails_every_point(tmp_path, gain):
    figures, result = clock(tmp_path, gain=gain)
    assert [figures[name] for name in POINTS] == [FAIL] * len(POINTS)


def test_settled_output_off_the_prediction_fails_every_point(tmp_path):
    figures, result = clock(tmp_path, lowpass=0.95)
    assert figures["lowpass_error_pct"] == pytest.approx(-5, abs=0.1)
    assert [figures[name] for name in POINTS] == [FAIL] * len(POINTS)


def test_missing_low_pass_input_fails(tmp_path):
    figures, result = clock(tmp_path, edit=lambda text: text.replace("bvd xdut.vd 0", "bvd xdut.vdx 0"))
    assert all(figures.get(name, FAIL) == FAIL for name in POINTS)
