import pytest

from benchdeck import run_bench
from model.blocks import BlockRunError
from model.records import TRANSISTOR_LEVELS, read_transistor_linearity

DECK = "model/linearity.sp"
STANDIN = {"benches/fourel_fixture.inc": "lowpass_standin.inc"}


def log(outputs, valid="1"):
    lines = [f"out{level}na_mv = {value}" for level, value in outputs.items()]
    return "\n".join(["noise before", *lines, f"valid = {valid}", "model linearity done"]) + "\n"


def standin_run(tmp_path, **params):
    figures, result = run_bench(DECK, STANDIN, tmp_path, params=params)
    assert "valid" in figures, result.stdout + result.stderr
    return read_transistor_linearity(result.stdout)


def test_linear_stand_in_reads_no_departure(tmp_path):
    rows = standin_run(tmp_path)
    assert [row[0] for row in rows] == [level for level in TRANSISTOR_LEVELS if level > 0]
    assert [row[1] for row in rows] == pytest.approx([1.273 * level for level, *_ in rows], rel=1e-3)
    assert max(abs(row[2]) for row in rows) < 0.01


@pytest.mark.parametrize("compress", [0.01, -0.02])
def test_compression_of_a_known_size_is_read_with_its_sign(tmp_path, compress):
    # the stand-in's output above dark is gain ipk (1 + compress ipk / 500 nA)
    rows = {row[0]: row[2] for row in standin_run(tmp_path, compress=compress, dark=19.5e-3)}
    for level in (10, 200, 500):
        expected = 100 * ((1 + compress * level / 500) / (1 + compress / 5) - 1)
        assert rows[level] == pytest.approx(expected, abs=0.005)


def test_dark_output_is_taken_away_and_the_gain_is_the_100_na_one():
    outputs = {level: 10 + 2 * level for level in TRANSISTOR_LEVELS}
    outputs[500] = 10 + 2 * 500 * 1.01
    rows = {row[0]: row for row in read_transistor_linearity(log(outputs))}
    assert rows[100][2] == pytest.approx(0.0, abs=1e-12)
    assert rows[200][2] == pytest.approx(0.0, abs=1e-12)
    assert rows[500][2] == pytest.approx(1.0, rel=1e-9)
    assert rows[500][1] == pytest.approx(1020)


@pytest.mark.parametrize("change", ["drop", "twice", "word", "failed", "invalid", "no valid"])
def test_missing_or_garbled_log_fails(change):
    outputs = {level: 2.0 * level for level in TRANSISTOR_LEVELS}
    valid = "1"
    if change == "drop":
        del outputs[300]
    if change == "word":
        outputs[300] = "$&level_mv"
    if change == "failed":
        outputs[300] = 1e12
    if change == "invalid":
        valid = "0"
    text = log(outputs, valid)
    if change == "twice":
        text += "out300na_mv = 600\n"
    if change == "no valid":
        text = text.replace("valid = 1\n", "")
    with pytest.raises(BlockRunError):
        read_transistor_linearity(text)
