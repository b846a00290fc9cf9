"""The headroom table's device walk, roles, log reads and worst margins."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area  # noqa: E402
import headroom  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "area_cells"
FULL = "m_xbuf_xmt = 300\nm_xbuf_xm6 = 60\n"


@pytest.fixture
def cells():
    return area.read_subcircuits(CASES)


def test_walk_expands_instances_and_leaves_out_mos_capacitors(cells):
    found = headroom.transistors(cells)
    assert [path for path, *_ in found] == ["xdut.xbuf.xmt", "xdut.xbuf.xm1", "xdut.xbuf.xm6"]
    assert [headroom.role(cell, device) for _, cell, device, _ in found] == ["tail", "pair", "output"]
    assert found[2][3] == "sky130_fd_pr__pfet_01v8_lvt"


def test_device_without_role_fails():
    with pytest.raises(headroom.HeadroomError, match="stray.xq9"):
        headroom.role("stray", "xq9")


def test_deck_reads_the_kit_device_inside_each_instance(cells):
    deck = headroom.op_deck(headroom.transistors(cells))
    assert "@m.xdut.xbuf.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in deck
    assert 'echo "m_xbuf_xm6 = $&margin"' in deck


def judged(cells):
    return [d for d in headroom.transistors(cells) if headroom.role(d[1], d[2]) in headroom.JUDGED]


def tables(tmp_path, nominal, samples, full):
    """Run folders of one nominal, several sample and one full-scale run, from their printed figures."""
    return (runs(tmp_path, "nominal", [nominal]), runs(tmp_path, "samples", samples),
            runs(tmp_path, "full", [full]))


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def runs(tmp_path, name, blocks):
    for k, text in enumerate(blocks):
        write_log(tmp_path / name / f"run_{k}", text)
    return headroom.read_logs(tmp_path / name)


def test_least_margin_over_samples_and_nominal_in_either_order(tmp_path, cells):
    devices = judged(cells)
    figures = "op_ok = 1\nm_xbuf_xmt = {tail}\nm_xbuf_xm6 = 400\n"
    nominal = runs(tmp_path, "nominal", [figures.format(tail=120)])
    samples = runs(tmp_path, "samples", [figures.format(tail=value) for value in (130, 95, 140, 150, 125)])
    full = runs(tmp_path, "full", ["m_xbuf_xmt = 300\nm_xbuf_xm6 = 40\n"])
    lines, misses = headroom.write_table(devices, nominal, samples, full)
    assert "| xbuf.xmt | opamp | tail | 120 | 95 | 300 | 100 | no |" in lines
    assert "| xbuf.xm6 | opamp | output | 400 | 400 | 40 | 50 | no |" in lines
    assert misses == ["xdut.xbuf.xmt", "xdut.xbuf.xm6"]

    nominal = runs(tmp_path, "nominal2", [figures.format(tail=90)])
    samples = runs(tmp_path, "samples2", [figures.format(tail=value) for value in (130, 105, 140, 150, 125)])
    full = runs(tmp_path, "full2", ["m_xbuf_xmt = 300\nm_xbuf_xm6 = 60\n"])
    lines, misses = headroom.write_table(devices, nominal, samples, full)
    assert "| xbuf.xmt | opamp | tail | 90 | 90 | 300 | 100 | no |" in lines
    assert "| xbuf.xm6 | opamp | output | 400 | 400 | 60 | 50 | yes |" in lines


def test_missing_figure_fails(tmp_path, cells):
    devices = judged(cells)
    figures = "op_ok = 1\nm_xbuf_xmt = 120\n"
    with pytest.raises(headroom.HeadroomError, match="m_xbuf_xm6"):
        headroom.write_table(devices, *tables(tmp_path, figures, [figures] * 5, "m_xbuf_xmt = 300\n"))


def test_operating_point_off_fails(tmp_path, cells):
    devices = judged(cells)
    figures = "op_ok = {state}\nm_xbuf_xmt = 120\nm_xbuf_xm6 = 400\n"
    samples = [figures.format(state=state) for state in (1, 1, 0, 1, 1)]
    with pytest.raises(headroom.HeadroomError, match="operating point"):
        headroom.write_table(devices, *tables(tmp_path, figures.format(state=1), samples, FULL))


def test_missing_sample_fails(tmp_path, cells):
    devices = judged(cells)
    figures = "op_ok = 1\nm_xbuf_xmt = 120\nm_xbuf_xm6 = 400\n"
    with pytest.raises(headroom.HeadroomError, match="runs missing"):
        headroom.write_table(devices, *tables(tmp_path, figures, [figures] * 4, FULL))


def test_no_logs_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="no run.log"):
        headroom.read_logs(tmp_path)


def test_channel_cells_all_have_roles():
    for _, cell, device, _ in headroom.transistors(area.read_subcircuits()):
        headroom.role(cell, device)


def test_full_scale_deck_saves_after_its_reset_and_guards_short_vectors(cells):
    lines = headroom.full_deck(headroom.transistors(cells)).splitlines()
    reset = lines.index("reset")
    saves = [k for k, line in enumerate(lines) if line.startswith("save @m.")]
    assert len(saves) == 3 and min(saves) > reset
    assert lines.index("tran 20n 4m 3.95m 100n") > max(saves)
    assert sum(line.startswith("if length(") for line in lines) == 3
    assert lines.count("let margin = -1e6") == 3
