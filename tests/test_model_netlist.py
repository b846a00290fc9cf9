import subprocess

import numpy as np
import pytest

from model.blocks import BlockRunError, passive_lines, read_passives
from model.netlist import read_cell
from test_tia_core_ac_measure import COMBINED, MODELS

CELLS = "tests/cases/model_cells.spice"
# the kit's 1.8 V gate oxide is 4.148 nm thick
COX = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12    # F per um2


def sizes_of(cell):
    return {device.name: device.size for device in cell.devices}


def test_every_capacitor_kind_is_read():
    cell = read_cell(CELLS, "mixed")
    devices = {device.name: device for device in cell.devices}
    assert sorted(devices) == ["xcn", "xcs", "xma", "xmh", "xml", "xmn", "xmp", "xr1", "xr2", "xr3"]
    assert [devices[name].kind for name in ("xr3", "xcn", "xcs", "xmn", "xmp")] == ["r", "c", "c", "m", "m"]
    assert devices["xr3"].params == (("l", "100"), ("w", "0.69"))
    assert devices["xmn"].nodes == ("na", "vss")
    assert devices["xmp"].nodes == ("na", "vdd")
    assert cell.opamp == ("vmid", "inn", "out")


def test_model_and_rail_tell_sizes_apart():
    sizes = sizes_of(read_cell(CELLS, "mixed"))
    assert sizes["xcn"] != sizes["xcs"]
    assert sizes["xmp"] != sizes["xma"]
    assert sizes["xmn"] != sizes["xml"]
    assert sizes["xr1"] == sizes["xr2"]


@pytest.mark.parametrize("cell, device", [("follower", "xm1"), ("nwell", "xm1"), ("floating", "xm1"),
                                          ("xhigh", "xr1"), ("bare", "c1"), ("nolength", "xc1")])
def test_device_the_model_cannot_value_fails_by_name(cell, device):
    with pytest.raises(ValueError, match=rf"^{cell}: .*\b{device}\b"):
        read_cell(CELLS, cell)


def test_mos_gate_rests_at_vmid_against_its_rail():
    sizes, netlist, _, ac_lines = passive_lines({"mixed": read_cell(CELLS, "mixed")})
    index = {size: k for k, size in enumerate(sizes)}
    cell = sizes_of(read_cell(CELLS, "mixed"))
    nfet, pfet = index[cell["xmn"]], index[cell["xmp"]]
    assert f"xpm{nfet} pm{nfet}t pm{nfet}g pm{nfet}t pm{nfet}t sky130_fd_pr__nfet_01v8 l=10 w=10" in netlist
    assert f"vpm{nfet}g pm{nfet}g 0 dc {{0.46*vdd}} ac 0" in netlist
    assert f"vpm{nfet}t pm{nfet}t 0 dc 0" in netlist
    assert f"vpm{pfet}t pm{pfet}t 0 dc {{vdd}}" in netlist
    assert f"alter vpm{pfet}g acmag = 1" in ac_lines


def kit_values(folder):
    if not COMBINED.is_dir():
        pytest.fail(f"the kit's combined models are not at {COMBINED}")
    cell = read_cell(CELLS, "mixed")
    sizes, netlist, op_lines, ac_lines = passive_lines({"mixed": cell})
    lines = ["passive sizes at tt", ".param vdd=1.8",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in MODELS] + netlist
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "op", *op_lines, *ac_lines, "echo passives done", ".endc", ".end"]
    (folder / "passives.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, capture_output=True, text=True)
    assert "passives done" in result.stdout, result.stdout + result.stderr
    values, bodies = read_passives(folder, sizes)
    return {device.name: values[device.size] for device in cell.devices}, bodies


def test_kit_values_each_size_at_its_bias(tmp_path):
    values, bodies = kit_values(tmp_path)
    # both MIM layers at 2.0 fF/um2
    assert values["xcs"] == pytest.approx(values["xcn"], rel=1e-9)
    assert values["xcs"] == pytest.approx(2.0e-15 * 900, rel=0.03)
    # gates in inversion at 0.46 vdd give most of the oxide capacitance, a gate at 0 V under a third
    for name in ("xmn", "xml", "xmp"):
        assert 0.8 * COX * 100 < values[name] < COX * 100
    assert values["xr1"] == pytest.approx(325 * 50 / 0.69, rel=0.05)
    assert values["xr3"] == pytest.approx(2 * values["xr1"], rel=0.02)
    assert len(bodies) == 2


def write_passives(folder, count, op=None, ac=None):
    for name, scale, row in (("passive_op.txt", "x", op), ("passive_ac.txt", "frequency", ac)):
        row = row if row is not None else [1e-12] * count
        names = " ".join(f"p{k}" for k in range(len(row)))
        (folder / name).write_text(f" {scale} {names}\n 0 {' '.join(str(value) for value in row)}\n")


def test_passive_table_without_a_value_fails(tmp_path):
    sizes = sorted({device.size for device in read_cell(CELLS, "mixed").devices})
    count = len(sizes)
    write_passives(tmp_path, count)
    assert len(read_passives(tmp_path, sizes)[0]) == count
    (tmp_path / "passive_op.txt").unlink()
    with pytest.raises(BlockRunError):
        read_passives(tmp_path, sizes)
    write_passives(tmp_path, count, ac=[1e-12] * (count - 1))
    with pytest.raises(BlockRunError):
        read_passives(tmp_path, sizes)
    # the first size is a MIM capacitor, valued from the ac table
    assert sizes[0][0] == "c"
    write_passives(tmp_path, count, ac=[0.0] + [1e-12] * (count - 1))
    with pytest.raises(BlockRunError):
        read_passives(tmp_path, sizes)
