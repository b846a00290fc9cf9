"""The core-alone ac bench's reads, on the stand-in core of the TIA ac tests, with the kit's models loaded
for the band-pass load that the deck names."""
import math
import os
from pathlib import Path

import numpy as np
import pytest

from benchdeck import CASES, run_bench
from test_tia_ac_measure import bandwidth_khz, standin

DECK = "benches/tia_core_ac.sp"
FAIL = -1e6
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def with_standin(text, rename=None):
    header = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    header += [f".include {COMBINED / name}" for name in MODELS]
    header.append((CASES / "tia_core_standin.inc").read_text())
    title, _, body = text.partition("\n")
    text = "\n".join([title, *header, body])
    return text.replace(*rename) if rename else text


def core_ac(tmp_path, rename=None, **params):
    if not COMBINED.is_dir():
        pytest.fail(f"the kit's combined models are not at {COMBINED}")
    figures, result = run_bench(DECK, {}, tmp_path, params=params, edit=lambda text: with_standin(text, rename))
    return figures, result


def test_transimpedance_and_bandwidth_of_a_known_core(tmp_path):
    figures, result = core_ac(tmp_path)
    assert "zt_dbohm" in figures, result.stdout + result.stderr
    tia = standin()
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(abs(tia.transimpedance(np.array([20e3]))[0])), abs=0.02)
    assert figures["bw_khz"] == pytest.approx(bandwidth_khz(tia), rel=0.03)
    # 30 uA of the core and the 9.3 uA that the bench sinks from its bias pin
    assert figures["idd_ua"] == pytest.approx(39.3, rel=0.01)


@pytest.mark.parametrize("params", [{"drift": 0.1}, {"a0": 10}])
def test_core_off_vmid_or_without_gain_fails(tmp_path, params):
    figures, result = core_ac(tmp_path, **params)
    assert figures.get("zt_dbohm", FAIL) == FAIL


def test_missing_core_output_fails(tmp_path):
    figures, result = core_ac(tmp_path, rename=("eout out vss", "eout outx vss"))
    assert figures.get("zt_dbohm", FAIL) == FAIL
