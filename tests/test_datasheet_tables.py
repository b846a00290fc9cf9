import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_tables as tables  # noqa: E402

CASE = Path("tests/cases/datasheet")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def electrical(folder, pending=CASE / "pending", signoff=True):
    run = tables.Run([folder], "example run", signoff=signoff)
    lines = tables.electrical_table([(run, str(CASE / "config.toml"), "demo")], tables.load_pending(pending))
    return {line.split(" | ")[0].lstrip("| "): line.strip("| ").split(" | ") for line in lines[2:]}


# known answer

def test_rows_of_both_files_with_their_spread_and_result():
    rows = electrical(CASE / "run")
    assert list(rows) == ["gain", "current", "agreement", "offset", "margin", "reserve", "ripple",
                          "release", "release_mismatch"]
    assert rows["gain"] == ["gain", "specification", "98 to 102", "dBΩ", "amp", "schematic, extracted TIA core",
                            "98.5", "100", "101.5", "pass"]
    assert rows["current"][6:] == ["", "300", "", "pass"]
    assert rows["current"][2] == "≤ 500 at tt"
    assert rows["agreement"][9] == "open, not built"
    assert rows["offset"][2] == "±5 at 3σ, 30 samples"
    assert rows["offset"][6:] == ["−1.5", "0.5", "2.5", "met (stretch)"]
    assert rows["margin"][1] == "project"
    assert rows["margin"][6:] == ["44", "60", "70", "open"]
    assert rows["reserve"][2] == "±1"
    assert rows["reserve"][6:] == ["−1.5", "0.1", "0.3", "missed (stretch)"]
    assert rows["ripple"][6:] == ["0.3", "0.35", "0.4", "pass"]


def test_rows_at_points_of_supply_and_temperature():
    rows = electrical(CASE / "run")
    assert rows["release"][2] == "≤ 100 at −40 °C and 125 °C with 1.62 V and 1.98 V"
    # no point of the row is the typical corner's own
    assert rows["release"][6:] == ["2", "", "9", "pass"]
    assert rows["release_mismatch"][2] == "≤ 100 at tt, ff_hot at −40 °C with 1.98 V, each of 2 samples"
    assert rows["release_mismatch"][6:] == ["4", "5", "8", "pass"]


def drop_values(tmp_path, prefix):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith(prefix)]
    values.write_text("\n".join(kept) + "\n")
    return folder


def test_row_short_of_a_point_fails(tmp_path):
    folder = drop_values(tmp_path, "release,ff_hot temp=125 vdd=1.62")
    with pytest.raises(tables.TableError, match="lacks points at ff_hot"):
        electrical(folder)


def test_sampled_row_short_of_a_corner_fails(tmp_path):
    folder = drop_values(tmp_path, "release_mismatch,ff_hot")
    with pytest.raises(tables.TableError, match="lacks its 2 samples"):
        electrical(folder)


def test_point_on_a_row_without_points_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "gain,tt temp=-40,99.0,dBohm,schematic\n")
    with pytest.raises(tables.TableError, match="unexpected point"):
        electrical(folder)


def test_sampled_row_missing_a_sample_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if "tt sample 3" not in line))
    with pytest.raises(tables.TableError):
        electrical(folder)


def test_spread_is_the_same_whatever_the_order_of_the_values(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert electrical(folder)["gain"][6:9] == ["98.5", "100", "101.5"]


def test_row_missed_and_not_pending_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("demo:spec:agreement  the model is not built yet\n")
    assert electrical(CASE / "run", pending=pending)["margin"][9] == "fail"
    folder = copy_run(tmp_path)
    (folder / "report.json").unlink()
    assert electrical(folder, pending=pending, signoff=False)["margin"][9] == "missed"


def test_rows_of_a_second_configuration_carry_its_name():
    run = tables.Run([CASE / "run"], "example run")
    config = str(CASE / "config.toml")
    pending = tables.load_pending(CASE / "pending") | {"core:spec:agreement", "core:spec:margin"}
    lines = tables.electrical_table([(run, config, "demo"), (run, config, "core")], pending)
    assert lines[2].startswith("| gain | ")
    assert lines[2 + 9].startswith("| core: gain | ")


def test_run_without_report_judges_values_itself(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").unlink()
    rows = electrical(folder, signoff=False)
    assert rows["gain"][9] == "met"
    assert rows["margin"][9] == "open"


def test_bench_figures_from_the_run_log():
    run = tables.Run([CASE / "run"], "example run")
    assert run.figure("amp", "gain_db", "ss_cold") == 98.5
    assert run.figure("amp", "zt20", "tt") == 100.0
    assert run.report_figure("demo.area_um2") == pytest.approx(18373.7875)


def test_blocks_are_rewritten_in_place(tmp_path):
    page = (CASE / "page.md").read_text()
    text = tables.replace_blocks(page, {"electrical": ["| a |", "|---|"], "phase-lag": ["none"]})
    assert "stale table" not in text
    assert "<!-- begin electrical -->\n| a |\n|---|\n<!-- end electrical -->" in text
    assert "<!-- begin phase-lag -->\nnone\n<!-- end phase-lag -->" in text
    assert "Text between the blocks stays." in text


def test_transimpedance_in_kilohm():
    assert tables.convert_kohm(100.0) == pytest.approx(100.0)
    assert tables.convert_kohm(106.0206) == pytest.approx(200.0, rel=1e-5)


def test_phase_lag_gives_the_clock_delay():
    model = {corner: {"phase_lag_deg": lag} for corner, lag in zip(tables.CORNERS, [36.0, 18.0, 72.0])}
    lines = tables.phase_table(model)
    assert lines[2] == "| channel phase lag at 20 kHz | ° | 36 | 18 | 72 |"
    assert lines[3] == "| clock delay for the largest output | µs | 5 | 2.5 | 10 |"


# missing inputs

def test_missing_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(tables.TableError, match="report.json is missing"):
        tables.Run([folder], "example run")


def test_row_absent_from_the_values_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("current,")))
    with pytest.raises(tables.TableError, match="row current has no value and is not pending"):
        electrical(folder)


def test_corner_absent_from_the_values_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.startswith("gain,ff_hot")))
    with pytest.raises(tables.TableError, match="row gain has no value at ff_hot"):
        electrical(folder)


def test_row_absent_from_the_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    items = report["checks"]["spec"]["items"]
    report["checks"]["spec"]["items"] = [item for item in items if item["name"] != "margin"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(tables.TableError, match="row margin is not in report.json"):
        electrical(folder)


@pytest.mark.parametrize("where", ["tt, 3sigma of 29 samples", "tt, sigma of 30 samples", "tt, 3sigma of thirty"])
def test_sampled_row_without_its_spread_fails(tmp_path, where):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt, 3sigma of 30 samples", where))
    with pytest.raises(tables.TableError, match="row offset"):
        electrical(folder)


def test_sampled_row_with_one_end_fails(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if not line.endswith(",-1.5,nA,schematic\n")))
    with pytest.raises(tables.TableError, match="lacks its mean ± 3 sigma"):
        electrical(folder)


def test_missing_printed_figure_fails():
    run = tables.Run([CASE / "run"], "example run")
    with pytest.raises(tables.TableError, match="printed no idd_ua"):
        run.figure("amp", "idd_ua", "tt")
    with pytest.raises(tables.TableError, match="no run of channel at tt"):
        run.figure("channel", "dc_out_mv", "tt")


def test_missing_model_summary_fails(tmp_path):
    with pytest.raises(tables.TableError, match="summary.json is missing"):
        tables.read_model(tmp_path, ["phase_lag_deg"])


def test_missing_block_fails():
    with pytest.raises(tables.TableError, match="no marked block key-parameters"):
        tables.replace_blocks((CASE / "page.md").read_text(), {"key-parameters": ["x"]})


# garbled inputs

@pytest.mark.parametrize("garbled", ["1.2.3", "nan", "", "12 dB", "inf"])
def test_garbled_value_fails(tmp_path, garbled):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain,ss_cold,98.5,", f"gain,ss_cold,{garbled},"))
    with pytest.raises(tables.TableError, match="line 3"):
        tables.Run([folder], "example run")


def test_garbled_printed_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "amp" / "tt" / "run.log"
    log.write_text(log.read_text().replace("out_mv = 127.3", "out_mv = 1.27e+0x2"))
    run = tables.Run([folder], "example run")
    with pytest.raises(tables.TableError, match="amp.out_mv at tt"):
        run.figure("amp", "out_mv", "tt")


def test_garbled_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(tables.TableError, match="not JSON"):
        tables.Run([folder], "example run")


def set_status(folder, row, status):
    report = json.loads((folder / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == row:
            item["status"] = status
    (folder / "report.json").write_text(json.dumps(report))


def test_report_that_passes_a_missed_row_fails(tmp_path):
    folder = copy_run(tmp_path)
    set_status(folder, "margin", "pass")
    with pytest.raises(tables.TableError, match="passed in report.json but its values miss"):
        electrical(folder)


def test_unknown_status_fails(tmp_path):
    folder = copy_run(tmp_path)
    set_status(folder, "gain", "maybe")
    with pytest.raises(tables.TableError, match="unknown status 'maybe'"):
        electrical(folder)


def test_garbled_model_summary_fails(tmp_path):
    for corner in tables.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "summary.json").write_text(json.dumps({"phase_lag_deg": "thirty"}))
    with pytest.raises(tables.TableError, match="phase_lag_deg"):
        tables.read_model(tmp_path, ["phase_lag_deg"])


def test_results_give_each_corner_its_figure_or_spread():
    run = tables.Run([CASE / "run"], "example run")
    lines = tables.results_table([(run, str(CASE / "config.toml"), "demo")], tables.load_pending(CASE / "pending"))
    assert lines[0] == "| row | from | limit | unit | bench | netlist | tt | ss_cold | ff_hot | result |"
    rows = {line.split(" | ")[0].lstrip("| "): line.strip("| ").split(" | ") for line in lines[2:]}
    assert rows["gain"][6:] == ["100", "98.5", "101.5", "pass"]
    assert rows["current"][6:] == ["300", "", "", "pass"]
    assert rows["offset (stretch)"][6:] == ["−1.5 to 2.5", "", "", "met (stretch)"]
    assert rows["margin"][6:] == ["60", "44 (missed)", "70", "open"]
    assert rows["reserve (stretch)"][6:] == ["0.1", "0.3", "−1.5 (missed)", "missed (stretch)"]
    assert rows["ripple"][6:] == ["0.3 to 0.4", "", "", "pass"]
    assert rows["release"][6:] == ["3 to 6", "2 to 9", "5 to 8", "pass"]
    assert rows["release_mismatch"][6:] == ["4 to 6", "", "5 to 8", "pass"]
    assert rows["agreement"][6:] == ["", "", "", "open, not built"]


def test_results_spread_is_the_same_whatever_the_order_of_the_values(tmp_path):
    folder = copy_run(tmp_path)
    values = folder / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *reversed(lines)]) + "\n")
    pending = tables.load_pending(CASE / "pending")
    config = [(tables.Run([CASE / "run"], "a"), str(CASE / "config.toml"), "demo")]
    reversed_config = [(tables.Run([folder], "b"), str(CASE / "config.toml"), "demo")]
    assert tables.results_table(config, pending) == tables.results_table(reversed_config, pending)
