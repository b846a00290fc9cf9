"""The area estimate's device footprints, capacitor stacking and drawn areas."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area_cells"
MOS = (4 * 10.29 + 1.7) * (2.5 + 2.1)
STRIP = 104.2 * 1.17
MIM1 = 32.76 * 31.6
MIM2 = 35.0 * 32.0


@pytest.fixture
def cells():
    return area.read_subcircuits(CASES)


def test_transistor_and_strip_footprints(cells):
    totals = area.block_footprint("amp", cells)
    assert totals["mos"] == pytest.approx(MOS)
    assert totals["resistor"] == pytest.approx(STRIP)
    assert area.block_estimate(totals) == pytest.approx(1.3 * (MOS + STRIP))


def test_capacitors_stack_and_instances_expand(cells):
    totals = area.block_footprint("stack", cells)
    assert totals["mim1"] == pytest.approx(2 * MIM1)
    assert totals["mim2"] == pytest.approx(MIM2)
    assert totals["moscap"] == pytest.approx(MOS)
    assert totals["mos"] == pytest.approx(MOS)
    # the two m3_1 units are the largest capacitor footprint, and the rest stands over them
    assert area.block_estimate(totals) == pytest.approx(1.3 * (MOS + STRIP + 2 * MIM1))


def test_largest_capacitor_footprint_wins_either_way(cells):
    gate = (20.29 + 1.7) * (100 + 2.1)
    totals = area.block_footprint("gates", cells)
    assert totals["moscap"] == pytest.approx(2 * gate)
    assert area.block_estimate(totals) == pytest.approx(1.3 * 2 * gate)
    totals["mim1"] = 3 * gate
    assert area.block_estimate(totals) == pytest.approx(1.3 * 3 * gate)


def test_undrawable_devices_are_listed_and_estimated(cells):
    undrawable = []
    totals = area.block_footprint("wide", cells, undrawable)
    assert totals["mim1"] == pytest.approx(4 * MIM1)
    assert totals["resistor"] == pytest.approx(104.2 * 1.48)
    assert undrawable == ["wide.xc1 (sky130_fd_pr__cap_mim_m3_1 60.0 x 60.0 um)", "wide.xr1 (res_high_po 1.0 um wide)"]


def test_unknown_device_fails(cells):
    with pytest.raises(area.AreaError, match="unknown_model"):
        area.block_footprint("odd", cells)


def test_missing_block_fails(cells):
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.block_footprint("lpf", cells)


def test_device_without_size_fails():
    with pytest.raises(area.AreaError, match="no w"):
        area.footprint("xc1 a b sky130_fd_pr__cap_mim_m3_1 l=30".split())


def test_drawn_area_from_its_report(tmp_path):
    (tmp_path / "tia_core").mkdir()
    report = tmp_path / "tia_core" / "report.json"
    report.write_text(json.dumps({"figures": {"tia_core.area_um2": 18373.8, "tia_core.wiring_fF": 724.2}}))
    assert area.drawn_area("tia_core", tmp_path) == pytest.approx(18373.8)
    report.write_text(json.dumps({"figures": {"tia_core.wiring_fF": 724.2}}))
    with pytest.raises(area.AreaError, match="area_um2"):
        area.drawn_area("tia_core", tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(area.AreaError, match="missing"):
        area.drawn_area("tia_core", tmp_path)
    assert area.main(["--reports", str(tmp_path)]) == 1


def test_channel_adds_wiring(cells):
    rows = area.table(area.read_subcircuits(), {"tia_core": 18000.0})
    blocks = sum(value for name, _, value, _ in rows if name != "channel")
    assert rows[-1][0] == "channel"
    assert rows[-1][2] == pytest.approx(1.15 * blocks)
