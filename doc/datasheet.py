import argparse
import csv
import io
import json
import math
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
OUTPUT = ROOT / "doc" / "datasheet.md"
FIGURES = ROOT / "doc" / "datasheet"
LAYOUT = ROOT / "doc" / "tia_pair_layout.png"
PENDING = ROOT / "signoff" / "pending"

CONFIGURATIONS = {
    "malift": "signoff/malift.limits.toml",
    "crossings": "signoff/crossings.toml",
    "tia_pair": "signoff/tia_pair.toml",
}

CHAIN = "transistors, extracted TIA in the chain"
SOURCES = {"malift": CHAIN, "crossings": CHAIN, "tia_pair": "extracted TIA alone"}
ROW_SOURCES = {("malift", "model_agreement"): "model against transistors", ("malift", "sndr"): "model"}

CPD = 0.4e-12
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
                text = fields[header.index(column)]
                try:
                    value = float(text)
                except ValueError:
                    raise DatasheetError(f"{shown(path)} line {number}: {column} {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{shown(path)} line {number}: {column} is not finite")
                table[column].append(value)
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
        data = load_toml(ROOT / limits)
        self.corners = [corner["name"] for corner in data.get("corner", [])]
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
    lines = [f"Sign-off run {run.name} at {words(run.corners)}, verdict {run.verdict}.", "",
             "| Row | Limit | Typical (tt) | Worst | Where | Margin | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [table_line(run, spec, pending) for spec in run.rows.values()]
    lines += ["", f"Worst figure of each row at each corner of sign-off run {run.name}, in the row's unit:", "",
              "| Row | Limit | " + " | ".join(run.corners) + " |",
              "|---|---|" + "---|" * len(run.corners)]
    lines += [corner_line(run, spec) for spec in run.rows.values()]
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


def model_folders(run):
    """The model bench's folder at each corner of row sndr."""
    corners = run.row_corners("sndr")
    return corners, {corner: run.spec / "model" / corner for corner in corners}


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


def gain_law_figure(run):
    corners, folders = model_folders(run)
    figure, axes = new_figure()
    for corner in corners:
        points = read_csv(folders[corner] / "gain_law.csv", ("pin_v", "zt_chain_dbohm"))
        fit_path = need_file(folders[corner] / "fit.json")
        try:
            params = json.loads(fit_path.read_text())["params"]
            law = {name: float(params[name]) for name in GAIN_LAW}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError):
            raise DatasheetError(f"{shown(fit_path)}: no gain law parameters {', '.join(GAIN_LAW)}") from None
        pins = np.linspace(0.0, points["pin_v"].max(), 200)
        axes.plot(pins, 20.0 * np.log10(gain_law(pins, law)), color=color(corner), label=corner)
        axes.plot(points["pin_v"], points["zt_chain_dbohm"], linestyle="none", marker="o", markersize=4,
                  markerfacecolor="none", color=color(corner))
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="gray", marker="o", markerfacecolor="none", linestyle="none"),
                Line2D([], [], color="gray")]
    labels += ["transistors", "model law"]
    axes.legend(handles, labels, loc="lower right")
    axes.set_xlabel("vgain (V)")
    axes.set_ylabel("Midband transimpedance (dBOhm)")
    axes.set_title("Gain law, transistors and fitted model")

    caption = (f"From the model bench of sign-off run {run.name} at {words(corners)}, points on the transistors "
               "with the extracted TIA in the chain and lines from the fitted law of the Verilog-A model.")
    return figure, "Midband transimpedance against vgain", caption


def bandwidth_figure(run):
    corners, folders = model_folders(run)
    figure, axes = new_figure()
    for corner in corners:
        pins = read_csv(folders[corner] / "gain_law.csv", ("pin_v",))["pin_v"]
        upper = []
        for index in range(pins.size):
            frequency, zt = read_zt(folders[corner], f"chain_ac_{index}.raw")
            upper.append(ac.figures(frequency, zt, 100e6)["f_high_ghz"])
        axes.plot(pins, upper, color=color(corner), marker="o", markersize=4, label=corner)
    axes.axhline(1.0, color="gray", linestyle=":", label="1 GHz, at the gain extremes")
    axes.legend(loc="lower left")
    axes.set_xlabel("vgain (V)")
    axes.set_ylabel("Upper -3 dB corner (GHz)")
    axes.set_title("Upper corner against vgain, 0.4 pF")
    caption = (f"From the model bench of sign-off run {run.name} at {words(corners)}, on the transistors with the "
               "extracted TIA in the chain, 0.4 pF. The specification holds the upper corner at the gain extremes "
               "only; between them it dips where the triode devices are part on.")
    return figure, "Upper corner against vgain", caption


def model_cards(run):
    corners, folders = model_folders(run)
    lines = []
    for corner in corners:
        path = need_file(folders[corner] / "fit.json")
        try:
            card = json.loads(path.read_text())["card"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{shown(path)}: no model card") from None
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


def sndr_figure(run):
    corners, folders = model_folders(run)
    figure, axes = new_figure()
    levels = set()
    for corner in corners:
        table = read_csv(folders[corner] / "sndr.csv", ("input_uapp", "sndr_db"))
        levels.update(table["input_uapp"].tolist())
        order = np.argsort(table["input_uapp"])
        axes.semilogx(table["input_uapp"][order], table["sndr_db"][order], color=color(corner), marker="o",
                      markersize=4, label=corner)
    spec = run.rows["sndr"]
    limit = float(spec["min"])
    kind = "stretch limit" if spec.get("stretch") else "limit"
    axes.axhline(limit, color="gray", linestyle="--", label=f"{kind} {formatted(limit)} dB")
    levels = sorted(levels)
    axes.set_xticks(levels, [f"{level:g}" for level in levels])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Input current (uApp)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR at 500 mVpp output, Verilog-A model")
    axes.legend(loc="best")

    caption = f"From the Verilog-A model in the model bench of sign-off run {run.name} at {words(corners)}."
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


def layout_block(run):
    need_file(LAYOUT)
    drc, drc_text = run.check("drc")
    lvs, lvs_text = run.check("lvs")
    return "\n".join((
        f"![Drawn TIA pair]({LAYOUT.relative_to(OUTPUT.parent)})", "",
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


def build(runs_directory):
    runs = {name: Run(runs_directory, name, limits) for name, limits in CONFIGURATIONS.items()}
    pending = read_pending(PENDING)
    template = need_file(TEMPLATE).read_text()

    blocks = {("table", name): results_table(run, pending) for name, run in runs.items()}
    blocks[("layout", None)] = layout_block(runs["tia_pair"])
    blocks[("model", "cards")] = model_cards(runs["malift"])

    figures = {}
    makers = (("transimpedance", transimpedance_figure), ("gain_law", gain_law_figure),
              ("bandwidth", bandwidth_figure), ("noise", noise_figure),
              ("hd3", hd3_figure), ("sndr", sndr_figure), ("offset", offset_figure))
    for name, maker in makers:
        figure, title, caption = maker(runs["malift"])
        figures[name] = figure
        picture = (FIGURES / f"{name}.png").relative_to(OUTPUT.parent)
        blocks[("figure", name)] = f"![{title}]({picture})\n\n{caption}"

    header = (f"<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and the sign-off runs in "
              f"{shown(runs_directory)}; do not edit by hand. -->\n\n")
    text = header + fill(template, blocks)

    FIGURES.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        save(figure, FIGURES / f"{name}.png")
    OUTPUT.write_text(text)
    return len(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="Write doc/datasheet.md and its figures from the sign-off runs.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), metavar="DIR",
                        help="folder holding one folder per sign-off configuration (default build/signoff)")
    args = parser.parse_args(argv)
    try:
        count = build(Path(args.runs))
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(OUTPUT)} and {count} figures in {shown(FIGURES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
