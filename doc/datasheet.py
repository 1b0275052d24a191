import argparse
import csv
import datetime
import io
import json
import math
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ac  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.rawfile import read_vectors, real_vector  # noqa: E402
from model.fit import GAIN_LAW, gain_law  # noqa: E402

TEMPLATE = ROOT / "doc" / "datasheet.in.md"
OUTPUT_NAME = "datasheet.md"
FIGURES_NAME = "datasheet"
LAYOUT = ROOT / "doc" / "tia_pair_layout.png"
PENDING = ROOT / "signoff" / "pending"
GAIN_STEP = ROOT / "doc" / "gain_step.md"
LEVELS = ROOT / "doc" / "levels.md"

CONFIGURATIONS = {
    "malift": "signoff/malift.toml",
    "crossings": "signoff/crossings.toml",
    "tia_pair": "signoff/tia_pair.toml",
}

CHAIN = "transistors, extracted TIA in the chain"
SOURCES = {"malift": CHAIN, "crossings": CHAIN, "tia_pair": "extracted TIA alone"}
ROW_SOURCES = {("malift", "model_agreement"): "model against transistors", ("malift", "sndr"): "model"}

CPD = 0.4e-12
CPD_HIGH = 1e-12
MIDBAND = 100e6               # Hz, as measure ac
MIDDLE = (0.1, 0.9)           # middle 80% of the pin range, as a fraction of vdd
SOURCE_RESISTANCE = 10e3      # Ohm, the gain pin's source in benches/signal.inc
SIZE = (6.0, 4.0)             # inches, at DPI
DPI = 100
COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
GAIN_LINES = {0: "--", 1: "-"}
GAIN_MARKERS = {0: "o", 1: "s"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

Value = namedtuple("Value", "where corner conditions value")


class DatasheetError(Exception):
    pass


# INPUTS
def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def need_file(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    return Path(path)


def load_toml(path):
    try:
        with open(need_file(path), "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def load_config(name, chain=()):
    """A sign-off configuration with the file it includes, whose tables come first."""
    if name in chain:
        raise DatasheetError(f"{name} includes itself through {' and '.join(chain)}")
    data = load_toml(ROOT / name)
    included = data.pop("include", None)
    if included is None:
        return data
    if not isinstance(included, str):
        raise DatasheetError(f"{name}: include is not a file name")
    merged = load_config(included, chain + (name,))
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def parse_where(where, origin):
    words = where.split()
    if not words:
        raise DatasheetError(f"{origin}: empty condition")
    conditions = {}
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise DatasheetError(f"{origin}: no sample number in {where!r}")
            conditions["sample"] = int(number)
            continue
        key, equals, text = word.partition("=")
        try:
            if not equals:
                raise ValueError
            conditions[key] = float(text)
        except ValueError:
            raise DatasheetError(f"{origin}: cannot read {word!r} in {where!r}") from None
    return words[0], conditions


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def read_pending(path):
    listed = set()
    for number, line in enumerate(need_file(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        item = line.split()[0]
        parts = item.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            listed.add((parts[0], parts[2]))
        elif len(parts) != 1:
            raise DatasheetError(f"{shown(path)} line {number}: cannot read item {item!r}")
    return listed


def finite_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is not finite")
    return value


def read_csv(path, columns):
    """Numeric columns of a CSV file, each as an array."""
    with open(need_file(path), newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or any(column not in header for column in columns):
            raise DatasheetError(f"{shown(path)}: header {header} lacks one of {', '.join(columns)}")
        table = {column: [] for column in columns}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise DatasheetError(f"{shown(path)} line {number}: {len(fields)} fields, header has {len(header)}")
            for column in columns:
                table[column].append(finite_number(fields[header.index(column)], f"{shown(path)} line {number}: {column}"))
    if not table[columns[0]]:
        raise DatasheetError(f"{shown(path)}: no data lines")
    return {column: np.array(values) for column, values in table.items()}


def read_zt(directory, file_name="ac.raw"):
    vectors = read_vectors(directory, file_name, ("frequency", "v(outp)", "v(outn)"))
    frequency = real_vector(vectors, "frequency", file_name)
    return frequency, np.abs(vectors["v(outp)"] - vectors["v(outn)"])


class Run:
    """One sign-off configuration: its limits, its values.csv and its report."""

    def __init__(self, runs, name, limits):
        self.name = name
        self.folder = Path(runs) / name
        self.spec = self.folder / "spec"
        data = load_config(limits)
        self.corner_tables = {corner["name"]: corner for corner in data.get("corner", [])}
        self.corners = list(self.corner_tables)
        self.rows = {}
        for spec in data.get("spec", []):
            for key in ("name", "about", "unit"):
                if key not in spec:
                    raise DatasheetError(f"{limits}: a [[spec]] entry has no {key}")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{limits}: row {spec['name']} has neither min nor max")
            self.rows[spec["name"]] = spec
        if not self.corners or not self.rows:
            raise DatasheetError(f"{limits}: no [[corner]] or no [[spec]] entries")
        self.values = self.read_values(self.spec / "values.csv")

        report = self.folder / "report.json"
        try:
            self.report = json.loads(need_file(report).read_text())
            self.verdict = str(self.report["verdict"])
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{shown(report)}: no verdict") from None
        self.date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()

    def read_values(self, path):
        values = {}
        with open(need_file(path), newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != VALUES_HEADER:
                raise DatasheetError(f"{shown(path)}: header is not {','.join(VALUES_HEADER)}")
            for number, fields in enumerate(reader, start=2):
                if not fields:
                    continue
                origin = f"{shown(path)} line {number}"
                if len(fields) != len(VALUES_HEADER):
                    raise DatasheetError(f"{origin}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
                row, where, text, unit, _ = fields
                if row not in self.rows:
                    raise DatasheetError(f"{origin}: row {row} has no [[spec]] entry in {CONFIGURATIONS[self.name]}")
                if unit != self.rows[row]["unit"]:
                    raise DatasheetError(f"{origin}: unit {unit}, the limits give {self.rows[row]['unit']}")
                try:
                    value = float(text)
                except ValueError:
                    raise DatasheetError(f"{origin}: value {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{origin}: value is not finite")
                corner, conditions = parse_where(where, origin)
                if corner not in self.corners:
                    raise DatasheetError(f"{origin}: corner {corner} is not a corner of {self.name}")
                values.setdefault(row, []).append(Value(where, corner, conditions, value))

        for row, spec in self.rows.items():
            if row not in values:
                raise DatasheetError(f"row {row} of {self.name} is missing from {shown(path)}")
            found = {value.corner for value in values[row]}
            for corner in spec.get("corners", self.corners):
                if corner not in found:
                    raise DatasheetError(f"row {row} of {self.name} has no value at {corner} in {shown(path)}")
        return values

    def vdd(self, corner):
        try:
            return float(self.corner_tables[corner]["vdd"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{CONFIGURATIONS[self.name]}: corner {corner} has no vdd") from None

    def row_corners(self, row):
        found = {value.corner for value in self.values[row]}
        return [corner for corner in self.corners if corner in found]

    def check(self, name):
        """Status and text of one check of the report, such as drc or lvs."""
        try:
            check = self.report["checks"][name]
            texts = "; ".join(item["text"] for item in check["items"])
            return check["status"], texts
        except (KeyError, TypeError):
            raise DatasheetError(f"{shown(self.folder / 'report.json')}: no {name} check") from None


# BAND RUNS
Band = namedtuple("Band", "corners pins zt f_high peaking peaking_1pf")


def pin_values(run, row, cpd):
    """{corner: {pin as a fraction of vdd: Value}} of one row at one photodiode capacitance."""
    found = {}
    for value in run.values[row]:
        if not math.isclose(value.conditions.get("cpd", 0.0), cpd, rel_tol=1e-6):
            continue
        if "gain" not in value.conditions:
            raise DatasheetError(f"row {row} of {run.name}: no gain in {value.where!r}")
        found.setdefault(value.corner, {})[value.conditions["gain"]] = value
    if not found:
        raise DatasheetError(f"row {row} of {run.name} has no value at {cpd * 1e12:g} pF")
    return found


def read_band(run):
    """The band bench's runs at every corner: midband transimpedance from ac.raw, the rest from values.csv."""
    high = pin_values(run, "passband_high_pins", CPD)
    peaking = pin_values(run, "peaking_pins", CPD)
    peaking_1pf = pin_values(run, "peaking_pins_1pf", CPD_HIGH)
    corners = [corner for corner in run.corners if corner in high]
    pins = sorted({pin for table in (high, peaking) for corner in corners for pin in table.get(corner, {})})
    for corner in corners:
        for row, table in (("passband_high_pins", high), ("peaking_pins", peaking)):
            missing = [pin for pin in pins if pin not in table.get(corner, {})]
            if missing:
                raise DatasheetError(f"row {row} of {run.name} has no value at {corner} with 0.4 pF and gain "
                                     f"{', '.join(f'{pin:g}' for pin in missing)}")
        if corner not in peaking_1pf:
            raise DatasheetError(f"row peaking_pins_1pf of {run.name} has no value at {corner}")
    if len(pins) < 3 or pins[0] != 0.0 or pins[-1] != 1.0:
        raise DatasheetError(f"row passband_high_pins of {run.name} does not span the pin from 0 to vdd")

    zt = {}
    for corner in corners:
        levels = []
        for pin in pins:
            where = high[corner][pin].where
            try:
                frequency, magnitude = read_zt(run.spec / "band" / folder_name(where))
                levels.append(ac.figures(frequency, magnitude, MIDBAND)["zt_dbohm"])
            except MeasureError as error:
                raise DatasheetError(f"band run {where} of {run.name}: {error}") from None
        zt[corner] = np.array(levels)
    return Band(corners, np.array(pins), zt,
                {corner: np.array([high[corner][pin].value for pin in pins]) for corner in corners},
                {corner: np.array([peaking[corner][pin].value for pin in pins]) for corner in corners},
                {corner: {pin: value.value for pin, value in peaking_1pf[corner].items()} for corner in corners})


def steepest(pins, zt, vdd):
    """Largest slope of the law in dB/V between adjacent pins that reach into the middle of the range."""
    best = None
    for index in range(len(pins) - 1):
        low, high = pins[index], pins[index + 1]
        if high <= MIDDLE[0] or low >= MIDDLE[1]:
            continue
        slope = (zt[index + 1] - zt[index]) / ((high - low) * vdd)
        if best is None or abs(slope) > abs(best[0]):
            best = (slope, low, high)
    return best


def widest_spread(band):
    """The pin where the corners' transimpedance differs most: (spread, pin, highest corner, lowest corner)."""
    best = None
    for index, pin in enumerate(band.pins):
        levels = {corner: band.zt[corner][index] for corner in band.corners}
        top = max(levels, key=levels.get)
        bottom = min(levels, key=levels.get)
        spread = levels[top] - levels[bottom]
        if best is None or spread > best[0]:
            best = (spread, pin, top, bottom)
    return best


# MODEL BENCH
def model_folders(run):
    """The model bench's folder at each corner of row sndr."""
    corners = run.row_corners("sndr")
    return corners, {corner: run.spec / "model" / corner for corner in corners}


def read_fit(folder):
    path = need_file(folder / "fit.json")
    try:
        fitted = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if not isinstance(fitted, dict) or not isinstance(fitted.get("params"), dict):
        raise DatasheetError(f"{shown(path)}: no params")
    return path, fitted


def fit_number(path, params, name):
    try:
        value = float(params[name])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{shown(path)}: no parameter {name}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}: parameter {name} is not finite")
    return value


def operating_levels(run):
    """{corner: (vin, vcm)} of the model bench's transistor run at maximum gain in the dark."""
    corners, folders = model_folders(run)
    levels = {}
    for corner in corners:
        path, fitted = read_fit(folders[corner])
        levels[corner] = tuple(fit_number(path, fitted["params"], name) for name in ("vin", "vcm"))
    return levels


# NOTES OF MAKE GAIN_STEP AND MAKE LEVELS
def markdown_tables(path):
    """{section heading: [table as a list of {column: cell}]} of a Markdown note."""
    sections, heading, table = {}, "", None
    for line in need_file(path).read_text().splitlines():
        text = line.strip()
        if text.startswith("#"):
            heading, table = text.lstrip("#").strip(), None
            continue
        if not text.startswith("|"):
            table = None
            continue
        cells = [cell.strip() for cell in text.strip("|").split("|")]
        if table is None:
            table = {"header": cells, "rows": []}
            sections.setdefault(heading, []).append(table)
        elif all(set(cell) <= set("-: ") and cell for cell in cells):
            continue
        elif len(cells) != len(table["header"]):
            raise DatasheetError(f"{shown(path)}: a line of section {heading!r} has {len(cells)} cells, "
                                 f"its header {len(table['header'])}")
        else:
            table["rows"].append(dict(zip(table["header"], cells)))
    return sections


def note_table(path, sections, heading, columns):
    for table in sections.get(heading, []):
        if all(column in table["header"] for column in columns):
            return table["rows"]
    raise DatasheetError(f"{shown(path)} has no table under {heading!r} with the columns {', '.join(columns)}")


def cell_number(path, row, column):
    """A table cell as a number, or None when the note left it empty."""
    text = row[column]
    if not text:
        return None
    return finite_number(text, f"{shown(path)}: {column}")


PinCurrent = namedtuple("PinCurrent", "corner vdd at_zero at_half at_vdd")
Step = namedtuple("Step", "corner step zt_before zt_after zt_settle departure level_settle status")
GainStep = namedtuple("GainStep", "path date currents steps")

PIN_COLUMNS = ("Corner", "vdd (V)", "At 0 V (nA)", "At vdd/2 (nA)", "At vdd (nA)")
STEP_COLUMNS = ("Corner", "Step", "Transimpedance before (dBOhm)", "Transimpedance after (dBOhm)",
                "Settles to 0.5 dB (us)", "Largest departure (mV)", "Settles to 5 mV (us)", "Status")


def settled_steps(steps):
    return [step for step in steps
            if step.status == "settled" and None not in (step.zt_settle, step.level_settle)]


def read_gain_step(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing; run make gain_step")
    sections = markdown_tables(path)
    currents = []
    for row in note_table(path, sections, "Pin current", PIN_COLUMNS):
        numbers = [cell_number(path, row, column) for column in PIN_COLUMNS[1:]]
        if any(number is None for number in numbers):
            raise DatasheetError(f"{shown(path)}: no pin current at {row['Corner']}; run make gain_step")
        currents.append(PinCurrent(row["Corner"], *numbers))
    steps = [Step(row["Corner"], row["Step"], *(cell_number(path, row, column) for column in STEP_COLUMNS[2:-1]),
                  row["Status"])
             for row in note_table(path, sections, "Settling after a pin step", STEP_COLUMNS)]
    if not currents or not steps:
        raise DatasheetError(f"{shown(path)} has no pin current or no pin step; run make gain_step")
    if not settled_steps(steps):
        raise DatasheetError(f"{shown(path)}: no pin step settled")
    made = re.search(r"made these figures on (\d{4}-\d{2}-\d{2})", path.read_text())
    return GainStep(path, made.group(1) if made else None, currents, steps)


Level = namedtuple("Level", "input_uapp pin_v hd3 hd2 sndr status")
LEVEL_COLUMNS = ("Input (uApp)", "Pin (V)", "HD3 (dBc)", "HD2 (dBc)", "SNDR (dB)", "Status")


def read_levels(path, corners):
    """{corner: [Level]} from the note of make levels, one section per corner."""
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing; run make levels")
    sections = markdown_tables(path)
    levels = {}
    for corner in corners:
        if corner not in sections:
            raise DatasheetError(f"{shown(path)} has no section for corner {corner}; run make levels")
        rows = note_table(path, sections, corner, LEVEL_COLUMNS)
        if not rows:
            raise DatasheetError(f"{shown(path)}: the table of {corner} is empty")
        levels[corner] = []
        for row in rows:
            numbers = [cell_number(path, row, column) for column in LEVEL_COLUMNS[:-1]]
            if numbers[0] is None:
                raise DatasheetError(f"{shown(path)}: a line of {corner} has no input level")
            levels[corner].append(Level(*numbers, row["Status"]))
    return levels


def model_sndr(run):
    """{corner: {input in uApp: SNDR in dB}} of the Verilog-A model."""
    corners, folders = model_folders(run)
    found = {}
    for corner in corners:
        table = read_csv(folders[corner] / "sndr.csv", ("input_uapp", "sndr_db"))
        found[corner] = dict(zip(table["input_uapp"].tolist(), table["sndr_db"].tolist()))
    return found


def level_at(table, level):
    return next((value for key, value in table.items() if math.isclose(key, level, rel_tol=1e-6)), None)


# RESULTS TABLES
def formatted(value):
    return f"{value:.4g}"


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def margin_of(spec, value):
    """Distance to the nearer limit, positive when met."""
    margins = []
    if "max" in spec:
        margins.append(float(spec["max"]) - value)
    if "min" in spec:
        margins.append(value - float(spec["min"]))
    return min(margins)


def limit_text(spec):
    unit = spec["unit"]
    if "min" in spec and "max" in spec:
        return f"{formatted(spec['min'])} to {formatted(spec['max'])} {unit}"
    if "max" in spec:
        return f"at most {formatted(spec['max'])} {unit}"
    return f"at least {formatted(spec['min'])} {unit}"


def table_line(run, spec, pending):
    row = spec["name"]
    values = run.values[row]
    worst = min(values, key=lambda value: margin_of(spec, value.value))
    margin = margin_of(spec, worst.value)

    typical = [value for value in values if value.corner == "tt"]
    if not typical:
        typical_text = "not run at tt"
    elif len(typical) == 1:
        typical_text = f"{formatted(typical[0].value)} {spec['unit']}"
    else:
        pick = min(typical, key=lambda value: margin_of(spec, value.value))
        which = "worse" if len(typical) == 2 else "worst"
        condition = pick.where.split(None, 1)[1] if " " in pick.where else "tt"
        typical_text = f"{formatted(pick.value)} {spec['unit']} ({which} of {len(typical)}, {condition})"

    if margin >= 0.0:
        status = "met"
    elif (run.name, row) in pending:
        status = "unmet, listed"
    else:
        status = "unmet"
    if spec.get("stretch"):
        status += " (stretch)"

    source = ROW_SOURCES.get((run.name, row), SOURCES[run.name])
    cells = (spec["about"], limit_text(spec), typical_text, f"{formatted(worst.value)} {spec['unit']}", worst.where,
             f"{margin:+.3g} {spec['unit']}", status, source, f"{run.name}: {', '.join(run.row_corners(row))}")
    return "| " + " | ".join(cells) + " |"


def corner_line(run, spec):
    """The row's worst figure at each corner, over its conditions and samples there."""
    cells = [spec["name"], limit_text(spec)]
    for corner in run.corners:
        here = [value.value for value in run.values[spec["name"]] if value.corner == corner]
        cells.append(formatted(min(here, key=lambda value: margin_of(spec, value))) if here else "not run")
    return "| " + " | ".join(cells) + " |"


def results_table(run, pending):
    lines = [f"Sign-off run {run.name} of {run.date} at {words(run.corners)}, verdict {run.verdict}.", "",
             "| Row | Limit | Typical (tt) | Worst | Where | Margin | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [table_line(run, spec, pending) for spec in run.rows.values()]
    lines += ["", f"Worst figure of each row at each corner of sign-off run {run.name}, in the row's unit:", "",
              "| Row | Limit | " + " | ".join(run.corners) + " |",
              "|---|---|" + "---|" * len(run.corners)]
    lines += [corner_line(run, spec) for spec in run.rows.values()]
    return "\n".join(lines)


# TEXT BLOCKS
def number(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def span(values):
    low, high = f"{min(values):.2f}", f"{max(values):.2f}"
    return f"{low} V" if low == high else f"{low} to {high} V"


def gain_step_name(gain_step):
    when = f" of {gain_step.date}" if gain_step.date else ""
    return f"`make gain_step`{when} ({shown(gain_step.path)})"


def pins_block(run, gain_step):
    levels = operating_levels(run)
    corners = list(levels)
    vin = [levels[corner][0] for corner in corners]
    vcm = [levels[corner][1] for corner in corners]
    typical = f" ({levels['tt'][1]:.2f} V at tt)" if "tt" in levels else ""
    supplies = [run.vdd(corner) for corner in run.corners]

    drawn = words(f"{current.at_vdd:.0f} nA at {current.corner} ({current.vdd:g} V over "
                  f"{current.vdd / current.at_vdd * 1e3:.2f} MOhm)" for current in gain_step.currents)
    idle = max(abs(current.at_zero) for current in gain_step.currents)
    drop = max(current.at_vdd for current in gain_step.currents) * 1e-9 * SOURCE_RESISTANCE * 1e3
    lines = [
        "| Pin | Direction | Description |",
        "|---|---|---|",
        f"| iin | input | Photodiode anode. The photocurrent flows into the pin, which sits at {span(vin)}. |",
        f"| vgain | analog input | Gain control, driven through {SOURCE_RESISTANCE / 1e3:g} kOhm. The gain controller "
        "reads the pin as a fraction of vdd, from 0 for minimum gain to 1 for maximum gain, through an rhigh "
        f"divider to vss. With the pin at vdd it draws {drawn}, which drops at most {drop:.1f} mV across the "
        f"source. At 0 V the pin current is at most {idle:.2g} nA either way. |",
        "| ibias | input | 50 uA sourced into the pin. |",
        "| outp, outn | output | Differential output into 200 fF. The ADC sees a common mode of "
        f"{span(vcm)} over the locked corners{typical}. |",
        f"| vdd, vss | supply | {span(supplies)}, ground. |",
        "",
        f"The levels of iin, outp and outn are the operating points at maximum gain in the dark from the model bench "
        f"of sign-off run {run.name} at {words(corners)}, kept as vin and vcm in the model cards below. The current "
        f"of vgain comes from {gain_step_name(gain_step)}.",
    ]
    return "\n".join(lines)


PASSIVES = ("res", "cap", "hbt")


def corner_row(run, corner):
    table = run.corner_tables[corner]
    passives = [str(table.get(name, "typ")) for name in PASSIVES]
    idark = table.get("params", {}).get("idark")
    dark = "" if idark is None else f"{float(idark) * 1e9:g} nA"
    cells = (corner, str(table.get("process", "")), f"{run.vdd(corner):g}", f"{table.get('temp', '')}",
             *passives, dark, run.name)
    return "| " + " | ".join(cells) + " |"


def corners_block(runs):
    malift, crossings = runs["malift"], runs["crossings"]
    lines = ["| Corner | Transistors | vdd (V) | Temperature (C) | Resistors | Capacitors | HBT | Dark current "
             "| Sign-off run |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [corner_row(malift, corner) for corner in malift.corners]
    lines += [corner_row(crossings, corner) for corner in crossings.corners]
    lines += ["", f"The locked corners are those of sign-off run {malift.name}: {words(malift.corners)}. Sign-off run "
              f"{crossings.name} holds {len(crossings.corners)} crossings, a selection of the combinations of the ranges "
              f"that no locked corner covers, not all of them: {words(crossings.corners)}. The passives take the "
              "kit's typical (typ), worst-case speed (wcs) and best-case speed (bcs) corners."]
    return "\n".join(lines)


def band_tables(run, band):
    header = "| vgain / vdd | " + " | ".join(band.corners) + " |"
    rule = "|---|" + "---|" * len(band.corners)
    lines = [f"Midband transimpedance (dBOhm) at 100 MHz with 0.4 pF, from the band bench of sign-off run "
             f"{run.name}:", "", header, rule]
    for index, pin in enumerate(band.pins):
        lines.append(f"| {pin:g} | " + " | ".join(f"{band.zt[corner][index]:.2f}" for corner in band.corners) + " |")

    lines += ["", f"Upper -3 dB corner (GHz) and peaking over the whole response (dB) with 0.4 pF, rows "
              f"passband_high_pins and peaking_pins of sign-off run {run.name}:", "", header, rule]
    for index, pin in enumerate(band.pins):
        lines.append(f"| {pin:g} | " + " | ".join(
            f"{band.f_high[corner][index]:.3f} GHz, {band.peaking[corner][index]:.2f} dB" for corner in band.corners)
            + " |")

    pins_1pf = sorted({pin for corner in band.corners for pin in band.peaking_1pf[corner]})
    lines += ["", f"Peaking over the whole response (dB) with 1 pF, row peaking_pins_1pf of sign-off run {run.name}:",
              "", header, rule]
    for pin in pins_1pf:
        cells = []
        for corner in band.corners:
            value = level_at(band.peaking_1pf[corner], pin)
            cells.append("not run" if value is None else f"{value:.2f}")
        lines.append(f"| {pin:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def band_text(run, band):
    slopes = []
    for corner in band.corners:
        found = steepest(band.pins, band.zt[corner], run.vdd(corner))
        if found is None:
            raise DatasheetError(f"the band runs of {run.name} have no pins between {MIDDLE[0]:g} and "
                                 f"{MIDDLE[1]:g} vdd")
        slope, low, high = found
        slopes.append((corner, slope, low, high))
    steepest_corner = max(slopes, key=lambda item: abs(item[1]))
    spread, pin, top, bottom = widest_spread(band)
    index = list(band.pins).index(pin)
    parts = [f"{slope:.0f} dB/V at {corner} ({low:g} to {high:g} vdd)" for corner, slope, low, high in slopes]
    return " ".join((
        f"We take the slope of the law between adjacent pins of the transimpedance table, on every step that "
        f"reaches into the middle 80% of the pin range ({MIDDLE[0]:g} to {MIDDLE[1]:g} vdd). The steepest step is "
        f"{words(parts)}, so noise on vgain's source turns into gain modulation at up to "
        f"{abs(steepest_corner[1]):.0f} dB/V.",
        f"At one fraction of vdd the corners differ by at most {spread:.2f} dB, at {pin:g} vdd, where {top} gives "
        f"{band.zt[top][index]:.2f} dBOhm and {bottom} {band.zt[bottom][index]:.2f} dBOhm.",
        f"Both figures come from the band bench of sign-off run {run.name}."))


def levels_block(run, levels, levels_path):
    model = model_sndr(run)
    lines = ["| Corner | Input (uApp) | Pin (V) | HD3 (dBc) | HD2 (dBc) | SNDR, transistors (dB) | SNDR, model (dB) "
             "| Transistor run |",
             "|---|---|---|---|---|---|---|---|"]

    for corner, rows in levels.items():
        if corner not in model:
            raise DatasheetError(f"the model bench of sign-off run {run.name} has no SNDR at {corner}")
        for level in rows:
            sndr = level_at(model[corner], level.input_uapp)
            if sndr is None:
                raise DatasheetError(f"{shown(model_folders(run)[1][corner] / 'sndr.csv')} has no SNDR at "
                                     f"{level.input_uapp:g} uApp, which {shown(levels_path)} has")
            lines.append(f"| {corner} | {level.input_uapp:g} | {number(level.pin_v, 3)} | {number(level.hd3, 2)} "
                         f"| {number(level.hd2, 2)} | {number(level.sndr, 2)} | {sndr:.2f} | {level.status} |")

    done = [(corner, level) for corner, rows in levels.items() for level in rows
            if None not in (level.hd3, level.hd2, level.sndr)]
    if not done:
        raise DatasheetError(f"{shown(levels_path)} has no complete transistor run")
    hd3 = max(done, key=lambda item: item[1].hd3)
    hd2 = max(done, key=lambda item: item[1].hd2)
    least = min(done, key=lambda item: item[1].sndr)
    least_model = min(((corner, level, value) for corner, table in model.items() if corner in levels
                       for level, value in table.items()), key=lambda item: item[2])
    count = sum(len(rows) for rows in levels.values())
    limit = float(run.rows["sndr"]["min"])
    lines += [
        "",
        f"HD3, HD2 and the first SNDR column come from the transistors, with the extracted TIA in the chain, in "
        f"`make levels` ({shown(levels_path)}, from the hd3_level runs in build/levels). The last SNDR column comes "
        f"from the Verilog-A model in the model bench of sign-off run {run.name}. {len(done)} of {count} transistor "
        f"runs gave figures. On the transistors the worst HD3 is {hd3[1].hd3:.2f} dBc ({hd3[0]}, "
        f"{hd3[1].input_uapp:g} uApp), the worst HD2 {hd2[1].hd2:.2f} dBc ({hd2[0]}, {hd2[1].input_uapp:g} uApp) "
        f"and the least SNDR {least[1].sndr:.2f} dB ({least[0]}, {least[1].input_uapp:g} uApp). The model's least "
        f"SNDR is {least_model[2]:.2f} dB ({least_model[0]}, {least_model[1]:g} uApp). The sndr row holds the model "
        f"to at least {formatted(limit)} dB, and no row judges the transistors' SNDR or HD2.",
    ]
    return "\n".join(lines)


def gain_step_block(gain_step):
    lines = ["| Corner | vdd (V) | At 0 V (nA) | At vdd/2 (nA) | At vdd (nA) | vdd over the current (MOhm) |",
             "|---|---|---|---|---|---|"]
    for current in gain_step.currents:
        lines.append(f"| {current.corner} | {current.vdd:g} | {current.at_zero:.3f} | {current.at_half:.1f} "
                     f"| {current.at_vdd:.1f} | {current.vdd / current.at_vdd * 1e3:.2f} |")

    lines += ["", "| Corner | Step | Transimpedance before (dBOhm) | Transimpedance after (dBOhm) "
              "| Settles to 0.5 dB (us) | Largest level departure (mV) | Level settles to 5 mV (us) | Status |",
              "|---|---|---|---|---|---|---|---|"]
    for step in gain_step.steps:
        lines.append(f"| {step.corner} | {step.step} | {number(step.zt_before, 2)} | {number(step.zt_after, 2)} "
                     f"| {number(step.zt_settle, 3)} | {number(step.departure, 2)} | {number(step.level_settle, 2)} "
                     f"| {step.status} |")

    settled = settled_steps(gain_step.steps)
    zt = max(settled, key=lambda step: step.zt_settle)
    level = max(settled, key=lambda step: step.level_settle)
    lines += ["", f"Both tables come from {gain_step_name(gain_step)}, on the whole chain with the extracted TIA "
              f"and 0.4 pF. The transimpedance settles within 0.5 dB in at most {zt.zt_settle:.3f} us ({zt.corner}, "
              f"{zt.step}), and the output level within 5 mV in at most {level.level_settle:.2f} us ({level.corner}, "
              f"{level.step})."]
    unsettled = len(gain_step.steps) - len(settled)
    if unsettled:
        lines[-1] += f" {unsettled} of {len(gain_step.steps)} steps gave no settling figure."
    return "\n".join(lines)


# FIGURES
def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.grid(True, which="major", alpha=0.3)
    return figure, axes


def save(figure, path):
    # a 128-colour palette cuts a plot to about a third of its full-colour size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=128).save(path, optimize=True)


def color(corner):
    return COLORS.get(corner, "tab:purple")


def gain_of(value, origin):
    if "gain" not in value.conditions:
        raise DatasheetError(f"{origin}: no gain in {value.where!r}")
    gain = value.conditions["gain"]
    if gain not in GAIN_LINES:
        raise DatasheetError(f"{origin}: gain {gain:g} is not a gain extreme")
    return int(gain)


def at_cpd(values):
    return [value for value in values if math.isclose(value.conditions.get("cpd", 0.0), CPD, rel_tol=1e-6)]


def transimpedance_figure(run):
    passband = at_cpd(run.values["passband_high"])
    if not passband:
        raise DatasheetError(f"row passband_high of {run.name} has no value at 0.4 pF")
    worst_corner = min(passband, key=lambda value: value.value).corner
    corners = ["tt"] if worst_corner == "tt" else ["tt", worst_corner]

    figure, axes = new_figure()
    for corner in corners:
        runs = [value for value in passband if value.corner == corner]
        gains = sorted(gain_of(value, "passband_high") for value in runs)
        if gains != [0, 1]:
            raise DatasheetError(f"row passband_high of {run.name} at {corner} lacks a gain extreme")
        for value in sorted(runs, key=lambda value: -value.conditions["gain"]):
            gain = gain_of(value, "passband_high")
            frequency, zt = read_zt(run.spec / "ac" / folder_name(value.where))
            axes.semilogx(frequency, 20.0 * np.log10(zt), color=color(corner), linestyle=GAIN_LINES[gain],
                          label=f"{corner}, gain {gain}")
    axes.set_xlim(10.0, 10e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Zt| (dBOhm)")
    axes.set_title("Transimpedance at both gain extremes, 0.4 pF")
    axes.legend(loc="lower center")

    caption = (f"From the ac bench of sign-off run {run.name} at {words(corners)}"
               + (" (the corner of the least upper -3 dB corner, row passband_high)" if len(corners) > 1 else "")
               + ", 0.4 pF, on the transistors with the extracted TIA in the chain.")
    return figure, "Transimpedance against frequency", caption


def gain_law_figure(run, band):
    corners, folders = model_folders(run)
    fractions = np.linspace(0.0, 1.0, 200)
    figure, axes = new_figure()
    for corner in corners:
        path, fitted = read_fit(folders[corner])
        law = {name: fit_number(path, fitted["params"], name) for name in GAIN_LAW}
        axes.plot(fractions, 20.0 * np.log10(gain_law(fractions * run.vdd(corner), law)), color=color(corner),
                  label=corner)
    for corner in band.corners:
        axes.plot(band.pins, band.zt[corner], linestyle="none", marker="o", markersize=4, markerfacecolor="none",
                  color=color(corner), label=None if corner in corners else corner)
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="gray", marker="o", markerfacecolor="none", linestyle="none"),
                Line2D([], [], color="gray")]
    labels += ["transistors", "model law"]
    axes.legend(handles, labels, loc="lower right")
    axes.set_xlabel("vgain / vdd")
    axes.set_ylabel("Midband transimpedance (dBOhm)")
    axes.set_title("Gain law, transistors and fitted model, 0.4 pF")

    caption = (f"Points from the band bench of sign-off run {run.name} at {words(band.corners)}, on the transistors "
               "with the extracted TIA in the chain; lines from the gain law of the Verilog-A model, fitted by the "
               f"model bench of the same run at {words(corners)}.")
    return figure, "Midband transimpedance against vgain", caption


def bandwidth_figure(run, band):
    figure, axes = new_figure()
    for corner in band.corners:
        axes.plot(band.pins, band.f_high[corner], color=color(corner), marker="o", markersize=4, label=corner)
    limit = float(run.rows["passband_high_pins"]["min"])
    axes.axhline(limit, color="gray", linestyle=":", label=f"limit {formatted(limit)} GHz")
    axes.legend(loc="best")
    axes.set_xlabel("vgain / vdd")
    axes.set_ylabel("Upper -3 dB corner (GHz)")
    axes.set_title("Upper corner against vgain, 0.4 pF")
    caption = (f"Row passband_high_pins, from the band bench of sign-off run {run.name} at {words(band.corners)}, "
               "on the transistors with the extracted TIA in the chain, 0.4 pF.")
    return figure, "Upper corner against vgain", caption


def model_cards(run):
    corners, folders = model_folders(run)
    lines = []
    for corner in corners:
        path, fitted = read_fit(folders[corner])
        card = fitted.get("card")
        if not isinstance(card, str) or not card.startswith(".model "):
            raise DatasheetError(f"{shown(path)}: the model card is not a .model line")
        lines += [f"Corner {corner}, fitted by the model bench of sign-off run {run.name}:", "", "```spice",
                  card, "```", ""]
    return "\n".join(lines).rstrip("\n")


def noise_figure(run):
    values = [value for value in at_cpd(run.values["input_noise"]) if gain_of(value, "input_noise") == 1]
    order = {corner: index for index, corner in enumerate(run.corners)}
    values.sort(key=lambda value: order[value.corner])
    if not values:
        raise DatasheetError(f"row input_noise of {run.name} has no value at maximum gain and 0.4 pF")

    figure, axes = new_figure()
    for value in values:
        folder = run.spec / "noise" / folder_name(value.where)
        vectors = read_vectors(folder, "noise.raw", ("frequency", "onoise_spectrum"))
        frequency = real_vector(vectors, "frequency", "noise.raw")
        density = real_vector(vectors, "onoise_spectrum", "noise.raw")
        zt_frequency, zt = read_zt(folder)
        if frequency[0] < zt_frequency[0] or frequency[-1] > zt_frequency[-1]:
            raise DatasheetError(f"{shown(folder)}: ac.raw does not cover the noise sweep")
        zt_at = np.exp(np.interp(np.log(frequency), np.log(zt_frequency), np.log(zt)))
        axes.loglog(frequency, density / zt_at * 1e12, color=color(value.corner), label=value.corner)
    axes.set_xlim(10e3, 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise density, maximum gain, 0.4 pF")
    axes.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.legend(loc="upper right")

    caption = (f"From the noise bench of sign-off run {run.name} at {words(value.corner for value in values)}, "
               "maximum gain and 0.4 pF, on the transistors with the extracted TIA in the chain.")
    return figure, "Input-referred noise density", caption


def chain_tones(folder):
    """The model bench's own transistor tones: {gain: (swing in mVpp, HD3 in dBc)}."""
    path = need_file(folder / "fit.json")
    try:
        fitted = json.loads(path.read_text())
        tones = {gain: (1e3 * float(fitted["chain_vout_pp_v"][str(gain)]), float(fitted["chain_hd3_dbc"][str(gain)]))
                 for gain in (0, 1)}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(path)}: no transistor tone at both gains ({error})") from None
    if not all(math.isfinite(number) for tone in tones.values() for number in tone):
        raise DatasheetError(f"{shown(path)}: a transistor tone is not finite")
    return tones


def hd3_figure(run):
    corners, folders = model_folders(run)

    figure, axes = new_figure()
    for corner in corners:
        curve = read_csv(folders[corner] / "hd3_swing.csv", ("gain", "vout_pp_v", "hd3_dbc_model"))
        for gain in (0, 1):
            picked = curve["gain"] == gain
            if not np.any(picked):
                raise DatasheetError(f"{shown(folders[corner] / 'hd3_swing.csv')}: no line at gain {gain}")
            order = np.argsort(curve["vout_pp_v"][picked])
            axes.plot(curve["vout_pp_v"][picked][order] * 1e3, curve["hd3_dbc_model"][picked][order],
                      color=color(corner), linestyle=GAIN_LINES[gain])
    for corner in corners:
        for gain, (swing, hd3) in chain_tones(folders[corner]).items():
            axes.plot(swing, hd3, linestyle="none", marker=GAIN_MARKERS[gain], markersize=6,
                      markerfacecolor="none", markeredgewidth=1.5, color=color(corner))
    limit = float(run.rows["hd3"]["max"])
    axes.axhline(limit, color="gray", linestyle=":")

    # corners and the limit fill the legend's first column, the line and marker styles its second
    handles = [Line2D([], [], color=color(corner)) for corner in corners] + [Line2D([], [], color="gray",
                                                                                       linestyle=":")]
    labels = list(corners) + [f"limit {formatted(limit)} dBc"]
    for gain in (0, 1):
        handles.append(Line2D([], [], color="gray", linestyle=GAIN_LINES[gain]))
        labels.append(f"model, gain {gain}")
    for gain in (0, 1):
        handles.append(Line2D([], [], color="gray", marker=GAIN_MARKERS[gain], markerfacecolor="none",
                              linestyle="none"))
        labels.append(f"transistors, gain {gain}")
    axes.legend(handles, labels, loc="lower right", ncols=2, fontsize="small")
    axes.set_xlabel("Differential output swing (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 of a 200 MHz tone against output swing")

    caption = (f"Lines from the Verilog-A model in the model bench of sign-off run {run.name} at {words(corners)}; "
               "markers from the same bench's 200 MHz tones on the transistors with the extracted TIA in the "
               "chain, at the swing that they reached (the hd3 row's own figures are in the table above), 0.4 pF.")
    return figure, "HD3 against output swing", caption


def sndr_figure(run, levels, levels_path):
    corners, folders = model_folders(run)
    figure, axes = new_figure()
    inputs = set()
    for corner in corners:
        table = read_csv(folders[corner] / "sndr.csv", ("input_uapp", "sndr_db"))
        inputs.update(table["input_uapp"].tolist())
        order = np.argsort(table["input_uapp"])
        axes.semilogx(table["input_uapp"][order], table["sndr_db"][order], color=color(corner), label=corner)
    for corner, rows in levels.items():
        done = [level for level in rows if level.sndr is not None]
        inputs.update(level.input_uapp for level in done)
        axes.semilogx([level.input_uapp for level in done], [level.sndr for level in done], linestyle="none",
                      marker="o", markersize=5, markerfacecolor="none", color=color(corner),
                      label=None if corner in corners else corner)
    spec = run.rows["sndr"]
    limit = float(spec["min"])
    kind = "stretch limit" if spec.get("stretch") else "limit"
    axes.axhline(limit, color="gray", linestyle="--", label=f"{kind} {formatted(limit)} dB")
    inputs = sorted(inputs)
    axes.set_xticks(inputs, [f"{level:g}" for level in inputs])
    axes.xaxis.set_minor_formatter(NullFormatter())
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="gray"),
                Line2D([], [], color="gray", marker="o", markerfacecolor="none", linestyle="none")]
    labels += ["model", "transistors"]
    axes.legend(handles, labels, loc="lower left", ncols=2, fontsize="small")
    axes.set_xlabel("Input current (uApp)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR at 500 mVpp output")

    caption = (f"Lines from the Verilog-A model in the model bench of sign-off run {run.name} at {words(corners)}; "
               f"markers from the transistors with the extracted TIA in the chain, in `make levels` "
               f"({shown(levels_path)}) at {words(levels)}.")
    return figure, "SNDR against input current", caption


def offset_figure(run):
    values = at_cpd(run.values["output_offset"])
    if not values:
        raise DatasheetError(f"row output_offset of {run.name} has no value at 0.4 pF")
    groups = {}
    for value in values:
        groups.setdefault((value.corner, gain_of(value, "output_offset")), []).append(value)
    order = {corner: index for index, corner in enumerate(run.corners)}
    keys = sorted(groups, key=lambda key: (order[key[0]], key[1]))

    figure, axes = new_figure()
    for position, key in enumerate(keys):
        samples = groups[key]
        spread = np.linspace(-0.25, 0.25, len(samples)) if len(samples) > 1 else np.zeros(1)
        axes.plot(position + spread, [value.value for value in samples], linestyle="none", marker="o",
                  markersize=4, markerfacecolor="none", color=color(key[0]))
    limit = float(run.rows["output_offset"]["max"])
    axes.axhline(limit, color="gray", linestyle="--")
    axes.set_xticks(range(len(keys)), [f"{corner}\ngain {gain}" for corner, gain in keys], fontsize="small")
    axes.set_xlim(-0.6, len(keys) - 0.4)
    axes.set_ylim(0.0, limit * 1.15)
    axes.set_ylabel("Output offset (mV)")
    axes.set_title("Output offset of every mismatch sample, 0.4 pF")
    axes.legend([Line2D([], [], color="gray", marker="o", markerfacecolor="none", linestyle="none"),
                 Line2D([], [], color="gray", linestyle="--")],
                ["samples", f"limit {formatted(limit)} mV"], loc="upper right")

    counts = sorted({len(samples) for samples in groups.values()})
    per_group = words(str(count) for count in counts)
    corners = [corner for corner in run.corners if any(key[0] == corner for key in keys)]
    caption = (f"From the offset bench of sign-off run {run.name} at {words(corners)}, {per_group} mismatch samples "
               "at each corner and gain, on the transistors with the extracted TIA in the chain.")
    return figure, "Output offset of every mismatch sample", caption


def layout_block(run, out):
    need_file(LAYOUT)
    drc, drc_text = run.check("drc")
    lvs, lvs_text = run.check("lvs")
    return "\n".join((
        f"![Drawn TIA pair]({Path(os.path.relpath(LAYOUT, out)).as_posix()})", "",
        f"The drawn TIA pair, pictured by make picture from the built GDS. In sign-off run {run.name} its DRC "
        f"ended {drc} ({drc_text}) and its LVS {lvs} ({lvs_text}), and row tia_f_high judges the extracted TIA alone."))


# DOCUMENT
PLACEHOLDER = re.compile(r"^\{\{\s*(\w+)(?:\s+(\w+))?\s*\}\}$")


def fill(template, blocks):
    lines, used = [], set()
    for number, line in enumerate(template.splitlines(), start=1):
        match = PLACEHOLDER.match(line.strip())
        if not match:
            if "{{" in line or "}}" in line:
                raise DatasheetError(f"{shown(TEMPLATE)} line {number}: cannot read placeholder {line.strip()!r}")
            lines.append(line)
            continue
        key = (match.group(1), match.group(2))
        if key not in blocks:
            raise DatasheetError(f"{shown(TEMPLATE)} line {number}: unknown placeholder {line.strip()!r}")
        if key in used:
            raise DatasheetError(f"{shown(TEMPLATE)} line {number}: {line.strip()!r} appears twice")
        used.add(key)
        lines.append(blocks[key])
    missing = [" ".join(part for part in key if part) for key in blocks if key not in used]
    if missing:
        raise DatasheetError(f"{shown(TEMPLATE)} has no placeholder for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def build(runs_directory, out, gain_step_path, levels_path):
    runs = {name: Run(runs_directory, name, limits) for name, limits in CONFIGURATIONS.items()}
    malift = runs["malift"]
    pending = read_pending(PENDING)
    template = need_file(TEMPLATE).read_text()
    band = read_band(malift)
    gain_step = read_gain_step(gain_step_path)
    levels = read_levels(levels_path, malift.corners)

    blocks = {("table", name): results_table(run, pending) for name, run in runs.items()}
    blocks[("pins", None)] = pins_block(malift, gain_step)
    blocks[("corners", None)] = corners_block(runs)
    blocks[("layout", None)] = layout_block(runs["tia_pair"], out)
    blocks[("band", "tables")] = band_tables(malift, band)
    blocks[("band", "text")] = band_text(malift, band)
    blocks[("levels", "table")] = levels_block(malift, levels, levels_path)
    blocks[("gain_step", None)] = gain_step_block(gain_step)
    blocks[("model", "cards")] = model_cards(malift)

    figures = {}
    makers = (("transimpedance", lambda: transimpedance_figure(malift)),
              ("gain_law", lambda: gain_law_figure(malift, band)),
              ("bandwidth", lambda: bandwidth_figure(malift, band)),
              ("noise", lambda: noise_figure(malift)),
              ("hd3", lambda: hd3_figure(malift)),
              ("sndr", lambda: sndr_figure(malift, levels, levels_path)),
              ("offset", lambda: offset_figure(malift)))
    for name, maker in makers:
        figure, title, caption = maker()
        figures[name] = figure
        blocks[("figure", name)] = f"![{title}]({FIGURES_NAME}/{name}.png)\n\n{caption}"

    header = (f"<!-- Generated by doc/datasheet.py from doc/datasheet.in.md, the sign-off runs in "
              f"{shown(runs_directory)}, {shown(gain_step_path)} and {shown(levels_path)}; "
              "do not edit by hand. -->\n\n")
    text = header + fill(template, blocks)

    figures_folder = out / FIGURES_NAME
    figures_folder.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        save(figure, figures_folder / f"{name}.png")
    (out / OUTPUT_NAME).write_text(text)
    return len(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="Write datasheet.md and its figures from the sign-off runs.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), metavar="DIR",
                        help="folder holding one folder per sign-off configuration (default build/signoff)")
    parser.add_argument("--out", default=str(ROOT / "doc"), metavar="DIR",
                        help="folder for datasheet.md and datasheet/*.png (default doc)")
    parser.add_argument("--gain-step", default=str(GAIN_STEP), metavar="FILE",
                        help="the note of make gain_step (default doc/gain_step.md)")
    parser.add_argument("--levels", default=str(LEVELS), metavar="FILE",
                        help="the note of make levels (default doc/levels.md)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if out.exists() and not out.is_dir():
            raise DatasheetError(f"{shown(out)} is not a folder")
        count = build(Path(args.runs), out, Path(args.gain_step), Path(args.levels))
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    finally:
        plt.close("all")
    print(f"datasheet: wrote {shown(out / OUTPUT_NAME)} and {count} figures in {shown(out / FIGURES_NAME)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
