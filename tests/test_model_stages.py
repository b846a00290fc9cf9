import numpy as np
import pytest

from model.netlist import Cell, Device, read_cell
from model.stages import Tia, band_figures, fit_tia, interpolate_gain, solve_cell

HUGE = 1e9


def ideal_opamp(f):
    return np.full(np.shape(f), HUGE, dtype=complex)


def cell_of(devices, opamp=("vmid", "inn", "out")):
    sizes = {}
    parts = []
    for k, (kind, a, b, value) in enumerate(devices):
        nodes = (a, b, "vss") if kind == "r" else (a, b)
        device = Device(f"x{k}", kind, nodes, "test", (("l", str(k + 1)), ("w", "1")))
        sizes[device.size] = value
        parts.append(device)
    bodies = {size: 0.0 for size in sizes if size[0] == "r"}
    return Cell("test", ("in", "out", "fb", "vmid", "ib", "vdd", "vss"), parts, opamp), sizes, bodies


def test_inverting_gain_from_resistors():
    cell, values, bodies = cell_of([("r", "in", "inn", 100e3), ("r", "fb", "inn", 300e3)])
    gain = solve_cell(cell, values, bodies, ideal_opamp, [0.0, 1e3])
    assert gain == pytest.approx([-3, -3], rel=1e-6)


def test_finite_opamp_gain_lowers_closed_loop():
    cell, values, bodies = cell_of([("r", "in", "inn", 100e3), ("r", "fb", "inn", 100e3)])
    gain = solve_cell(cell, values, bodies, lambda f: np.full(np.shape(f), 100.0), [0.0])
    # -1 / (1 + 2/A)
    assert gain[0] == pytest.approx(-1 / 1.02, rel=1e-9)


def test_body_capacitance_of_a_split_resistor_adds_a_pole():
    cell, values, bodies = cell_of([("r", "in", "n1", 50e3), ("r", "n1", "inn", 50e3),
                                    ("r", "fb", "inn", 100e3)])
    bodies = {size: 2e-12 for size in bodies}
    # n1 holds half of each piece's body, 2 pF, behind 25 kohm: -1 / (1 + s R C / 2)
    pole = 1 / (2 * np.pi * 50e3 * 1e-12)
    gain = solve_cell(cell, values, bodies, ideal_opamp, [1.0, pole])
    assert gain[0] == pytest.approx(-1, rel=1e-6)
    assert abs(gain[1]) == pytest.approx(1 / np.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("rail", ["vss", "vdd"])
def test_mos_capacitor_loads_its_gate_node_to_the_rail(rail):
    cell, values, bodies = cell_of([("r", "in", "na", 50e3), ("r", "na", "inn", 50e3),
                                    ("r", "fb", "inn", 100e3), ("m", "na", rail, 1e-12)])
    # 1 pF on na behind 25 kohm: -1 / (1 + s 25k C)
    pole = 1 / (2 * np.pi * 25e3 * 1e-12)
    gain = solve_cell(cell, values, bodies, ideal_opamp, [1.0, pole])
    assert gain[0] == pytest.approx(-1, rel=1e-6)
    assert gain[1] == pytest.approx(-1 / (1 + 1j), rel=1e-6)


def test_read_cell_with_every_capacitor_kind_solves_to_its_pole():
    cell = read_cell("tests/cases/model_cells.spice", "mixed")
    values, bodies = {}, {}
    for k, device in enumerate(cell.devices):
        if device.kind == "r":
            values[device.size] = 100e3 if device.name == "xr3" else 50e3
            bodies[device.size] = 0.0
        else:
            values[device.size] = (k + 1) * 1e-13
    shunt = sum(values[device.size] for device in cell.devices if device.kind != "r")
    pole = 1 / (2 * np.pi * 25e3 * shunt)
    gain = solve_cell(cell, values, bodies, ideal_opamp, [pole])
    assert gain[0] == pytest.approx(-1 / (1 + 1j), rel=1e-6)


def mfb_bandpass(r1, r2, ca, cb):
    return cell_of([("r", "in", "na", r1), ("c", "na", "inn", ca), ("c", "fb", "na", cb),
                    ("r", "fb", "inn", r2)])


def test_bandpass_matches_its_equations():
    r1, r2, ca, cb = 100e3, 1.09e6, 106e-12, 6.7e-12
    cell, values, bodies = mfb_bandpass(r1, r2, ca, cb)
    grid = np.logspace(3, 6, 6001)
    f0, q, centre = band_figures(grid, solve_cell(cell, values, bodies, ideal_opamp, grid))
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(r1 * r2 * ca * cb)), rel=2e-3)
    assert q == pytest.approx(np.sqrt(r2 * ca * cb / r1) / (ca + cb), rel=2e-3)
    assert centre == pytest.approx(r2 * ca / (r1 * (ca + cb)), rel=1e-3)


def test_bandpass_inverts_at_centre():
    cell, values, bodies = mfb_bandpass(100e3, 1.09e6, 106e-12, 6.7e-12)
    centre = solve_cell(cell, values, bodies, ideal_opamp, [18.1e3])[0]
    assert centre.real < -9


def test_cell_whose_opamp_is_not_reached_fails():
    cell, values, bodies = cell_of([("r", "in", "na", 1e3)])
    with pytest.raises(ValueError):
        solve_cell(cell, values, bodies, ideal_opamp, [1e3])


def test_band_figures_refuses_a_peak_at_the_grid_end():
    grid = np.logspace(3, 4, 100)
    with pytest.raises(ValueError):
        band_figures(grid, grid.astype(complex))


def test_tia_fit_recovers_its_parameters():
    known = Tia(rf=100e3, cf=4e-12, a0=5e4, p1=100.0, p2=10e6, cin=1e-12)
    frequency = np.logspace(1, 8, 281)
    fitted, error = fit_tia(frequency, known.transimpedance(frequency))
    assert error < 1e-3
    assert fitted.rf == pytest.approx(100e3, rel=1e-3)
    assert fitted.cf == pytest.approx(4e-12, rel=1e-2)


def test_tia_is_rf_at_low_frequency_and_falls_with_cf():
    tia = Tia(rf=100e3, cf=4e-12, a0=1e6, p1=1e3, p2=1e9, cin=0.0)
    low, corner = tia.transimpedance([1.0, 1 / (2 * np.pi * 100e3 * 4e-12)])
    assert abs(low) == pytest.approx(100e3, rel=1e-3)
    assert abs(corner) == pytest.approx(100e3 / np.sqrt(2), rel=2e-2)


def test_interpolated_gain_holds_its_ends():
    frequency = np.array([10.0, 100.0, 1000.0])
    gain = np.array([1000, 100, 10], dtype=complex)
    response = interpolate_gain(frequency, gain)
    assert response([0.0, 31.62, 1e6]) == pytest.approx([1000, 316.2, 10], rel=1e-3)


def test_filter_cells_parse(tmp_path):
    bpf = read_cell("cells/bpf.spice", "bpf")
    kinds = [device.kind for device in bpf.devices]
    assert kinds.count("r") == 5 and kinds.count("c") == 5
    assert bpf.opamp == ("vmid", "inn", "out")


def test_missing_or_garbled_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        read_cell("cells/bpf.spice", "nocell")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt bpf in out\nr1 in out 1k\n.ends bpf\n")
    with pytest.raises(ValueError):
        read_cell(broken, "bpf")
