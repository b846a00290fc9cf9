#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CHANNEL_CONFIG = "signoff/fourel.toml"
CORE_CONFIG = "signoff/tia_core.toml"
PENDING = "signoff/pending"
DATASHEET = "doc/datasheet.md"
README = "README.md"
CARRIER_US = 50.0
UNITS = {"uA": "µA", "us": "µs", "deg": "°", "dBohm": "dBΩ", "pA/rtHz": "pA/√Hz"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
EXTRACTED = re.compile(r"^\* (\w+), extracted", re.M)
SAMPLED = re.compile(r"^(\S+) of (\d+) samples$")
POINT = re.compile(r"^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$")
BLOCK = re.compile(r"(<!-- begin ([a-z-]+) -->\n)(.*?)(<!-- end \2 -->)", re.S)


class TableError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text.strip()):
        raise TableError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def text_of(value):
    if value is None:
        return ""
    sign = "−" if value < 0 else ""
    if abs(value) >= 1e4:
        return f"{sign}{abs(value):.0f}"
    return f"{sign}{abs(value):.4g}"


# configuration

def load_rows(config):
    data = tomllib.loads(Path(config).read_text())
    include = data.get("include", [])
    rows = []
    for name in [include] if isinstance(include, str) else include:
        rows.extend(load_rows(name))
    locked = Path(config).name.endswith(".limits.toml")
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        rows.append({
            "name": spec["name"], "bench": bench, "figure": figure,
            "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
            "corners": spec.get("corners"), "stretch": spec.get("stretch", False),
            "samples": spec.get("samples"), "statistic": spec.get("statistic"), "locked": locked,
            "at": spec.get("at", {}),
        })
    return rows


def load_corners(config):
    files = [Path(config)]
    corners = {}
    while files:
        path = files.pop(0)
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        files.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise TableError(f"{config} has no corner {', '.join(missing)}")
    return corners


def load_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# runs

class Run:
    """Figures of one configuration, from a sign-off folder or from `signoff sim` folders."""

    def __init__(self, folders, label, signoff=True):
        self.folders = [Path(folder) for folder in folders]
        self.label = label
        self.report = None
        if signoff:
            if len(self.folders) != 1:
                raise TableError("a sign-off run is one folder")
            path = self.folders[0] / "report.json"
            if not path.is_file():
                raise TableError(f"{path} is missing; run signoff run on its configuration first")
            try:
                self.report = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise TableError(f"{path} is not JSON: {error}")
        self.values = {}
        for folder in self.folders:
            self._read_values(folder / "spec" / "values.csv")
        self._logs = {}

    def _read_values(self, path):
        if not path.is_file():
            raise TableError(f"{path} is missing")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            needed = {"row", "where", "value", "netlist"}
            if not needed <= set(reader.fieldnames or []):
                raise TableError(f"{path} lacks the columns {', '.join(sorted(needed))}")
            for line, record in enumerate(reader, start=2):
                value = number(record["value"] or "", f"{path} line {line}")
                self.values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))

    def verdict(self):
        if self.report is None:
            return None
        return self.report.get("verdict")

    def spec_status(self, row):
        """The report's status of a row, or None for a run without a report."""
        if self.report is None:
            return None
        try:
            items = self.report["checks"]["spec"]["items"]
        except (KeyError, TypeError):
            raise TableError(f"{self.label}: report.json has no spec items")
        for item in items:
            if item.get("name") == row:
                return item.get("status")
        raise TableError(f"{self.label}: row {row} is not in report.json")

    def figure(self, bench, name, corner):
        log = self._log(bench, corner)
        if name not in log:
            raise TableError(f"{self.label}: {bench} at {corner} printed no {name}")
        return number(log[name], f"{self.label}: {bench}.{name} at {corner}")

    def extracted_cells(self, bench, corner):
        path = self._run_folder(bench, corner) / "cells.spice"
        if not path.is_file():
            raise TableError(f"{path} is missing")
        return set(EXTRACTED.findall(path.read_text()))

    def _run_folder(self, bench, corner):
        for folder in self.folders:
            path = folder / "spec" / bench / corner
            if path.is_dir():
                return path
            samples = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"))
            if samples:
                return samples[0]
        raise TableError(f"{self.label}: no run of {bench} at {corner}")

    def _log(self, bench, corner):
        if (bench, corner) not in self._logs:
            path = self._run_folder(bench, corner) / "run.log"
            if not path.is_file():
                raise TableError(f"{path} is missing")
            printed = {}
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    printed[match.group(1)] = match.group(2)
            self._logs[(bench, corner)] = printed
        return self._logs[(bench, corner)]

    def report_figure(self, name):
        if self.report is None:
            raise TableError(f"{self.label}: no report.json to read {name} from")
        figures = self.report.get("figures", {})
        if name not in figures:
            raise TableError(f"{self.label}: report.json has no figure {name}")
        return number(str(figures[name]), f"{self.label}: {name}")


def read_model(model_dir, keys):
    summaries = {}
    for corner in CORNERS:
        path = Path(model_dir) / corner / "summary.json"
        if not path.is_file():
            raise TableError(f"{path} is missing; run the model records first")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise TableError(f"{path} is not JSON: {error}")
        summaries[corner] = {}
        for key in keys:
            if key not in data:
                raise TableError(f"{path} has no {key}")
            summaries[corner][key] = number(str(data[key]), f"{path}: {key}")
    return summaries


# electrical characteristics

def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        if low == -high:
            text = f"±{text_of(high)}"
        else:
            text = f"{text_of(low)} to {text_of(high)}"
    elif low is not None:
        text = f"≥ {text_of(low)}"
    else:
        text = f"≤ {text_of(high)}"
    if row["statistic"] == "3sigma":
        text += f" at 3σ, {row['samples']} samples"
    if row["corners"]:
        text += " at " + ", ".join(row["corners"])
    if row["at"]:
        text += " at " + " with ".join(at_text(name, values) for name, values in row["at"].items())
    if row["samples"] and row["statistic"] is None:
        text += f", each of {row['samples']} samples"
    return text


def at_text(name, values):
    unit = {"temp": " °C", "vdd": " V"}.get(name)
    values = values if isinstance(values, list) else [values]
    if unit is None:
        return " and ".join(f"{name} = {text_of(float(value))}" for value in values)
    return " and ".join(f"{text_of(float(value))}{unit}" for value in values)


def at_points(row):
    """Number of points that a row's `at` table gives at each corner."""
    count = 1
    for values in row["at"].values():
        count *= len(values) if isinstance(values, list) else 1
    return count


def unit_text(row):
    return UNITS.get(row["unit"], row["unit"])


def within(value, row):
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def corner_values(run, row):
    """Values at each corner (a list for a row with `at` points), and the ends of a sampled row's
    spread with their sample count."""
    plain = {}
    spread = {}
    netlists = set()
    for where, value, netlist in run.values.get(row["name"], []):
        point, _, statistic = where.partition(",")
        match = POINT.match(point.strip())
        if not match or match.group(1) not in CORNERS:
            raise TableError(f"{run.label}: row {row['name']} has a value at an unknown corner {where!r}")
        corner, at, sample = match.group(1), match.group(2).strip(), match.group(3)
        if bool(at) != bool(row["at"]):
            raise TableError(f"{run.label}: row {row['name']} has a value at an unexpected point {where!r}")
        netlists.add(netlist)
        if sample:
            # a row whose every sample must hold lists each sample under its corner
            spread.setdefault((corner, "each", row["samples"]), []).append(value)
            continue
        if not statistic:
            if row["at"]:
                plain.setdefault(corner, []).append(value)
            else:
                plain[corner] = value
            continue
        match = SAMPLED.match(statistic.strip())
        if not match:
            raise TableError(f"{run.label}: row {row['name']} has an unread statistic {where!r}")
        spread.setdefault((corner, match.group(1), int(match.group(2))), []).append(value)
    return plain, spread, netlists


def netlist_text(run, row, netlists):
    if row["bench"] == "model":
        return "model, block runs with the extracted TIA core"
    if netlists == {"layout"}:
        return "extracted"
    if netlists != {"schematic"}:
        raise TableError(f"{run.label}: row {row['name']} has netlists {sorted(netlists)}")
    corner = (row["corners"] or CORNERS)[0]
    if "tia_core" in run.extracted_cells(row["bench"], corner):
        return "schematic, extracted TIA core"
    return "schematic"


def electrical_row(run, row, pending, config_name):
    bound = row["corners"] or CORNERS
    plain, sampled, netlists = corner_values(run, row)
    pending_keys = {f"{config_name}:spec:{row['name']}", row["name"]}
    # signoff reports a stretch row as a note rather than an item, so its values judge it
    status = None if row["stretch"] else run.spec_status(row["name"])
    origin = "specification" if row["locked"] else "project"

    if not plain and not sampled:
        if pending_keys & pending:
            return [row["name"], origin, limit_text(row), unit_text(row), row["bench"], "", "", "", "", "open, not built"]
        raise TableError(f"{run.label}: row {row['name']} has no value and is not pending")

    if row["samples"] and row["statistic"] is None:
        each = {corner: values for (corner, statistic, count), values in sampled.items()
                if corner in bound and statistic == "each"}
        expected = row["samples"] * at_points(row)
        if set(each) != set(bound) or any(len(values) != expected for values in each.values()):
            raise TableError(f"{run.label}: row {row['name']} lacks its {row['samples']} samples")
        judged = [value for corner in bound for value in each[corner]]
        low, high = min(judged), max(judged)
        typical = sum(each["tt"]) / len(each["tt"]) if "tt" in each else None
    elif row["samples"]:
        if row["statistic"] != "3sigma":
            raise TableError(f"row {row['name']}: statistic {row['statistic']!r} is not tabulated")
        ends = [values for (corner, statistic, count), values in sampled.items()
                if corner in bound and statistic == "3sigma" and count == row["samples"]]
        if len(ends) != 1 or len(ends[0]) != 2:
            raise TableError(f"{run.label}: row {row['name']} lacks its mean ± 3 sigma of {row['samples']} samples")
        low, high = sorted(ends[0])
        typical = (low + high) / 2
        judged = [low, high]
    elif row["at"]:
        # the points of `at` stand in for the corner's own, so no single point is typical
        short = [corner for corner in bound if len(plain.get(corner, [])) != at_points(row)]
        if short:
            raise TableError(f"{run.label}: row {row['name']} lacks points at {', '.join(short)}")
        judged = [value for corner in bound for value in plain[corner]]
        typical = None
        low, high = min(judged), max(judged)
    else:
        missing = [corner for corner in bound if corner not in plain]
        if missing:
            raise TableError(f"{run.label}: row {row['name']} has no value at {', '.join(missing)}")
        judged = [plain[corner] for corner in bound]
        typical = plain.get("tt")
        low, high = (min(judged), max(judged)) if len(judged) > 1 else (None, None)

    met = all(within(value, row) for value in judged)
    if status is not None and status not in ("pass", "fail", "open"):
        raise TableError(f"{run.label}: row {row['name']} has the unknown status {status!r}")
    if row["stretch"]:
        result = "met (stretch)" if met else "missed (stretch)"
    elif status is None:
        result = "met" if met else "open" if pending_keys & pending else "missed"
    elif status != "pass":
        result = "open" if pending_keys & pending else "fail"
    else:
        result = "pass"
    if status == "pass" and not met and not row["stretch"]:
        raise TableError(f"{run.label}: row {row['name']} passed in report.json but its values miss the limit")

    return [row["name"], origin, limit_text(row), unit_text(row), row["bench"],
            netlist_text(run, row, netlists), text_of(low), text_of(typical), text_of(high), result]


def row_table(sources, pending, header, make_row):
    lines = table_lines(header)
    for index, (run, config, config_name) in enumerate(sources):
        for row in load_rows(config):
            cells = make_row(run, row, pending, config_name)
            if index:
                cells[0] = f"{config_name}: {cells[0]}"
            lines.append(table_line(cells))
    return lines


def electrical_table(sources, pending):
    header = ["row", "from", "limit", "unit", "bench", "netlist", "min", "typ (tt)", "max", "result"]
    return row_table(sources, pending, header, electrical_row)


def spread_text(values):
    low, high = min(values), max(values)
    return text_of(low) if low == high else f"{text_of(low)} to {text_of(high)}"


def corner_cell(row, values):
    if not values:
        return ""
    text = spread_text(values)
    if not all(within(value, row) for value in values):
        text += " (missed)"
    return text


def results_row(run, row, pending, config_name):
    """One row with its figures at each corner: a row with points, samples or a 3 sigma spread
    gives its least and greatest value there."""
    cells = electrical_row(run, row, pending, config_name)
    plain, sampled, _ = corner_values(run, row)
    bound = row["corners"] or CORNERS
    by_corner = {corner: [] for corner in CORNERS}
    for corner, values in plain.items():
        by_corner[corner].extend(values if isinstance(values, list) else [values])
    for (corner, statistic, count), values in sampled.items():
        if statistic == "each" or (statistic == "3sigma" and count == row["samples"]):
            by_corner[corner].extend(values)
    name = cells[0] + (" (stretch)" if row["stretch"] else "")
    figures = [corner_cell(row, by_corner[corner]) if corner in bound else "" for corner in CORNERS]
    return [name, cells[1], cells[2], cells[3], cells[4], cells[5], *figures, cells[9]]


def results_table(sources, pending):
    header = ["row", "from", "limit", "unit", "bench", "netlist", *CORNERS, "result"]
    return row_table(sources, pending, header, results_row)


# key parameters and application figures

def convert_kohm(dbohm):
    return 10 ** (dbohm / 20) / 1e3


KEY_PARAMETERS = [
    ("supply", "V", ("corner", "vdd"), "specification's corners"),
    ("temperature", "°C", ("corner", "temp"), "specification's corners"),
    ("carrier (reference clock)", "kHz", ("fixed", 20), "every channel bench runs at this frequency only"),
    ("full scale, peak photocurrent", "nA", ("fixed", 500), "specification"),
    ("output above vmid at full scale", "mV", ("bench", "fullscale", "out500_mv"), "fullscale"),
    ("transimpedance at 20 kHz", "kΩ", ("bench", "tia_ac", "zt_dbohm", convert_kohm), "tia_ac"),
    ("channel gain", "mV/nA", ("bench", "channel", "dc_out_mv", lambda mv: mv / 100), "channel, output for 100 nA / 100"),
    ("output above vmid for 100 nA peak", "mV", ("bench", "channel", "dc_out_mv"), "channel"),
    ("vmid", "V", ("bench", "vmid_settle", "vmid_v"), "vmid_settle"),
    ("input noise at 20 kHz", "pA/√Hz", ("bench", "tia_noise", "in_pa"), "tia_noise, .noise estimate"),
    ("input noise, 0.1 Hz to 10 Hz", "pA rms", ("model", "noise_pa"), "model, .noise estimate"),
    ("supply current", "µA", ("bench", "channel", "idd_ua"), "channel"),
    ("area of the drawn TIA core", "µm²", ("core", "tia_core.area_um2"), "tia_core sign-off, layout"),
]

APPLICATION_FIGURES = [
    ("TIA −3 dB bandwidth", "kHz", "tia_ac", "bw_khz"),
    ("TIA loop gain at 20 kHz", "dB", "tia_loop", "lg20_db"),
    ("TIA bias current", "µA", "startup", "iref_ua"),
    ("worst sampling instant after the rising edge of clk, 10 pF on vmid", "µs", "vmid_kick", "instant_10p_us"),
    ("worst sampling instant after the rising edge of clk, 1 nF on vmid", "µs", "vmid_kick", "instant_1n_us"),
    ("vmid dip from a 10 pF sample at the worst instant, 10 pF on vmid", "mV", "vmid_kick", "kick_10p_mv"),
    ("vmid dip from a 10 pF sample at the worst instant, 1 nF on vmid", "mV", "vmid_kick", "kick_1n_mv"),
    ("output error from vmid sampling at the worst instant, 10 pF on vmid", "nA", "vmid_kick", "error_10p_na"),
    ("output error from vmid sampling at the worst instant, 1 nF on vmid", "nA", "vmid_kick", "error_1n_na"),
]


def key_value(source, corner, channel, core, corners, model):
    kind = source[0]
    if kind == "corner":
        return float(corners[corner][source[1]])
    if kind == "fixed":
        return float(source[1]) if corner == "tt" else None
    if kind == "bench":
        value = channel.figure(source[1], source[2], corner)
        return source[3](value) if len(source) > 3 else value
    if kind == "core":
        return core.report_figure(source[1]) if corner == "tt" else None
    if kind == "model":
        return None if model is None else model[corner][source[1]]
    raise TableError(f"unknown source {kind}")


def key_parameters_table(channel, core, corners, model):
    lines = table_lines(["parameter", "unit", "min", "typ (tt)", "max", "from"])
    for name, unit, source, origin in KEY_PARAMETERS:
        values = {corner: key_value(source, corner, channel, core, corners, model) for corner in CORNERS}
        if source[0] == "model" and model is None:
            lines.append(table_line([name, unit, "", "", "", f"{origin}; not built yet"]))
            continue
        spread = [value for value in values.values() if value is not None]
        low, high = (min(spread), max(spread)) if len(spread) > 1 else (None, None)
        if source[0] == "bench":
            origin = f"{origin}; {netlist_of(channel, source[1])}"
        lines.append(table_line([name, unit, text_of(low), text_of(values["tt"]), text_of(high), origin]))
    return lines


def netlist_of(run, bench):
    if "tia_core" in run.extracted_cells(bench, "tt"):
        return "schematic, extracted TIA core"
    return "schematic"


def application_table(channel):
    lines = table_lines(["figure", "unit", *CORNERS, "bench"])
    for name, unit, bench, figure in APPLICATION_FIGURES:
        values = [text_of(channel.figure(bench, figure, corner)) for corner in CORNERS]
        lines.append(table_line([name, unit, *values, bench]))
    return lines


def phase_table(model):
    lines = table_lines(["figure", "unit", *CORNERS])
    if model is None:
        lines.append(table_line(["channel phase lag at 20 kHz", "°", *["not built"] * len(CORNERS)]))
        lines.append(table_line(["clock delay for the largest output", "µs", *["not built"] * len(CORNERS)]))
        return lines
    lags = [model[corner]["phase_lag_deg"] for corner in CORNERS]
    lines.append(table_line(["channel phase lag at 20 kHz", "°", *[text_of(lag) for lag in lags]]))
    lines.append(table_line(["clock delay for the largest output", "µs",
                             *[text_of(lag / 360 * CARRIER_US) for lag in lags]]))
    return lines


# document

def table_lines(header):
    return [table_line(header), "|" + "---|" * len(header)]


def table_line(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def replace_blocks(text, blocks):
    seen = set()

    def fill(match):
        name = match.group(2)
        if name not in blocks:
            return match.group(0)
        seen.add(name)
        return match.group(1) + "\n".join(blocks[name]) + "\n" + match.group(4)

    text = BLOCK.sub(fill, text)
    missing = set(blocks) - seen
    if missing:
        raise TableError(f"the datasheet has no marked block {', '.join(sorted(missing))}")
    return text


def run_label(run, command):
    if run.report is not None:
        return f"`{command}` (signoff {run.report.get('version', '?')}, verdict {run.verdict()})"
    return "`signoff sim` of each row's bench at tt, ss_cold and ff_hot (not a sign-off)"


def build_blocks(channel, core, model, pending):
    corners = load_corners(CHANNEL_CONFIG)
    channel_text = run_label(channel, f"signoff run {CHANNEL_CONFIG}")
    core_text = run_label(core, f"signoff run {CORE_CONFIG}")
    note = f"Generated by scripts/datasheet_tables.py from {channel_text} and {core_text}"
    if model:
        model_text = "Generated by scripts/datasheet_tables.py from the model's summary.json at each corner."
        key_note = f"{note}, and from the model's summary.json."
    else:
        model_text = "Generated by scripts/datasheet_tables.py. The model is not built yet, so it gives no figure."
        key_note = f"{note}. The model is not built yet, so it gives no figure."

    sources = [(channel, CHANNEL_CONFIG, "fourel"), (core, CORE_CONFIG, "tia_core")]
    datasheet = {
        "key-parameters": [key_note, ""] + key_parameters_table(channel, core, corners, model),
        "electrical": [f"{note}.", ""] + electrical_table(sources, pending),
        "application": [f"Generated by scripts/datasheet_tables.py from {channel_text}.", ""]
        + application_table(channel),
        "phase-lag": [model_text, ""] + phase_table(model),
    }
    readme = {
        "results": [f"{note}.", ""] + results_table(sources, pending),
        "key-parameters": datasheet["key-parameters"],
    }
    return datasheet, readme


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("--channel", default="build/signoff/fourel", help="sign-off folder of the channel")
    parser.add_argument("--core", default="build/signoff/tia_core", help="sign-off folder of the TIA core")
    parser.add_argument("--sim", nargs="+", metavar="FOLDER",
                        help="signoff sim folders in place of the channel's sign-off run")
    parser.add_argument("--model", default="build/model", help="folder of the model records")
    parser.add_argument("--without-model", action="store_true", help="mark the model's figures as not built")
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--readme", default=README)
    args = parser.parse_args(argv)

    if args.sim:
        channel = Run(args.sim, "channel sim runs", signoff=False)
    else:
        channel = Run([args.channel], args.channel)
    core = Run([args.core], args.core)
    model = None if args.without_model else read_model(args.model, ["phase_lag_deg", "noise_pa"])
    pending = load_pending(PENDING)

    datasheet, readme = build_blocks(channel, core, model, pending)
    for name, blocks in ((args.datasheet, datasheet), (args.readme, readme)):
        path = Path(name)
        if not path.is_file():
            raise TableError(f"{path} is missing")
        path.write_text(replace_blocks(path.read_text(), blocks))
        print(f"rewrote the tables of {path}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_tables: {error}")
