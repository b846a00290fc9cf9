import numpy as np
import pytest

from model import bench
from model.blocks import BlockRunError, read_table, stage_curve, swing_limits
from test_model_channel import bandpass, ideal_channel, white


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    table = read_table(write(tmp_path / "t.txt", " time  a  b\n 0 1 2\n 1 3 4\n"))
    assert list(table) == ["time", "a", "b"]
    assert table["b"] == pytest.approx([2, 4])


@pytest.mark.parametrize("text", ["", " time a\n", " time a\n 0 x\n", " time a\n 0 1 2\n", " time a\n 0 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(BlockRunError):
        read_table(write(tmp_path / "t.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(BlockRunError):
        read_table(tmp_path / "none.txt")


def soft_stage(drive, gain, low, high):
    # tanh on each side, so the slope halves at 0.66 of each limit
    linear = gain * drive
    return np.where(linear > 0, high * np.tanh(linear / high), -low * np.tanh(linear / -low))


@pytest.mark.parametrize("low, high", [(-0.8, 0.9), (-0.9, 0.8)])
def test_swing_limits_keep_each_side(low, high):
    drive = np.linspace(-1, 1, 2001)
    found = swing_limits(drive, soft_stage(drive, 3.0, low, high))
    share = np.tanh(np.arccosh(np.sqrt(2)))
    assert found == pytest.approx((low * share, high * share), rel=1e-2)


@pytest.mark.parametrize("gain", [3.0, -3.0])
def test_swing_limits_of_an_inverting_stage(gain):
    drive = np.linspace(-1, 1, 2001)
    low, high = swing_limits(drive, soft_stage(drive, gain, -0.8, 0.9))
    assert low < -0.4 and high > 0.4


def test_stage_that_never_clips_or_is_dead_fails():
    drive = np.linspace(-1, 1, 201)
    with pytest.raises(BlockRunError):
        swing_limits(drive, 0.1 * drive)
    with pytest.raises(BlockRunError):
        swing_limits(drive, np.zeros_like(drive))


def test_stage_curve_is_identity_in_the_middle_and_holds_the_limits():
    drive = np.linspace(-1, 1, 2001)
    output = soft_stage(drive - 0.01, 3.0, -0.8, 0.9)
    linear, actual = stage_curve(drive, output, swing_limits(drive, output))
    assert np.interp(0.05, linear, actual) == pytest.approx(0.05, abs=2e-3)
    assert np.interp(5.0, linear, actual) == pytest.approx(0.9, rel=5e-3)
    assert np.interp(-5.0, linear, actual) == pytest.approx(-0.8, rel=5e-3)


def test_transistor_line_is_read():
    assert bench.read_transistor_output("x\ntransistor output 1 0.1273\n") == pytest.approx(0.1273)


@pytest.mark.parametrize("text", ["nothing\n", "transistor output 1 $&vout\n", "transistor output 0 0.12\n",
                                  "transistor output 1 0.1\ntransistor output 1 0.1\n"])
def test_missing_or_garbled_transistor_line_fails(text):
    with pytest.raises(BlockRunError):
        bench.read_transistor_output(text)


def noisy_channel():
    quiet = white(1e-15)
    return ideal_channel(bpf=bandpass(-10.0), noise={"front": white(1e-6), "inv": quiet, "lpf": quiet})


def test_figures_of_an_agreeing_channel():
    channel = noisy_channel()
    values = bench.figures(channel, 0.1273 * 1.02)
    assert values["dc_error_db"] == pytest.approx(0.0, abs=0.02)
    assert values["dc_agreement_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=0.05)
    assert values["reserve_error_pct"] < 1e-6
    assert values["bpf_f0_khz"] == pytest.approx(20.0, rel=1e-3)
    assert values["bpf_q"] == pytest.approx(0.8, rel=1e-2)
    assert values["bpf_gain"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("name, ambient", [("noise_1ua_pa", 1e-6), ("noise_5ua_pa", 5e-6)])
def test_ambient_noise_figures_add_the_shot_noise_of_ambient_and_signal(name, ambient):
    channel = ideal_channel(bpf=-10.0, noise=noisy_channel().noise)
    values = bench.figures(channel, 0.1273)
    # the front end is flat at 1e6 V/A on the harmonics, so the shot noise reads (pi/2) sqrt(2 q I B)
    shot = np.pi / 2 * np.sqrt(2 * 1.602176634e-19 * (ambient + 100e-9) * 9.9) * 1e12
    assert values[name] ** 2 - values["noise_pa"] ** 2 == pytest.approx(shot ** 2, rel=3e-3)


@pytest.mark.parametrize("transistor", [0.1273 * 2.1, 0.1273 / 2.1, -0.1273, 0.0])
def test_agreement_fails_when_the_transistors_are_far_from_nominal(transistor):
    assert bench.figures(noisy_channel(), transistor)["dc_agreement_pct"] == bench.FAILED


def test_factor_of_two_in_the_model_shows_in_every_figure():
    doubled = ideal_channel(bpf=bandpass(-20.0), noise=noisy_channel().noise)
    values = bench.figures(doubled, 0.1273)
    assert values["dc_error_db"] == pytest.approx(6.02, abs=0.05)
    assert values["dc_agreement_pct"] == bench.FAILED
    larger = bench.figures(ideal_channel(bpf=bandpass(-15.0), noise=noisy_channel().noise), 0.1273)
    assert larger["dc_agreement_pct"] == pytest.approx(50.0, rel=0.01)


def test_dead_model_fails_every_figure():
    dead = ideal_channel(bpf=bandpass(0.0), noise=noisy_channel().noise)
    values = bench.figures(dead, 0.1273)
    assert values["dc_error_db"] == -100
    assert values["dc_agreement_pct"] == bench.FAILED
    assert values["reserve_error_pct"] == bench.FAILED
    assert values["noise_pa"] == bench.FAILED
    assert values["noise_1ua_pa"] == values["noise_5ua_pa"] == bench.FAILED


def test_reversed_model_fails():
    reversed_channel = ideal_channel(bpf=bandpass(10.0), noise=noisy_channel().noise)
    values = bench.figures(reversed_channel, 0.1273)
    assert values["dc_error_db"] == -100
    assert values["dc_agreement_pct"] == bench.FAILED


GRID = np.logspace(1, 8, 281)


def scaled(factor, where=lambda f: np.ones(np.shape(f), dtype=bool)):
    return lambda f: bandpass(-10.0)(f) * np.where(where(np.asarray(f)), factor, 1.0)


def test_solved_band_pass_that_agrees_passes():
    error = bench.bpf_solve_error(bandpass(-10.0), GRID, bandpass(-10.0)(GRID))
    assert error == pytest.approx(0.0, abs=1e-9)
    bench.check_band_pass({"bpf_solve_error_pct": error})


@pytest.mark.parametrize("factor", [1.03, 0.97])
def test_solved_band_pass_three_percent_off_fails(factor):
    error = bench.bpf_solve_error(scaled(factor), GRID, bandpass(-10.0)(GRID))
    assert error == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(BlockRunError):
        bench.check_band_pass({"bpf_solve_error_pct": error})


@pytest.mark.parametrize("factor", [1.03, 0.97])
def test_worst_point_of_the_band_is_taken(factor):
    # off only near 90 kHz, inside the band
    near = scaled(factor, lambda f: (f > 80e3) & (f < 95e3))
    assert bench.bpf_solve_error(near, GRID, bandpass(-10.0)(GRID)) == pytest.approx(3.0, rel=1e-6)
    simulated = near(GRID)
    assert bench.bpf_solve_error(bandpass(-10.0), GRID, simulated) == pytest.approx(
        100 * abs(1 / factor - 1), rel=1e-6)


def test_departure_outside_the_band_is_ignored():
    outside = scaled(1.5, lambda f: (f < 4e3) | (f > 120e3))
    assert bench.bpf_solve_error(outside, GRID, bandpass(-10.0)(GRID)) == pytest.approx(0.0, abs=1e-9)


def test_band_pass_check_limit_and_garbage():
    bench.check_band_pass({"bpf_solve_error_pct": 1.99})
    for error in (2.01, float("nan")):
        with pytest.raises(BlockRunError):
            bench.check_band_pass({"bpf_solve_error_pct": error})


def test_response_without_the_band_fails():
    grid = np.logspace(5.5, 8, 50)
    with pytest.raises(BlockRunError):
        bench.bpf_solve_error(bandpass(-10.0), grid, bandpass(-10.0)(grid))


def test_band_pass_disagreement_ends_the_bench_with_a_failure():
    with pytest.raises(SystemExit) as stop:
        bench.run_command(lambda: bench.check_band_pass({"bpf_solve_error_pct": 3.0}), "model")
    assert stop.value.code == 1
