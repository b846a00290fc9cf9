"""The offset bench's dark output through the low-pass prediction, as input current, and its gain check."""
import pytest

from benchdeck import run_bench

DECK = "benches/offset.sp"
STANDIN = {"benches/fourel_fixture.inc": "lowpass_standin.inc"}
FAIL = 1e6


def offset(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "offset_na" in figures, result.stdout + result.stderr
    return figures


@pytest.mark.parametrize("dark", [1e-3, -2e-3])
def test_dark_output_as_input_current(dark, tmp_path):
    figures = offset(tmp_path, dark=dark)
    assert figures["offset_mv"] == pytest.approx(dark * 1e3, rel=1e-3)
    assert figures["offset_na"] == pytest.approx(dark * 1e3 / 1.273, rel=1e-3)


def test_divides_by_measured_gain(tmp_path):
    figures = offset(tmp_path, dark=1e-3, gain=1.8e6)
    assert figures["offset_na"] == pytest.approx(1 / 1.8, rel=1e-3)


@pytest.mark.parametrize("gain", [108, 0, -1.273e6, 0.635e6, 2.56e6])
def test_gain_far_from_nominal_fails(gain, tmp_path):
    assert offset(tmp_path, dark=1e-3, gain=gain)["offset_na"] == FAIL


@pytest.mark.parametrize("gain", [0.645e6, 2.5e6])
def test_gain_just_inside_6_db_passes(gain, tmp_path):
    figures = offset(tmp_path, dark=1e-3, gain=gain)
    assert figures["offset_na"] == pytest.approx(1e3 / gain * 1e3, rel=1e-3)


def test_output_off_vmid_at_operating_point_fails(tmp_path):
    assert offset(tmp_path, dark=1e-3, start=0.3)["offset_na"] == FAIL


def test_summing_node_offset_counts_three_times(tmp_path):
    # an offset of the low-pass op-amp alone reaches the output three times over
    figures = offset(tmp_path, dark=1e-3, sum=0.5e-3)
    assert figures["offset_na"] == pytest.approx(1 / 1.273, rel=1e-3)


def test_settled_output_off_the_prediction_fails(tmp_path):
    assert offset(tmp_path, dark=1e-3, lowpass=0.95)["offset_na"] == FAIL
    assert offset(tmp_path, dark=1e-3, lowpass=1.01)["offset_na"] == pytest.approx(1 / 1.273, rel=1e-3)


@pytest.mark.parametrize("node", ["bvd xdut.vd", "binn xdut.xlpf.inn", "bout out"])
def test_missing_vector_fails(node, tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, params={"dark": 1e-3}, edit=lambda text: text.replace(node + " ", node + "x ")
    )
    assert figures.get("offset_na", FAIL) == FAIL
