"""The channel bench's dB error against 127.3 mV and its supply-current read."""
import math

import pytest

from benchdeck import run_bench

DECK = "benches/channel.sp"
STANDIN = {"benches/fourel_fixture.inc": "channel_standin.inc"}


def channel(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "dc_error_db" in figures, result.stdout + result.stderr
    return figures


def test_nominal_gain_reads_zero_db(tmp_path):
    figures = channel(tmp_path)
    assert figures["dc_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["dc_out_mv"] == pytest.approx(127.3, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(300.0, rel=1e-3)


def test_double_gain_reads_six_db(tmp_path):
    figures = channel(tmp_path, gain=2.546e6)
    assert figures["dc_error_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_inverted_output_fails(tmp_path):
    figures = channel(tmp_path, gain=-1.273e6)
    assert figures["dc_error_db"] == -100


def test_output_stuck_at_vmid_fails(tmp_path):
    figures = channel(tmp_path, gain=0)
    assert figures["dc_error_db"] == -100


def test_output_far_from_vmid_at_operating_point_fails(tmp_path):
    figures = channel(tmp_path, dark=0.3)
    assert figures["dc_error_db"] == -100
    assert figures["idd_ua"] == 1e6


def test_missing_output_node_fails(tmp_path):
    figures, result = run_bench(
        DECK, STANDIN, tmp_path, edit=lambda text: text.replace("bout out 0", "bout outx 0")
    )
    assert figures.get("dc_error_db", -100) == -100
