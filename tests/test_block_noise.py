"""The TIA op-amp noise bench's read, on a stand-in whose only noise is one resistor."""
import math

import pytest

from benchdeck import run_bench

FAIL = 1e6
KT4 = 4 * 1.380649e-23 * 300.15

TIA = "benches/tia_dev.sp"
TIA_STANDIN = {"benches/tia_fixture.inc": "tia_dev_standin.inc"}


def tia(tmp_path, **params):
    figures, result = run_bench(TIA, TIA_STANDIN, tmp_path, params=params)
    assert "en_nv" in figures, result.stdout + result.stderr
    return figures


def test_tia_reads_the_input_resistor(tmp_path):
    figures = tia(tmp_path)
    assert figures["en_nv"] == pytest.approx(math.sqrt(KT4 * 10e3) * 1e9, rel=0.01)


def test_tia_reads_four_times_the_resistor_as_twice_the_noise(tmp_path):
    figures = tia(tmp_path, rn="40k")
    assert figures["en_nv"] == pytest.approx(2 * math.sqrt(KT4 * 10e3) * 1e9, rel=0.01)


def test_tia_low_gain_fails(tmp_path):
    figures = tia(tmp_path, a0=0.5)
    assert figures["en_nv"] == FAIL


def test_tia_dead_output_fails(tmp_path):
    figures = tia(tmp_path, a0=0)
    assert figures["en_nv"] == FAIL


def test_tia_output_off_vmid_fails(tmp_path):
    figures = tia(tmp_path, drift=0.1)
    assert figures["en_nv"] == FAIL


def test_tia_missing_output_prints_no_figure(tmp_path):
    figures, result = run_bench(
        TIA, TIA_STANDIN, tmp_path, edit=lambda text: text.replace("noise v(vt) vnin", "noise v(vtx) vnin")
    )
    assert figures.get("en_nv", FAIL) == FAIL

