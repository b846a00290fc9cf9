import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import record_sweep  # noqa: E402

LIMITS = {"gain": (98.0, 102.0, "dB", None), "margin": (45.0, None, "deg", None),
          "current": (None, 500.0, "uA", ["tt"])}


def test_marks_only_values_outside_limits():
    values = [("gain", "a", 99.0, "schematic"), ("gain", "b", 102.5, "schematic"),
              ("margin", "a", 44.0, "schematic"), ("margin", "b", 60.0, "schematic")]
    lines, misses = record_sweep.table(values, LIMITS, ["a", "b"])
    assert misses == [("gain", "b", 102.5), ("margin", "a", 44.0)]
    assert "102.5 (missed)" in lines[2] and "99 |" in lines[2]


def test_low_and_high_limits_in_both_orders():
    assert record_sweep.missed(97.9, 98.0, 102.0)
    assert record_sweep.missed(102.1, 98.0, 102.0)
    assert not record_sweep.missed(98.0, 98.0, 102.0)
    assert record_sweep.missed(-1.0, 0.0, None)
    assert not record_sweep.missed(1e6, 0.0, None)


def test_corner_without_a_value_is_listed():
    _, misses = record_sweep.table([("gain", "a", 100.0, "schematic")], LIMITS, ["a", "b"])
    assert misses == [("gain", "b", None)]


def test_row_without_limits_fails():
    with pytest.raises(KeyError):
        record_sweep.table([("phase", "a", 1.0, "schematic")], LIMITS, ["a"])


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        record_sweep.read_values(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        record_sweep.read_values(empty)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain,a,nan-ish,dB,schematic\n")
    with pytest.raises(ValueError):
        record_sweep.read_values(garbled)


def test_row_bound_at_other_corners_is_not_a_miss():
    values = [("current", "tt", 510.0, "schematic"), ("current", "hot", 520.0, "schematic")]
    lines, misses = record_sweep.table(values, LIMITS, ["tt", "hot"])
    assert misses == [("current", "tt", 510.0)]
    assert "520 (not bound here)" in lines[2]


def test_points_of_a_corner_give_their_spread_and_worst_miss():
    limits = {"release": (None, 100.0, "mV", None), "swing": (-1.0, 1.0, "%", None)}
    for order in (1, -1):
        values = [("release", "a temp=-40 vdd=1.98", 600.0, "schematic"),
                  ("release", "a temp=125 vdd=1.62", 5.0, "schematic"),
                  ("release", "a temp=-40 vdd=1.62", 200.0, "schematic"),
                  ("swing", "a temp=-40", -3.0, "schematic"),
                  ("swing", "a temp=125", 2.0, "schematic")][::order]
        lines, misses = record_sweep.table(values, limits, ["a"])
        assert "5 to 600 (3 points) (missed)" in "\n".join(lines)
        assert ("release", "a", 600.0) in misses
        assert ("swing", "a", -3.0) in misses


def test_points_within_limits_are_not_missed():
    values = [("release", "a temp=-40 vdd=1.98", 6.0, "schematic"),
              ("release", "a temp=125 vdd=1.62", 3.0, "schematic")]
    lines, misses = record_sweep.table(values, {"release": (None, 100.0, "mV", None)}, ["a", "b"])
    assert "3 to 6 (2 points) |" in lines[2]
    assert misses == [("release", "b", None)]
