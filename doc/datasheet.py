#!/usr/bin/env python3
"""Datasheet of rawiqmodulator from the sign-off runs, the LO drive sweep and the behavioural model."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy import signal

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from rawiqmodulator import model, qam, records, spectrum
from rawiqmodulator.rawfile import RawFileError, read_raw

CONFIG = "signoff/rawiqmodulator.toml"
CORE_CONFIG = "signoff/iq_core.toml"
RUN_DIR = "build/signoff/rawiqmodulator"
CORE_RUN_DIR = "build/signoff/iq_core"
TRIM_DAC_CONFIG = "signoff/trim_dac.toml"
TRIM_DAC_RUN_DIR = "build/signoff/trim_dac"
LO_DRIVE = "build/model/lo_drive.json"
LAYOUT_PICTURE = "doc/iq_core_layout.png"
GENERATOR = "doc/datasheet.py (make datasheet)"

DPI = 90
LONG_RECORD = 16384
COMPRESSION_START = 0.01
NUMERICAL_FLOOR_DBC = -100
NOMINAL_LO_AMP = 0.1
DRIVE_KEYS = ("lo_amp_v", "gain_model_db", "gain_tx_db", "sideband_model_db", "sideband_tx_db")
FIGURE_LINE = re.compile(r"([A-Za-z][A-Za-z0-9_]*) = (\S+)")
WHERE = re.compile(r"([a-z][a-z0-9_]*)(?: sample ([1-9][0-9]*))?")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MISMATCH_ROWS = ("sideband_hi_mismatch", "sideband_lo_mismatch", "carrier_hi_mismatch", "carrier_lo_mismatch")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RANGES = {"hi": "full", "lo": "low-power"}
TRIM_KEYS = ("code_i", "code_q", "untrimmed", "carrier", "sideband", "gain", "wrong_range", "drift_cold", "drift_hot", "step_i", "step_q")
TRIM_DAC_KEYS = ("unit_hi_ua", "unit_lo_ua", "full_scale_hi_ua", "full_scale_lo_ua", "least_step_hi", "least_step_lo",
                 "settle_hi_ns", "settle_lo_ns", "supply_hi_ua", "supply_lo_ua")
TONE_KEYS = ("gain_db", "sideband_db", "carrier_db", "cim3_db", "out_cm_v")
# the pa driver's load, differential, into which the output levels are given
LOAD_OHM = 2000


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be built from."""


@dataclass
class Run:
    command: str
    date: str

    def names(self):
        return f"`{self.command}` of {self.date}"


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: list
    samples: int
    values: dict = field(default_factory=dict)
    status: str = ""
    report_text: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}{unit}"
        return f"at most {number(self.maximum)}{unit}"

    def expected(self):
        """Where the row runs, as (corner, [where, ...]) in the run's own spelling."""
        if self.samples:
            return [(corner, [f"{corner} sample {n}" for n in range(1, self.samples + 1)]) for corner in self.corners]
        return [(corner, [corner]) for corner in self.corners]


def number(value, digits=4):
    if not math.isfinite(value):
        return str(value)
    text = f"{value:.{digits}g}"
    if "e" in text:
        return f"{value:.{digits - 1}e}"
    return text


def with_unit(value, unit):
    return f"{number(value)} {unit}" if unit else number(value)


def folder_name(where):
    return where.replace(" ", "_")


# inputs

class Inputs:
    def __init__(self, root):
        self.root = Path(root)

    def relative(self, path):
        try:
            return str(Path(path).relative_to(self.root))
        except ValueError:
            return str(path)

    def fail(self, path, problem):
        raise DatasheetError(f"{self.relative(path)}: {problem}")

    def text(self, path):
        path = self.root / path
        try:
            return path.read_text()
        except FileNotFoundError:
            self.fail(path, "no such file")
        except (OSError, UnicodeDecodeError) as err:
            self.fail(path, f"cannot be read ({err})")

    def json(self, path):
        text = self.text(path)
        try:
            record = json.loads(text)
        except json.JSONDecodeError as err:
            self.fail(self.root / path, f"not valid JSON ({err})")
        if not isinstance(record, dict):
            self.fail(self.root / path, "does not hold a JSON object")
        return record

    def toml(self, path):
        text = self.text(path)
        try:
            return tomllib.loads(text)
        except tomllib.TOMLDecodeError as err:
            self.fail(self.root / path, f"not valid TOML ({err})")

    def figures(self, path, required=()):
        """name = value lines of a bench log; any other line is an error."""
        result = {}
        for line_number, line in enumerate(self.text(path).splitlines(), 1):
            if not line.strip():
                continue
            match = FIGURE_LINE.fullmatch(line.strip())
            if not match:
                self.fail(self.root / path, f"line {line_number} '{line.strip()[:60]}' is not a 'name = value' line")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                self.fail(self.root / path, f"line {line_number}: {name} is '{text}', not a number")
            if name in result:
                self.fail(self.root / path, f"line {line_number}: {name} is printed twice")
            result[name] = value
        missing = [name for name in required if name not in result]
        if missing:
            self.fail(self.root / path, f"lacks {', '.join(missing)}")
        for name in required:
            if not math.isfinite(result[name]):
                self.fail(self.root / path, f"{name} is {result[name]}")
        return result

    def params(self, folder):
        path = Path(folder) / "params.json"
        record = self.json(path)
        try:
            return model.Parameters.from_json(record)
        except model.ModelError as err:
            self.fail(self.root / path, str(err))

    def run_date(self, path):
        try:
            stamp = (self.root / path).stat().st_mtime
        except FileNotFoundError:
            self.fail(self.root / path, "no such file")
        return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(stamp))


def check_inputs(inputs, report, report_path):
    """Stop when a file that the run read has changed or gone since."""
    listed = report.get("inputs")
    if not isinstance(listed, dict) or not listed:
        inputs.fail(inputs.root / report_path, "lists no inputs, so its age cannot be judged")
    for name, digest in sorted(listed.items()):
        path = inputs.root / name
        if not path.is_file():
            raise DatasheetError(f"{report_path} is stale: its input {name} is missing; rerun the sign-off")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{report_path} is stale: {name} changed since the run; rerun the sign-off")


def load_config(inputs, path, seen=()):
    config = inputs.toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"corner": [], "bench": [], "spec": [], "cell": []}
    for include in includes:
        if include in seen or include == path:
            inputs.fail(inputs.root / path, f"includes {include} in a loop")
        part = load_config(inputs, include, (*seen, path))
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def rows_of(inputs, config):
    corners = [corner["name"] for corner in config["corner"]]
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"]
    if not corners or not typical:
        inputs.fail(inputs.root / CONFIG, "has no corners or no typical corner")
    benches = {bench["name"] for bench in config["bench"]}
    cells = {cell["name"] for cell in config["cell"]}

    rows = []
    for spec in config["spec"]:
        name = spec.get("name")
        figure = spec.get("figure", "")
        if not name or "." not in figure:
            inputs.fail(inputs.root / CONFIG, f"spec row {name or '(no name)'} has no figure BENCH.NAME")
        if spec.get("min") is None and spec.get("max") is None:
            inputs.fail(inputs.root / CONFIG, f"spec row {name} has no limit")
        if spec.get("statistic"):
            inputs.fail(inputs.root / CONFIG, f"spec row {name} takes a statistic over samples, which the datasheet cannot show")
        if figure.split(".", 1)[0] not in benches | cells:
            inputs.fail(inputs.root / CONFIG, f"spec row {name}: no bench or cell {figure.split('.', 1)[0]}")
        samples = int(spec.get("samples", 0))
        row_corners = spec.get("corners") or (typical[:1] if samples else corners)
        rows.append(Row(
            name=name, figure=figure, unit=spec.get("unit", ""), about=spec.get("about", name),
            minimum=spec.get("min"), maximum=spec.get("max"), stretch=bool(spec.get("stretch", False)),
            corners=list(row_corners), samples=samples,
        ))
    if len({row.name for row in rows}) != len(rows):
        inputs.fail(inputs.root / CONFIG, "names a spec row twice")
    return rows


def read_values(inputs, rows, corners):
    path = f"{RUN_DIR}/spec/values.csv"
    by_name = {row.name: row for row in rows}
    lines = inputs.text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        inputs.fail(inputs.root / path, f"header is not {','.join(VALUES_HEADER)}")
    for line_number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            inputs.fail(inputs.root / path, f"line {line_number} has {len(record)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = record
        row = by_name.get(name)
        if row is None:
            inputs.fail(inputs.root / path, f"line {line_number}: row '{name}' is not in the configuration")
        match = WHERE.fullmatch(where)
        if not match or match.group(1) not in corners:
            inputs.fail(inputs.root / path, f"line {line_number}: '{where}' is not a corner or a sample of one")
        try:
            value = float(text)
        except ValueError:
            inputs.fail(inputs.root / path, f"line {line_number}: value '{text}' of {name} is not a number")
        if not math.isfinite(value):
            inputs.fail(inputs.root / path, f"line {line_number}: value of {name} is {text}")
        if unit != row.unit:
            inputs.fail(inputs.root / path, f"line {line_number}: {name} is in '{unit}', the configuration says '{row.unit}'")
        if where in row.values:
            inputs.fail(inputs.root / path, f"line {line_number}: {name} at {where} is given twice")
        row.values[where] = value


def read_table(inputs, rows):
    path = f"{RUN_DIR}/spec/table.md"
    cells = []
    for line in inputs.text(path).splitlines():
        if not line.strip():
            continue
        if not (line.startswith("|") and line.endswith("|")):
            inputs.fail(inputs.root / path, f"'{line[:60]}' is not a table line")
        cells.append([cell.strip() for cell in line[1:-1].split("|")])
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        inputs.fail(inputs.root / path, f"header is not {' | '.join(TABLE_HEADER)}")
    body = cells[2:]
    if len(body) != len(rows):
        inputs.fail(inputs.root / path, f"lists {len(body)} rows and the configuration {len(rows)}, so the run is older "
                    "than the configuration; rerun the sign-off")
    for row, line in zip(rows, body):
        if len(line) != len(TABLE_HEADER) or line[0] != row.about:
            inputs.fail(inputs.root / path, f"row '{line[0]}' stands where the configuration has {row.name} ('{row.about}')")
        row.status = line[-1]


def read_report(inputs):
    path = f"{RUN_DIR}/report.json"
    report = inputs.json(path)
    check_inputs(inputs, report, path)
    return report


def read_statuses(inputs, report, rows):
    """signoff's text for each row, which the datasheet prints where a row has no value."""
    path = f"{RUN_DIR}/report.json"
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        inputs.fail(inputs.root / path, "has no checks.spec.items")
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    notes = [note for note in spec.get("notes", []) if isinstance(note, str)]
    for row in rows:
        item = items.get(row.name)
        if item:
            row.report_text = str(item.get("text", ""))
            if item.get("pending"):
                row.report_text += f" (pending: {item['pending']})"
            continue
        stretch = [note for note in notes if note.startswith(f"stretch row {row.name},") or note.startswith(f"stretch row {row.name}:")]
        if stretch:
            row.report_text = stretch[0].split(":", 1)[-1].strip()
        elif not row.values:
            inputs.fail(inputs.root / path, f"says nothing of row {row.name}, which has no value")


def read_core(inputs):
    path = f"{CORE_RUN_DIR}/report.json"
    report = inputs.json(path)
    check_inputs(inputs, report, path)
    checks = report.get("checks")
    if not isinstance(checks, dict):
        inputs.fail(inputs.root / path, "has no checks")

    area = None
    for check in checks.values():
        figures = check.get("figures") if isinstance(check, dict) else None
        for name, figure in (figures if isinstance(figures, dict) else {}).items():
            if name.endswith("area_um2"):
                area = figure.get("value") if isinstance(figure, dict) else figure
    if not isinstance(area, (int, float)) or not area > 0:
        inputs.fail(inputs.root / path, "gives no area_um2 figure in its checks; run signoff run signoff/iq_core.toml in full")

    states = {}
    for name in ("drc", "lvs"):
        check = checks.get(name)
        if not isinstance(check, dict) or not check.get("items"):
            inputs.fail(inputs.root / path, f"has no {name} check; run signoff run signoff/iq_core.toml in full")
        states[name] = (check.get("status", "unknown"), "; ".join(str(item.get("text", "")) for item in check["items"]))
    return {
        "area": float(area), "drc": states["drc"], "lvs": states["lvs"], "verdict": report.get("verdict", "unknown"),
        "rows": read_core_rows(inputs),
    }


def read_blocks(inputs):
    """Area and verdict of every other drawn cell, from the last run of its configuration of kind analog."""
    blocks = []
    for path in sorted((inputs.root / "signoff").glob("*.toml")):
        name = path.relative_to(inputs.root).as_posix()
        if name.endswith(".limits.toml") or name == CORE_CONFIG:
            continue
        config = inputs.toml(name)
        cells = config.get("library", {}).get("cells", [])
        if config.get("kind") != "analog" or "iq_core" in cells:
            continue
        report_path = f"build/signoff/{path.stem}/report.json"
        report = inputs.json(report_path)
        check_inputs(inputs, report, report_path)
        for cell in cells:
            figure = report.get("figures", {}).get(f"{cell}.area_um2")
            area = figure.get("value") if isinstance(figure, dict) else figure
            if not isinstance(area, (int, float)) or not area > 0:
                inputs.fail(inputs.root / report_path, f"gives no {cell}.area_um2 figure; run signoff run {name} in full")
            blocks.append({
                "cell": cell, "area": float(area), "verdict": report.get("verdict", "unknown"),
                "run": Run(f"signoff run {name}", inputs.run_date(report_path)),
            })
    return blocks


def read_core_rows(inputs):
    """The core configuration's own rows, each at every corner where its run gave a value."""
    config = load_config(inputs, CORE_CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    limits = {spec.get("name"): spec for spec in config["spec"]}
    path = f"{CORE_RUN_DIR}/spec/values.csv"
    records = list(csv.reader(inputs.text(path).splitlines()))
    if not records or records[0] != VALUES_HEADER:
        inputs.fail(inputs.root / path, f"header is not {','.join(VALUES_HEADER)}")

    rows = []
    for line_number, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES_HEADER) or record[0] not in limits or record[1] not in corners:
            inputs.fail(inputs.root / path, f"line {line_number} is not a row of {CORE_CONFIG} at one of its corners")
        try:
            value = float(record[2])
        except ValueError:
            inputs.fail(inputs.root / path, f"line {line_number}: value '{record[2]}' is not a number")
        spec = limits[record[0]]
        rows.append((record[0], record[1], value, record[3], spec.get("min"), spec.get("max")))
    missing = [f"{name} at {corner}" for name in limits for corner in corners if (name, corner) not in {row[:2] for row in rows}]
    if missing:
        inputs.fail(inputs.root / path, f"gives no value for {', '.join(missing)}")
    return rows


def read_ports(inputs):
    text = inputs.text("README.md")
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "## Ports")
    except StopIteration:
        inputs.fail(inputs.root / "README.md", "has no '## Ports' section")
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or "port" not in table[0]:
        inputs.fail(inputs.root / "README.md", "its Ports section holds no port table")
    return table


def trim_names(name):
    return [f"{key}_{name}" if key.startswith("code") else f"{key}_{name}_db" for key in TRIM_KEYS]


def read_trim(inputs, rows):
    """Every run of the trim bench, by where it ran, from the session's printed figures."""
    wheres = []
    for row in rows:
        if row.bench == "trim":
            wheres += [where for _, places in row.expected() for where in places]
    if not wheres:
        inputs.fail(inputs.root / CONFIG, "has no row on the trim bench")
    names = [name for key in RANGES for name in trim_names(key)]
    return {where: inputs.figures(f"{RUN_DIR}/spec/trim/{folder_name(where)}/command.log", names) for where in dict.fromkeys(wheres)}


def log_values(inputs, path, names):
    """Figures that ngspice printed as 'name = value' lines in a log, each exactly once."""
    found = {}
    for line in inputs.text(path).splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                inputs.fail(inputs.root / path, f"prints {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                inputs.fail(inputs.root / path, f"{match.group(1)} is '{match.group(2)}', not a number")
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        inputs.fail(inputs.root / path, f"lacks {', '.join(missing)}")
    return found


def read_trim_dac(inputs):
    """The trim dac's own transfer at each corner of its configuration, from its last run."""
    config = inputs.toml(TRIM_DAC_CONFIG)
    report_path = f"{TRIM_DAC_RUN_DIR}/report.json"
    report = inputs.json(report_path)
    check_inputs(inputs, report, report_path)
    corners = {}
    for corner in config.get("corner", []):
        name = corner["name"]
        corners[name] = log_values(inputs, f"{TRIM_DAC_RUN_DIR}/spec/trim_dac/{name}/run.log", TRIM_DAC_KEYS)
    if not corners:
        inputs.fail(inputs.root / TRIM_DAC_CONFIG, "has no corner")
    return {"corners": corners, "verdict": report.get("verdict", "unknown"),
            "run": Run(f"signoff run {TRIM_DAC_CONFIG}", inputs.run_date(report_path))}


def read_lo_drive(inputs):
    path = inputs.root / LO_DRIVE
    if not path.is_file():
        raise DatasheetError(f"{LO_DRIVE}: no such file; run make lo-drive")
    record = inputs.json(LO_DRIVE)
    if not isinstance(record.get("run"), str) or not isinstance(record.get("corner"), str):
        inputs.fail(path, "lacks its run or corner")
    points = record.get("points")
    if not isinstance(points, list) or len(points) < 2:
        inputs.fail(path, "holds fewer than two points")
    table = {}
    for index, point in enumerate(points):
        if not isinstance(point, dict):
            inputs.fail(path, f"point {index} is not a record")
        for key in DRIVE_KEYS:
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                inputs.fail(path, f"point {index}: {key} is {value!r}, not a number")
            # a sideband with no image at all is printed as infinite
            if not math.isfinite(value) and not key.startswith("sideband"):
                inputs.fail(path, f"point {index}: {key} is {value}")
            table.setdefault(key, []).append(float(value))
    order = np.argsort(table["lo_amp_v"])
    drive = {key: np.asarray(values)[order] for key, values in table.items()}
    if np.any(np.diff(drive["lo_amp_v"]) <= 0) or drive["lo_amp_v"][0] <= 0:
        inputs.fail(path, "repeats an LO amplitude or gives one that is not positive")
    drive["run"] = Run(record["run"], inputs.run_date(LO_DRIVE))
    drive["corner"] = record["corner"]
    return drive


def bench_of(config, name):
    for bench in config["bench"]:
        if bench["name"] == name:
            return bench
    raise DatasheetError(f"{CONFIG}: no bench {name}")


def source(config, figure):
    """model, schematic or extracted, by the rule of the datasheet's tags."""
    bench_name, name = figure.split(".", 1)
    if bench_name in {cell["name"] for cell in config["cell"]}:
        return "extracted"
    bench = bench_of(config, bench_name)
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    core = "extracted" if "deck" in bench or "iq_core" in cells else "schematic"
    if "rawiqmodulator.characterise" in bench.get("command", ""):
        if name == "evm_pct" or name.startswith("param_") or "_model" in name:
            return "model"
        if "error" in name:
            return f"model against {core}"
    return core


def tone_frequencies(config):
    post = bench_of(config, "tx_hi").get("post", "")
    found = {}
    for option in ("fbb", "flo"):
        match = re.search(rf"--{option}\s+(\S+)", post)
        if not match:
            raise DatasheetError(f"{CONFIG}: the post command of tx_hi gives no --{option}")
        found[option] = float(match.group(1))
    return found["flo"], found["fbb"]


def bench_runs(inputs, rows, bench, corners):
    """Corner runs of a bench: those that its rows ran at, else the corner folders on disk."""
    runs = []
    for row in rows:
        if row.bench == bench:
            runs += [where for where in row.values if where in corners]
    if not runs:
        folder = inputs.root / RUN_DIR / "spec" / bench
        runs = [corner for corner in corners if (folder / corner).is_dir()]
    if not runs:
        raise DatasheetError(f"{RUN_DIR}/spec/{bench}: no corner run of bench {bench}")
    return sorted(set(runs), key=corners.index)


def load(root):
    inputs = Inputs(root)
    data = {}
    config = load_config(inputs, CONFIG)
    data["config"] = config
    corners = [corner["name"] for corner in config["corner"]]
    data["corners"] = config["corner"]
    rows = rows_of(inputs, config)
    data["rows"] = rows

    report = read_report(inputs)
    read_values(inputs, rows, corners)
    read_table(inputs, rows)
    read_statuses(inputs, report, rows)
    data["verdict"] = report.get("verdict", "unknown")
    data["run"] = Run(f"signoff run {CONFIG}", inputs.run_date(f"{RUN_DIR}/report.json"))
    data["core"] = read_core(inputs)
    data["core_run"] = Run(f"signoff run {CORE_CONFIG}", inputs.run_date(f"{CORE_RUN_DIR}/report.json"))
    data["blocks"] = read_blocks(inputs)
    data["ports"] = read_ports(inputs)
    if not (inputs.root / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE}: no such file; make it with make {LAYOUT_PICTURE}")
    data["lo_drive"] = read_lo_drive(inputs)
    spec = f"{RUN_DIR}/spec"

    # gain against lo
    sweeps = {}
    for bench in ("sweep_hi", "sweep_lo"):
        for corner in bench_runs(inputs, rows, bench, corners):
            path = f"{spec}/{bench}/{corner}/post.log"
            figures = inputs.figures(path, ["flatness_db"])
            gains = {int(match.group(1)): value for name, value in figures.items()
                     if (match := re.fullmatch(r"gain_(\d+)_db", name))}
            if len(gains) < 2:
                inputs.fail(inputs.root / path, "gives fewer than two gain_MHZ_db figures")
            sweeps[bench, corner] = gains
    data["sweeps"] = sweeps

    # tone run at typical
    flo, fbb = tone_frequencies(config)
    raw_path = inputs.root / spec / "tx_hi" / "tt" / "tx.raw"
    try:
        data["tx"] = read_raw(raw_path)
        spectrum.tones(data["tx"], flo, fbb)
    except (RawFileError, spectrum.SpectrumError) as err:
        raise DatasheetError(str(err).replace(str(inputs.root) + os.sep, "")) from None
    data["flo"], data["fbb"] = flo, fbb

    # power
    power = {}
    for corner in bench_runs(inputs, rows, "power", corners):
        power[corner] = inputs.figures(f"{spec}/power/{corner}/post.log", ["hi_mw", "lo_mw", "lo_ratio"])
    if "tt" not in power:
        raise DatasheetError(f"{spec}/power/tt/post.log: no such file")
    data["power"] = power

    # mismatch
    by_name = {row.name: row for row in rows}
    for name in MISMATCH_ROWS:
        if name not in by_name:
            inputs.fail(inputs.root / CONFIG, f"has no row {name}")
        if not by_name[name].values:
            inputs.fail(inputs.root / spec / "values.csv", f"holds no sample of {name}")

    # model records
    models = {}
    for bench in ("model", "model_lo"):
        for corner in bench_runs(inputs, rows, bench, corners):
            folder = f"{spec}/{bench}/{corner}"
            models[bench, corner] = {
                "params": inputs.params(folder),
                "figures": inputs.figures(f"{folder}/command.log", ["gain_model_db", "gain_tx_db", "gain_error_db"]),
            }
    if ("model", "tt") not in models or ("model_lo", "tt") not in models:
        raise DatasheetError(f"{spec}/model and {spec}/model_lo must both hold a run at tt")
    data["models"] = models
    sweep_models = {}
    for corner in bench_runs(inputs, rows, "model_sweep", corners):
        folder = f"{spec}/model_sweep/{corner}"
        inputs.params(folder)
        figures = inputs.figures(f"{folder}/command.log", ["sweep_error_db"])
        edges = sorted(int(match.group(1)) for name in figures if (match := re.fullmatch(r"gain_model_(\d+)_db", name)))
        missing = [f"{kind}_{mhz}_db" for mhz in edges for kind in ("gain_tx", "error") if f"{kind}_{mhz}_db" not in figures]
        if not edges or missing:
            inputs.fail(inputs.root / folder / "command.log", f"lacks {', '.join(missing) or 'gain_model_MHZ_db'}")
        sweep_models[corner] = (edges, figures)
    data["model_sweep"] = sweep_models

    # tone runs of both ranges at every corner
    data["tone_runs"] = {}
    for bench in ("tx_hi", "tx_lo"):
        for corner in bench_runs(inputs, rows, bench, corners):
            data["tone_runs"][bench, corner] = inputs.figures(f"{spec}/{bench}/{corner}/post.log", TONE_KEYS)

    # carrier trim
    data["trim"] = read_trim(inputs, rows)
    data["trim_dac"] = read_trim_dac(inputs)

    # worst 16-qam sample
    evm_rows = [row for row in rows if row.figure == "qam16.evm_pct"]
    if len(evm_rows) != 1:
        inputs.fail(inputs.root / CONFIG, "must have exactly one row on qam16.evm_pct")
    evm_row = evm_rows[0]
    if not evm_row.values:
        raise DatasheetError(f"{spec}/values.csv holds no {evm_row.name} value, so the worst 16-QAM sample is unknown")
    worst = max(evm_row.values, key=evm_row.values.get)
    folder = f"{spec}/qam16/{folder_name(worst)}"
    data["qam"] = {
        "where": worst,
        "count": len(evm_row.values),
        "params": inputs.params(folder),
        "figures": inputs.figures(f"{folder}/command.log", ["evm_pct"]),
        "run_evm": evm_row.values[worst],
    }
    return data


# plots

def footer(figure, text):
    figure.text(0.995, 0.005, text, ha="right", va="bottom", fontsize=6, color="0.4")


def stamp(tag, run):
    return f"{tag}, {run.command}, {run.date}"


def png(figure, runs, caption):
    buffer = io.BytesIO()
    made = " and ".join(f"{run.command} of {run.date}" for run in runs)
    metadata = {
        "Software": GENERATOR,
        "Comment": f"generated by {GENERATOR} from {made}",
        "Description": caption,
    }
    figure.savefig(buffer, format="png", dpi=DPI, metadata=metadata)
    plt.close(figure)
    return buffer.getvalue()


def plot_gain_vs_lo(data):
    run = data["run"]
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, bench, title in zip(axes, ("sweep_hi", "sweep_lo"), ("full range (range_hi = 1)", "low-power range (range_hi = 0)")):
        for (name, corner), gains in data["sweeps"].items():
            if name != bench:
                continue
            los = sorted(gains)
            axis.plot(np.array(los) / 1e3, [gains[lo] for lo in los], "o-", ms=4, lw=1.2,
                      color=CORNER_COLOURS.get(corner), label=corner)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("LO frequency (GHz)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("SSB conversion gain (dB)", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, stamp("extracted", run))
    caption = "SSB conversion gain against LO frequency, 40 MHz tone"
    return png(figure, [run], caption)


def plot_spectrum(data):
    run = data["run"]
    plot, flo, fbb = data["tx"], data["flo"], data["fbb"]
    m = spectrum.harmonic(flo, fbb)
    points = spectrum.window_points(m)
    period = 1 / fbb
    time_ = plot.time
    grid = time_[-1] - period + period * np.arange(points) / points
    out = np.interp(grid, time_, plot["v(out_p)"] - plot["v(out_n)"])
    amplitude = np.abs(np.fft.rfft(out)) * 2 / points
    level = 20 * np.log10(np.maximum(amplitude / amplitude[m - 1], 1e-9))
    frequency = np.arange(len(amplitude)) * fbb / 1e9
    floor = -160

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), gridspec_kw={"width_ratios": [1.6, 1]})
    top = 4 * flo / 1e9
    shown = frequency <= top
    near = np.abs(frequency - flo / 1e9) <= 5 * fbb / 1e9
    axes[0].plot(frequency[shown], level[shown], lw=0.8, color="tab:blue")
    axes[0].set_xlim(0, top)
    axes[1].vlines(frequency[near], floor, level[near], lw=0.8, color="tab:blue")
    axes[1].set_xlim((flo - 5.5 * fbb) / 1e9, (flo + 5.5 * fbb) / 1e9)
    for axis in axes:
        axis.set_ylim(floor, 10)
        axis.set_yticks(range(floor, 1, 20))
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("differential output (dBc)", fontsize=8)
    for offset, name, colour in ((-1, "wanted", "tab:green"), (0, "carrier", "tab:orange"), (1, "image", "tab:red")):
        axes[1].plot(frequency[m + offset], level[m + offset], "o", ms=5, color=colour,
                     label=f"{name}, {(flo + offset * fbb) / 1e9:.2f} GHz, {level[m + offset]:.0f} dBc")
    axes[1].set_ylim(floor, 60)
    axes[1].legend(fontsize=6.5, loc="upper right")
    axes[0].set_title(f"tt, full range, LO {flo / 1e9:g} GHz, {fbb / 1e6:g} MHz tone", fontsize=9)
    axes[1].set_title("around the LO", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, stamp("extracted", run))
    return png(figure, [run], "differential output spectrum at tt, last baseband period of tx_hi"), level[m - 1:m + 2]


def plot_mismatch(data):
    run = data["run"]
    rows = {row.name: row for row in data["rows"]}
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    for index, name in enumerate(MISMATCH_ROWS):
        row = rows[name]
        values = np.array(list(row.values.values()))
        spread = np.linspace(-0.15, 0.15, len(values)) if len(values) > 1 else np.zeros(1)
        axis.plot(index + spread, values, "o", ms=3.5, color="tab:blue", alpha=0.8)
        limit = row.minimum if row.minimum is not None else row.maximum
        axis.hlines(limit, index - 0.3, index + 0.3, colors="tab:red", linestyles="--", lw=1.2)
        worst = values.min() if row.minimum is not None else values.max()
        axis.annotate(f"{worst:.1f}", (index + 0.2, worst), fontsize=6.5, va="center")
    axis.set_xticks(range(len(MISMATCH_ROWS)), [name.replace("_mismatch", "") for name in MISMATCH_ROWS], fontsize=7)
    axis.set_ylabel("suppression (dB)", fontsize=8)
    axis.set_xlim(-0.5, len(MISMATCH_ROWS) - 0.5)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title("mismatch samples at tt (dashed: limit)", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, stamp("extracted", run))
    return png(figure, [run], "sideband and carrier suppression over the fixed-seed mismatch samples at tt")


def plot_trim(data):
    run = data["run"]
    samples = {where: figures for where, figures in data["trim"].items() if " sample " in where}
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    for offset, (name, label) in zip((-0.15, 0.15), RANGES.items()):
        numbers = sorted(samples, key=lambda where: int(where.rsplit(" ", 1)[1]))
        index = np.array([int(where.rsplit(" ", 1)[1]) for where in numbers]) + offset
        before = [samples[where][f"untrimmed_{name}_db"] for where in numbers]
        after = [samples[where][f"carrier_{name}_db"] for where in numbers]
        colour = "tab:blue" if name == "hi" else "tab:orange"
        axis.vlines(index, before, after, colors=colour, lw=0.8, alpha=0.6)
        axis.plot(index, before, "o", ms=3, mfc="none", color=colour)
        axis.plot(index, after, "o", ms=3.5, color=colour, label=f"{label} range")
    limit = min(row.minimum for row in data["rows"] if row.bench == "trim" and row.figure.startswith("trim.carrier"))
    axis.axhline(limit, color="tab:red", ls="--", lw=1)
    axis.set_xlabel("mismatch sample at tt", fontsize=8)
    axis.set_ylabel("wanted over carrier (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("carrier before (open) and after (filled) the trim (dashed: row limit)", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, stamp("extracted", run))
    return png(figure, [run], "carrier suppression before and after the trim search over the fixed-seed mismatch samples at tt")


def dbm(amplitude):
    """Power of a differential peak amplitude into the load, dBm."""
    return 10 * math.log10(amplitude**2 / (2 * LOAD_OHM) / 1e-3)


def worst_trim(data, key, name):
    samples = [figures for where, figures in data["trim"].items() if " sample " in where]
    values = [figures[f"{key}_{name}_db"] for figures in samples]
    return min(values), len(values)


def trim_dac_table(data):
    lines = [
        "| corner | unit, full range (uA) | unit, low-power range (uA) | full scale, full (uA) | full scale, low (uA) "
        "| least step, full / low (units) | settling after range_hi rises / falls (ns) | supply current, full / low (uA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, values in data["trim_dac"]["corners"].items():
        lines.append(
            f"| {corner} | {values['unit_hi_ua']:.3f} | {values['unit_lo_ua']:.3f} | {values['full_scale_hi_ua']:.1f} "
            f"| {values['full_scale_lo_ua']:.1f} | {values['least_step_hi']:.2f} / {values['least_step_lo']:.2f} "
            f"| {values['settle_hi_ns']:.0f} / {values['settle_lo_ns']:.0f} | {values['supply_hi_ua']:.1f} / {values['supply_lo_ua']:.1f} |"
        )
    return lines


def trim_table(data):
    lines = [
        "| range | where | untrimmed (dB) | trimmed (dB) | codes i, q | other range's codes (dB) | codes held at -20 C (dB) "
        "| codes held at 85 C (dB) | one code (dB) | sideband at the codes (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, label in RANGES.items():
        for where, figures in data["trim"].items():
            if " sample " in where:
                continue
            lines.append(
                f"| {label} | {where} | {figures[f'untrimmed_{name}_db']:.1f} | {figures[f'carrier_{name}_db']:.1f} "
                f"| {figures[f'code_i_{name}']:.0f}, {figures[f'code_q_{name}']:.0f} | {figures[f'wrong_range_{name}_db']:.1f} "
                f"| {figures[f'drift_cold_{name}_db']:.1f} | {figures[f'drift_hot_{name}_db']:.1f} "
                f"| {min(figures[f'step_i_{name}_db'], figures[f'step_q_{name}_db']):.1f} | {figures[f'sideband_{name}_db']:.1f} |"
            )
        worst = {key: worst_trim(data, key, name)[0] for key in ("untrimmed", "carrier", "wrong_range", "drift_cold", "drift_hot", "sideband")}
        steps = min(min(figures[f"step_i_{name}_db"], figures[f"step_q_{name}_db"]) for where, figures in data["trim"].items() if " sample " in where)
        count = worst_trim(data, "carrier", name)[1]
        lines.append(
            f"| {label} | tt, worst of {count} | {worst['untrimmed']:.1f} | {worst['carrier']:.1f} | | {worst['wrong_range']:.1f} "
            f"| {worst['drift_cold']:.1f} | {worst['drift_hot']:.1f} | {steps:.1f} | {worst['sideband']:.1f} |"
        )
    return lines


def output_table(data):
    rows = {row.name: row for row in data["rows"]}
    lines = [
        "| range | corner | wanted output (dBm) | C-IM3 (dBc) | carrier, untrimmed (dBm) | carrier, trimmed (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for (bench, corner), figures in data["tone_runs"].items():
        name = bench.split("_")[1]
        level = dbm(model.TONE_AMPLITUDE * 10 ** (figures["gain_db"] / 20))
        untrimmed = f"{level - figures['carrier_db']:.1f}"
        trimmed = data["trim"].get(corner)
        trimmed = f"{level - trimmed[f'carrier_{name}_db']:.1f}" if trimmed else "not run"
        lines.append(f"| {RANGES[name]} | {corner} | {level:.1f} | {-figures['cim3_db']:.1f} | {untrimmed} | {trimmed} |")
        if corner == "tt":
            row = rows.get(f"carrier_{name}_mismatch")
            if row and row.values:
                worst, count = worst_trim(data, "carrier", name)
                lines.append(
                    f"| {RANGES[name]} | tt, worst of {len(row.values)} untrimmed and of {count} trimmed | {level:.1f} | "
                    f"| {level - min(row.values.values()):.1f} | {level - worst:.1f} |"
                )
    return lines


def compression(params):
    """The model's gain over the span of its compression fit, its drop at the end of the span, and its 1 dB point if inside."""
    record = records.compression(params, np.geomspace(COMPRESSION_START, model.FIT_AMPLITUDE, 200))
    gains = np.array(record["gain_db"])
    point = record["p1db_v"] if record["p1db_within_fit"] else None
    return np.array(record["amplitude_v"]), gains, point, record["small_signal_db"] - gains[-1]


def plot_drive(data):
    run, drive = data["run"], data["lo_drive"]
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0))

    # lo drive
    axis = axes[0]
    axis.plot(drive["lo_amp_v"] * 1e3, drive["gain_tx_db"], "o-", ms=4, lw=1.2, label="transistors (extracted)")
    axis.plot(drive["lo_amp_v"] * 1e3, drive["gain_model_db"], "s--", ms=4, lw=1.0, mfc="none", label="model")
    axis.axvline(NOMINAL_LO_AMP * 1e3, color="0.5", lw=0.8, ls=":")
    axis.set_xlabel("LO amplitude per side (mV)", fontsize=8)
    axis.set_ylabel("SSB conversion gain (dB)", fontsize=8)
    axis.set_title(f"LO drive, {drive['corner']}, full range", fontsize=9)

    # compression
    axis = axes[1]
    points = {}
    for bench, label in (("model", "full range"), ("model_lo", "low-power range")):
        amplitudes, gains, point, drop = compression(data["models"][bench, "tt"]["params"])
        line, = axis.plot(amplitudes * 1e3, gains, lw=1.2, label=label)
        if point is not None:
            axis.plot(point * 1e3, model.ssb_gain_db(data["models"][bench, "tt"]["params"], point), "v", ms=6,
                      color=line.get_color())
        points[bench] = point, drop
    axis.axvline(model.TONE_AMPLITUDE * 1e3, color="0.5", lw=0.8, ls=":")
    axis.set_xscale("log")
    axis.set_xlabel("tone amplitude, peak differential (mV)", fontsize=8)
    axis.set_title(f"compression, model at tt, fitted to {model.FIT_AMPLITUDE * 1e3:.0f} mV", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"left {stamp('model and extracted', drive['run'])}; right {stamp('model', run)}")
    return png(figure, [drive["run"], run], "SSB gain against LO amplitude, and compression of the model at tt"), points


def plot_qam(data):
    run, record = data["run"], data["qam"]
    params = record["params"]

    # constellation of the sign-off record
    short = qam.qam16_record()
    rng = np.random.default_rng(model.QAM_SEED)
    result = qam.play(lambda i, q: model.envelope(params, i, q, fs=short.sample_rate, rng=rng), short)

    # spectrum of a long record
    extended = qam.qam16_record(symbols=LONG_RECORD)
    rng = np.random.default_rng(model.QAM_SEED)
    y = model.envelope(params, extended.u.real, extended.u.imag, fs=extended.sample_rate, rng=rng)
    frequency, density = signal.welch(y, fs=extended.sample_rate, nperseg=1024, return_onesided=False, detrend=False)
    order = np.argsort(frequency)
    frequency, density = frequency[order], density[order]
    in_band = np.abs(frequency) < qam.SYMBOL_RATE * (1 - qam.ROLL_OFF) / 2
    level = 10 * np.log10(density / np.mean(density[in_band]))

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), gridspec_kw={"width_ratios": [1, 1.4]})
    axis = axes[0]
    axis.plot(result.symbols.real, result.symbols.imag, ".", ms=1.2, color="tab:blue", alpha=0.5, rasterized=True)
    levels = qam.LEVELS
    ideal_i, ideal_q = np.meshgrid(levels, levels)
    axis.plot(ideal_i.ravel(), ideal_q.ravel(), "+", ms=7, color="tab:red")
    axis.set_aspect("equal")
    axis.set_xlim(-4.2, 4.2)
    axis.set_ylim(-4.2, 4.2)
    axis.set_title(f"{data['qam']['where']}, EVM {result.evm_pct:.2f} %", fontsize=9)
    axis.set_xlabel("I", fontsize=8)
    axis.set_ylabel("Q", fontsize=8)

    # the envelope is taken against the lo, so the output lies at f_lo - f
    axis = axes[1]
    axis.plot((params.f_lo - frequency) / 1e9, level, lw=0.8)
    axis.set_xlabel("output frequency (GHz)", fontsize=8)
    axis.set_ylabel("PSD relative to in-band (dB)", fontsize=8)
    axis.set_title(f"model output, {LONG_RECORD} symbols, Welch", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, stamp("model", run))
    return png(figure, [run], "16-QAM through the model with the worst ss_cold sample's parameters"), result


# document

def spec_table(data):
    config = data["config"]
    lines = ["| row | limit | where | figure | margin | status | source |", "|---|---|---|---|---|---|---|"]
    for row in data["rows"]:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        tag = " against ".join(f"`{part}`" for part in source(config, row.figure).split(" against "))
        row_met = all(row.margin(value) >= 0 for value in row.values.values())
        for corner, wheres in row.expected():
            found = {where: row.values[where] for where in wheres if where in row.values}
            place = corner if not row.samples else f"{corner}, {row.samples} samples"
            if not found:
                status = row.report_text if not row.values else f"no value at this corner (signoff: {row.status})"
                lines.append(f"| {name} | {row.limit_text()} | {place} | not measured | none | {status} | {tag} |")
                continue
            worst = min(found, key=lambda where: row.margin(found[where]))
            value = found[worst]
            figure = with_unit(value, row.unit)
            if row.samples:
                figure += f", worst ({worst}"
                figure += ")" if len(found) == len(wheres) else f", {len(found)} of {len(wheres)} measured)"
            margin = row.margin(value)
            status = "met" if margin >= 0 else "missed"
            if row.status.startswith("met") != row_met:
                status += f" (signoff: {row.status})"
            lines.append(f"| {name} | {row.limit_text()} | {place} | {figure} | {with_unit(margin, row.unit)} | {status} | {tag} |")
    return lines


def params_table(data):
    lines = [
        "| range | corner | gain (dB) | gain phase (deg) | e (%) | phi (deg) | kI (1/V2) | kI phase (deg) | kQ (1/V2) | kQ phase (deg) "
        "| dI (mV) | dQ (mV) | noise (nV/rtHz) | fitted pole (GHz) | pI (GHz) | pQ (GHz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (bench, corner), record in data["models"].items():
        params = record["params"]
        figures = model.describe(params)
        pole = figures["pole_ghz"]
        paths = " | ".join("none" if not math.isfinite(figures[name]) else f"{figures[name]:.3f}" for name in ("pole_i_ghz", "pole_q_ghz"))
        lines.append(
            f"| {'full' if bench == 'model' else 'low-power'} | {corner} | {figures['gain_db']:.2f} "
            f"| {math.degrees(np.angle(params.G)):.1f} | {figures['gain_error_pct']:.3f} | {figures['phase_error_deg']:.3f} "
            f"| {figures['k_i_per_v2']:.3f} | {figures['k_i_deg']:.1f} | {figures['k_q_per_v2']:.3f} | {figures['k_q_deg']:.1f} "
            f"| {figures['offset_i_mv']:.3f} | {figures['offset_q_mv']:.3f} "
            f"| {figures['noise_nv_rthz']:.2f} | {'none' if not math.isfinite(pole) else f'{pole:.2f}'} | {paths} |"
        )
    return lines


def agreement_table(data):
    lines = ["| range | corner | LO (GHz) | model (dB) | extracted (dB) | difference (dB) |", "|---|---|---|---|---|---|"]
    for (bench, corner), record in data["models"].items():
        figures = record["figures"]
        lines.append(
            f"| {'full' if bench == 'model' else 'low-power'} | {corner} | {record['params'].f_lo / 1e9:g} "
            f"| {figures['gain_model_db']:.2f} "
            f"| {figures['gain_tx_db']:.2f} | {figures['gain_model_db'] - figures['gain_tx_db']:+.2f} |"
        )
    for corner, (edges, figures) in data["model_sweep"].items():
        for mhz in edges:
            lines.append(
                f"| full | {corner} | {mhz / 1e3:.1f} | {figures[f'gain_model_{mhz}_db']:.2f} "
                f"| {figures[f'gain_tx_{mhz}_db']:.2f} | {figures[f'error_{mhz}_db']:+.2f} |"
            )
    return lines


def describe_corner(corner):
    parts = [f"{corner['process']}", f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if corner.get("res"):
        parts.append(f"{corner['res']} resistors and capacitors" if corner.get("cap") == corner.get("res") else f"{corner['res']} resistors")
    return f"{corner['name']} ({', '.join(parts)})"


def compression_text(points):
    """Sentences on the model's compression at tt, quoting no point beyond the fit of kI and kQ."""
    fit = model.FIT_AMPLITUDE * 1e3
    labels = {"model": "full range", "model_lo": "low-power range"}
    drops = {bench: drop for bench, (_, drop) in points.items()}
    inside = [f"at {point * 1e3:.0f} mV in the {labels[bench]}" for bench, (point, _) in points.items() if point is not None]
    outside = [labels[bench] for bench, (point, _) in points.items() if point is None]

    text = [
        f"The model's third-order coefficients are fitted to DC levels up to {fit:.0f} mV, so the curves end there. At {fit:.0f} mV the model's gain lies "
        f"{drops['model']:.2f} dB below its small-signal value in the full range and {drops['model_lo']:.2f} dB in the "
        "low-power range."
    ]
    if inside:
        text.append(f"The model's 1 dB compression point lies {' and '.join(inside)}, marked in the plot.")
    if outside:
        where = "both ranges" if len(outside) == len(points) else f"the {outside[0]}"
        text.append(f"In {where} the model's 1 dB compression point lies beyond the fit, so it is not given, and these "
                    "runs do not measure compression on the transistors.")
    return " ".join(text)


def document(data, pictures, layout_link):
    run, core_run = data["run"], data["core_run"]
    core, power = data["core"], data["power"]
    tones, qam_result = pictures["tones"], pictures["qam"]
    drive = data["lo_drive"]
    worst_qam = data["qam"]
    corners = ", ".join(describe_corner(corner) for corner in data["corners"])
    tt_power = power["tt"]
    floor_note = ", at the numerical floor of the simulation without mismatch" if tones[2] < NUMERICAL_FLOOR_DBC else ""

    text = [
        "# rawiqmodulator",
        "",
        "rawiqmodulator is a quadrature upconversion modulator for a 2.4 GHz ISM-band transmitter on SKY130 "
        "transistors (sky130A). The I baseband drives a double-balanced Gilbert cell switched by the 0 degree LO, "
        "and the Q baseband a second cell switched by the lagging LO. Both cells feed one resistive load, in which "
        "the lower sidebands add and the upper sidebands cancel, so the image is rejected without a filter. "
        "CML buffers drive the switching quads, source followers drive the PA driver, and a bias mirror fed by a "
        "50 uA reference sets every tail and sink current in one of two ranges. range_hi = 1 selects the full range "
        "(hi) and range_hi = 0 the low-power range (lo). A signed current DAC on each Gilbert cell trims the carrier "
        "that mismatch leaves.",
        "",
        "Every block is drawn: the core iq_core (both Gilbert cells and the summing load), the LO buffer, the "
        "output followers, the bias mirror and the carrier-trim DAC, each by a layout script of its own. Every testbench of the "
        "modulator simulates each block from its extracted layout, with estimates of the wires between the blocks.",
        "",
        "Every figure in this datasheet is tagged with its origin. `extracted` is a testbench of the modulator with "
        "every block from its extracted layout, `schematic` a testbench with the core from its schematic (the "
        "headroom margins, whose device probes need the core's schematic names; the other blocks are extracted), "
        "and `model` a figure of the Python behavioural model, whose parameters are taken from runs of the "
        "extracted modulator.",
        "",
        "## Ports",
        "",
        *data["ports"],
        "",
        "The output must be AC coupled to the PA driver, because its common mode follows vdd and the range current.",
        "",
        "## Specification",
        "",
        f"Every figure in the table is from {run.names()}, which ended in SIGNOFF {data['verdict']}. The corners are "
        f"{corners}. Mismatch rows give the worst of their fixed-seed samples. Sample numbers of different rows are "
        "different draws unless their decks have the same structure. The model's session in the full range has the "
        "structure of tx_hi and draws the same values sample by sample, but `make mc` and benches of other structure "
        "draw other values. The margin is the distance to the nearest limit and is negative where the limit is missed. "
        "Stretch rows are printed and gate nothing.",
        "",
        *spec_table(data),
        "",
    ]
    if any(row.status.startswith("met on the schematic") for row in data["rows"]):
        text += [
            "signoff marks the met rows of this run \"met on the schematic\", because the LO buffers, the followers "
            "and the bias mirror have no layout.",
            "",
        ]
    compared = [row.name for row in data["rows"] if source(data["config"], row.figure).startswith("model against")]
    if compared:
        names = ", ".join(compared[:-1]) + (" and " if len(compared) > 1 else "") + compared[-1]
        text += [
            f"{'The rows' if len(compared) > 1 else 'The row'} {names} "
            f"{'compare' if len(compared) > 1 else 'compares'} the model with the extracted core. The figure is the "
            "absolute difference between the model and the transistors' tone run of the same session, at the same "
            "corner or sample.",
            "",
        ]

    # power
    text += [
        "## Supply power",
        "",
        f"Supply power with signals applied, from the power testbench (`extracted`, {run.names()}).",
        "",
        "| corner | full range (mW) | low-power range (mW) | ratio |",
        "|---|---|---|---|",
    ]
    for corner, figures in power.items():
        text.append(f"| {corner} | {figures['hi_mw']:.1f} | {figures['lo_mw']:.1f} | {figures['lo_ratio']:.3f} |")
    text += [
        "",
        f"At tt the full range draws {tt_power['hi_mw']:.1f} mW and the low-power range {tt_power['lo_mw']:.1f} mW.",
        "",
    ]

    # plots
    text += [
        "## Conversion gain against LO frequency",
        "",
        "![SSB conversion gain against LO frequency](gain_vs_lo.png)",
        "",
        "SSB conversion gain at LO 1.6, 2.0, 2.4 and 2.8 GHz with a 40 MHz tone in both ranges at every corner, "
        f"from the sweep testbenches (`extracted`, {run.names()}).",
        "",
        "## Output spectrum",
        "",
        "![Output spectrum at tt](spectrum_tt.png)",
        "",
        f"Differential output at tt in the full range with the LO at {data['flo'] / 1e9:g} GHz and a "
        f"{data['fbb'] / 1e6:g} MHz tone, as the FFT of the last baseband period of tx_hi. The wanted sideband lies "
        f"at {(data['flo'] - data['fbb']) / 1e9:.2f} GHz, the carrier at {data['flo'] / 1e9:.2f} GHz "
        f"({tones[1]:.0f} dBc) and the image at {(data['flo'] + data['fbb']) / 1e9:.2f} GHz ({tones[2]:.0f} dBc)"
        f"{floor_note} (`extracted`, {run.names()}).",
        "",
        "## Mismatch",
        "",
        "![Sideband and carrier suppression over mismatch samples](mismatch.png)",
        "",
        "Sideband and carrier suppression in both ranges over the fixed-seed mismatch samples at tt, with the "
        f"limit of each row dashed (`extracted`, {run.names()}).",
        "",
        "## Output level, carrier leakage and counter-intermodulation",
        "",
        f"Levels into the {LOAD_OHM / 1e3:g} kohm differential load with a {model.TONE_AMPLITUDE * 1e3:.0f} mV peak "
        f"differential {data['fbb'] / 1e6:g} MHz tone at a {data['flo'] / 1e9:g} GHz LO, from the tone runs tx_hi and "
        "tx_lo and the trim testbench (`extracted`, "
        f"{run.names()}). The wanted output is the lower sideband's power, a peak amplitude V giving V^2 / (2 x "
        f"{LOAD_OHM:g} ohm). C-IM3 is the counter-intermodulation at fLO + 3 fbb, the largest spur of the tone. "
        "Without mismatch the carrier is the drawn layout's own LO feedthrough. The trimmed carrier is the tone run "
        "of the trim testbench at the codes that its search found.",
        "",
        *output_table(data),
        "",
        "## Carrier trim",
        "",
        "Each Gilbert cell has a signed current DAC (trim_dac) that sinks a DC current from one of the cell's two "
        "switch-pair common-source nodes. The switching quad commutates that current to the LO frequency as it does "
        "an offset, so the I cell's DAC moves the carrier along the I LO's phase and the Q cell's along the Q LO's, "
        "and together they cancel a carrier of any phase. The DAC's unit follows the tail current of the range, so "
        "each range has its own codes, and the integrator must write the range's codes together with range_hi.",
        "",
        "| pins | function |",
        "|---|---|",
        "| trim_i0 to trim_i5 | magnitude of the I cell's code, binary, trim_i0 least significant |",
        "| trim_i6 | sign of the I cell's code: 1 sinks from the cell's drain_n, 0 from its drain_p |",
        "| trim_q0 to trim_q6 | the same for the Q cell |",
        "",
        "A signed code c from -63 to +63 sets |c| on bits 0 to 5 and bit 6 for c < 0. The pins are static CMOS "
        "inputs. The DAC alone, from its extracted layout with its drains held at the corner's lowest drain level "
        f"(`extracted`, {data['trim_dac']['run'].names()}, SIGNOFF {data['trim_dac']['verdict']}):",
        "",
        *trim_dac_table(data),
        "",
        "The search runs in one ngspice session of the whole modulator for each corner or mismatch sample: the output "
        "phasor at the LO with both inputs at their common mode at code zero, with each DAC at a probe code, and at "
        "the codes solved from them, once corrected, and then a tone run at the codes found. Each range is searched "
        "on its own. The other range's codes show the carrier when the codes are not changed with range_hi, and the "
        "codes held at -20 C and 85 C show its drift in the same mismatch draw. One code is the carrier step of one "
        "unit, below the wanted sideband. `make trim CORNER=tt SEED=1` runs the same search on the 16 samples of a seed "
        f"and lists the codes and the carrier before and after (`extracted`, {run.names()}):",
        "",
        *trim_table(data),
        "",
        "![Carrier before and after the trim](trim.png)",
        "",
        "Carrier suppression of each mismatch sample at tt before the trim (open) and in the tone run at the codes "
        f"found (filled), in both ranges (`extracted`, {run.names()}).",
        "",
        "The search cancels the carrier with both inputs at their common mode. With a tone applied, the carrier also "
        "holds a part that depends on the signal, which the search does not see, so the tone run's trimmed carrier "
        "differs from the search's own residual by a few dB either way.",
        "",
        "## LO drive and compression",
        "",
        "![Gain against LO amplitude and compression](drive.png)",
        "",
        f"On the left, SSB conversion gain against the LO amplitude per side at {drive['corner']} in the full range, "
        f"from the transistors (`extracted`) and from the model (`model`), both by {drive['run'].names()}. The "
        f"dotted line is the nominal {NOMINAL_LO_AMP * 1e3:.0f} mV per side ({NOMINAL_LO_AMP * 4e3:.0f} mVpp differential). On the right, SSB gain of the model "
        "against the tone amplitude with the tt parameters of both ranges (`model`, computed by `make datasheet` "
        f"from the parameters of {run.names()}). The dotted line is the {model.TONE_AMPLITUDE * 1e3:.0f} mV operating "
        f"level. {compression_text(pictures['compression'])}",
        "",
        "## Behavioural model",
        "",
        "The model gives the output envelope as y = G [(1 + e) I' (1 - kI I'^2) + j exp(-j phi) Q' (1 - kQ Q'^2) + dI + j dQ] + n "
        "with the trim DACs at zero, where I' and Q' are the baseband inputs through one real pole each, pI and pQ, "
        "the cells' own paths ahead of their switches. Its parameters are taken at each corner from one session of the whole modulator with the "
        f"extracted core, by the benches model (full range) and model_lo (low-power range) (`model`, {run.names()}). "
        "The output noise density is an estimate from .noise with the switches held in each of their four states, "
        "averaged in power.",
        "",
        "dI and dQ are the carrier referred to the input. They are read at the LO frequency with both inputs at their "
        "common mode, so they hold the input offsets and the LO feedthrough together. Without mismatch, as in the "
        "table, they come from the drawn core's LO feedthrough through its wiring. The complex third-order coefficients "
        f"kI and kQ of each cell on its own input are fitted to DC levels up to {model.FIT_AMPLITUDE * 1e3:.0f} mV. The pole is an empirical single-pole fit of "
        f"the gain against LO frequency and is valid only from {model.FIT_LOS[0] / 1e9:g} to "
        f"{model.FIT_LOS[1] / 1e9:g} GHz. pI and pQ are fitted to each path's phase at "
        f"{model.TONE_FREQUENCY / 1e6:.0f} MHz in AC runs with the switches held, both referred to the I pins, "
        "and are none in a parameter record made before they were measured.",
        "",
        *params_table(data),
        "",
        "The model's SSB conversion gain against the extracted core's tone run in the same session, at 2.4 GHz and, "
        f"moved along the model's pole, at the other LO frequencies of the model_sweep testbench (`model` against "
        f"`extracted`, {run.names()}). The pole is fitted at {model.FIT_LOS[0] / 1e9:g}, 2.4 and "
        f"{model.FIT_LOS[1] / 1e9:g} GHz, so only a frequency between those is a prediction.",
        "",
        *agreement_table(data),
        "",
        "## 16-QAM",
        "",
        "![16-QAM constellation and output spectrum of the model](qam16.png)",
        "",
        f"16-QAM at 40 MBd with a root-raised-cosine roll-off of {qam.ROLL_OFF:g}, played through the model with the "
        f"parameters of {worst_qam['where']}, the worst of the {worst_qam['count']} samples of the evm row. The "
        f"constellation of the {qam.SYMBOLS} symbol record, with gain and carrier fitted out, gives an EVM of "
        f"{qam_result.evm_pct:.2f} %, against {worst_qam['run_evm']:.2f} % in the run. The spectrum is a Welch "
        f"estimate over {LONG_RECORD} symbols and includes the model's output noise, which is an estimate from "
        ".noise with the switches held, averaged (`model`, computed by `make datasheet` from the parameters of "
        f"{run.names()}).",
        "",
        "## Layout",
        "",
        "| figure | value | source |",
        "|---|---|---|",
        f"| area of iq_core | {core['area']:,.0f} um2 | `extracted`, {core_run.names()} |",
        f"| DRC | {core['drc'][0]}, {core['drc'][1]} | `extracted`, {core_run.names()} |",
        f"| LVS | {core['lvs'][0]}, {core['lvs'][1]} | `extracted`, {core_run.names()} |",
    ]
    for name, corner, value, unit, minimum, maximum in core["rows"]:
        limit = " and ".join(part for part in (
            f"at least {number(minimum)}" if minimum is not None else "",
            f"at most {number(maximum)}" if maximum is not None else "",
        ) if part)
        met = (minimum is None or value >= minimum) and (maximum is None or value <= maximum)
        text.append(
            f"| {name} at {corner} ({limit} {unit}) | {number(value)} {unit}, {'met' if met else 'missed'} | "
            f"`extracted`, core bench, {core_run.names()} |"
        )
    text += [
        "",
        "| cell | area | source |",
        "|---|---|---|",
        f"| iq_core | {core['area']:,.0f} um2 | `extracted`, {core_run.names()} |",
        *(f"| {block['cell']} | {block['area']:,.0f} um2 | `extracted`, {block['run'].names()}, "
          f"SIGNOFF {block['verdict']} |" for block in data["blocks"]),
        "",
        f"![iq_core as drawn]({layout_link})",
        "",
        "The picture is rendered from the drawn GDS by layout/render.py (`make doc/iq_core_layout.png`). The I cell "
        "lies on the left, the Q cell, its mirror image, on the right, and the summing load resistors on the centre "
        "line.",
        "",
    ]
    return "\n".join(text)


def build(root, out):
    data = load(root)
    pictures = {}
    files = {"gain_vs_lo.png": plot_gain_vs_lo(data)}
    files["spectrum_tt.png"], pictures["tones"] = plot_spectrum(data)
    files["mismatch.png"] = plot_mismatch(data)
    files["drive.png"], pictures["compression"] = plot_drive(data)
    files["qam16.png"], pictures["qam"] = plot_qam(data)
    files["trim.png"] = plot_trim(data)
    layout_link = os.path.relpath(Path(root) / LAYOUT_PICTURE, out)
    files["datasheet.md"] = document(data, pictures, layout_link).encode()

    # nothing is written until every part is built
    out.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        temporary = out / f".{name}.tmp"
        temporary.write_bytes(content)
        os.replace(temporary, out / name)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description=__doc__)
    parser.add_argument("--root", type=Path, default=PROJECT, help="project root holding build/ (default: this project)")
    parser.add_argument("--out", type=Path, help="folder for datasheet.md and its plots (default: ROOT/doc)")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    out = (args.out or root / "doc").resolve()
    try:
        files = build(root, out)
    except DatasheetError as err:
        print(f"{parser.prog}: error: {err}", file=sys.stderr)
        return 1
    for name, content in files.items():
        print(f"{out / name} ({len(content) // 1024} KB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
