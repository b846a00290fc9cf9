import csv
import subprocess
import sys

import pytest

SCRIPT = "scripts/plot_curves.py"
RECORDS = {
    "tia_z.csv": (["frequency_hz", "magnitude_ohm", "phase_deg"], [(1e3, 1e5, -1.0), (1e6, 5e4, -60.0)]),
    "linearity.csv": (["input_na", "output_mv", "error_pct"], [(1, 1.27, 0.0), (500, 636, -0.01)]),
    "linearity_transistors.csv": (["input_na", "output_mv", "error_pct"], [(10, 12.7, 0.01), (500, 636, -0.02)]),
    "selectivity.csv": (["frequency_hz", "output_mv"], [(10, 0.001), (2e4, 127.0), (2e5, 0.0)]),
    "phase.csv": (["phase_deg", "output_mv"], [(0, 127.0), (180, -127.0)]),
    "reserve.csv": (["interferer_hz", "error_pct"], [(50, 0.001), (2e3, 0.02), (1e4, -140.0)]),
    "noise.csv": (["frequency_hz", "input_density_a_rthz"], [(1e3, 1e-12), (1e6, 2e-12)]),
    "noise_ambient.csv": (["ambient_ua", "input_noise_pa"], [(0, 3.8), (5, 6.9)]),
}
PICTURES = ["curve_tia_z.png", "curve_linearity.png", "curve_selectivity.png", "curve_phase.png",
            "curve_reserve.png", "curve_noise.png", "curve_noise_ambient.png"]


def records(folder, skip=None, garble=None):
    for corner in ("tt", "ss_cold", "ff_hot"):
        (folder / corner).mkdir(parents=True)
        for name, (header, rows) in RECORDS.items():
            if name == skip:
                continue
            with open(folder / corner / name, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(header)
                writer.writerows(rows)
                if name == garble:
                    writer.writerow(["x"] * len(header))


def plot(tmp_path):
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "model"), str(tmp_path / "doc")],
                          capture_output=True, text=True)


def test_every_curve_is_drawn_small(tmp_path):
    records(tmp_path / "model")
    result = plot(tmp_path)
    assert result.returncode == 0, result.stderr
    for picture in PICTURES:
        size = (tmp_path / "doc" / picture).stat().st_size
        assert 5e3 < size < 100e3


@pytest.mark.parametrize("skip, garble", [("linearity_transistors.csv", None), ("noise_ambient.csv", None),
                                          (None, "reserve.csv"), (None, "linearity_transistors.csv")])
def test_missing_or_garbled_record_fails_and_writes_nothing(tmp_path, skip, garble):
    records(tmp_path / "model", skip, garble)
    result = plot(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "doc").exists()
