"""The ambient bench's input limit, output headroom and output shift, on a stand-in with known answers."""
import pytest

from benchdeck import run_bench

DECK = "benches/ambient.sp"
STANDIN = {"benches/fourel_fixture.inc": "ambient_standin.inc"}
FAIL = 1e6


def ambient(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "shift_pct" in figures, result.stdout + result.stderr
    return figures


def test_known_limit_headroom_and_shift(tmp_path):
    figures = ambient(tmp_path, squeeze=0.01)
    assert figures["limit_ua"] == pytest.approx(8.0, abs=0.06)
    # vt sits 100 kOhm times 5 uA above vmid
    assert figures["headroom_mv"] == pytest.approx((1.8 - 0.46 * 1.8 - 0.5) * 1e3, abs=1.0)
    assert figures["shift_pct"] == pytest.approx(-1.0, abs=0.01)
    assert figures["out_dark_mv"] == pytest.approx(127.3, abs=0.2)


def test_half_the_limit_and_a_gain_in_the_other_direction(tmp_path):
    figures = ambient(tmp_path, ilim="4u", squeeze=-0.02)
    assert figures["limit_ua"] == pytest.approx(4.0, abs=0.06)
    assert figures["shift_pct"] == pytest.approx(2.0, abs=0.01)


def test_no_crossing_in_the_sweep_reads_its_end(tmp_path):
    assert ambient(tmp_path, ilim="20u")["limit_ua"] == 12


def test_input_off_vmid_in_the_dark_fails(tmp_path):
    assert ambient(tmp_path, offset="50m")["limit_ua"] == 0


@pytest.mark.parametrize("gain", [0, -1.273e6, 1.273e6 * 2.1])
def test_dark_reference_far_from_nominal_fails(tmp_path, gain):
    assert ambient(tmp_path, gain=gain)["shift_pct"] == FAIL


def test_missing_tia_output_leaves_no_headroom_figure(tmp_path):
    figures, result = run_bench(DECK, STANDIN, tmp_path, edit=lambda text: text.replace("bvt vt vss", "bvt vtx vss"))
    assert "headroom_mv" not in figures


def test_missing_output_fails(tmp_path):
    figures, result = run_bench(DECK, STANDIN, tmp_path, edit=lambda text: text.replace("bout out vss", "bout outx vss"))
    assert figures.get("shift_pct", FAIL) == FAIL
