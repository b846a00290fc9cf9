"""The reserve bench's error with and without the interferer, on a stand-in with a known loss."""
import pytest

from benchdeck import run_bench

DECK = "benches/reserve.sp"
STANDIN = {"benches/fourel_fixture.inc": "reserve_standin.inc"}
FAIL = 1e6


def reserve(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "error_pct" in figures, result.stdout + result.stderr
    return figures


@pytest.mark.parametrize("squeeze, error", [(0.02, -2.0), (-0.01, 1.0), (0.0, 0.0), (0.5, -50.0)])
def test_known_loss_reads_as_its_error(tmp_path, squeeze, error):
    figures = reserve(tmp_path, squeeze=squeeze)
    assert figures["error_pct"] == pytest.approx(error, abs=0.01)
    assert figures["out_without_mv"] == pytest.approx(127.3, abs=0.2)


def test_stage_peaks_are_read_with_the_interferer(tmp_path):
    figures = reserve(tmp_path, swing=0.4)
    assert figures["vb_peak_v"] == pytest.approx(0.4, rel=0.01)
    assert figures["vt_peak_v"] == pytest.approx(0.32, rel=0.01)


@pytest.mark.parametrize("gain", [0, -1.273e6, 1.273e6 / 2.1, 1.273e6 * 2.1])
def test_dead_inverted_or_far_from_nominal_channel_fails(tmp_path, gain):
    assert reserve(tmp_path, gain=gain)["error_pct"] == FAIL


def test_missing_band_pass_node_fails(tmp_path):
    figures, result = run_bench(DECK, STANDIN, tmp_path,
                                edit=lambda text: text.replace("bvb vb 0", "bvb vbx 0"))
    assert figures.get("error_pct", FAIL) == FAIL
