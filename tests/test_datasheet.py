import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rawwriter import log_sweep, write_raw

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Value  # noqa: E402

GAIN_STEP_NOTE = """# Gain pin step

## Pin current

| Corner | vdd (V) | At 0 V (nA) | At vdd/2 (nA) | At vdd (nA) | Pin resistance (MOhm) |
|---|---|---|---|---|---|
| tt | 1.2 | -0.025 | 341.0 | 682.1 | 1.76 |
| ss_cold | 1.08 | -0.008 | 221.0 | 442.1 | 2.44 |

## Settling after a pin step

| Corner | Step | Transimpedance before (dBOhm) | Transimpedance after (dBOhm) | Settles to 0.5 dB (us) | Level before (mV) | Level after (mV) | Largest departure (mV) | Settles to 5 mV (us) | Record (us) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 to vdd/2 | 54.38 | 77.47 | 0.452 | 1.72 | 1.72 | 22.64 | 26.55 | 150.5 | settled |
| ss_cold | 0 to vdd/2 |  |  |  |  |  |  |  | | failed: no run folder |

## Runs

`make gain_step` made these figures on 2026-12-21.
"""

LEVELS_NOTE = """# HD3 and SNDR against input level

## Worst by corner

| Corner | Runs in the window | Worst HD3 (dBc) | Worst HD2 (dBc) | Least SNDR (dB) |
|---|---|---|---|---|
| tt | 1 of 2 | -31.38 at 630 uApp | -24.71 at 630 uApp | 23.81 at 630 uApp |

## tt

| Input (uApp) | Pin (V) | Swing, fundamental (mVpp) | Swing, peak to peak (mVpp) | HD3 (dBc) | HD2 (dBc) | SNDR (dB) | Transients | Status |
|---|---|---|---|---|---|---|---|---|
| 80 | | 320.0 | 318.0 | | | | 2 | short: 318.0 mVpp at the maximum pin |
| 630 | 0.600 | 502.8 | 513.6 | -31.38 | -24.71 | 23.81 | 3 | HD2 over the -30 dBc target |
"""


# CONFIGURATIONS
def test_chain_configuration_takes_its_included_limits():
    data = datasheet.load_config("signoff/malift.toml")

    names = [spec["name"] for spec in data["spec"]]
    assert "transimpedance_max_gain" in names and "passband_high_pins" in names
    assert [corner["name"] for corner in data["corner"]] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert "include" not in data


# NOTES
def test_gain_step_note(tmp_path):
    path = tmp_path / "gain_step.md"
    path.write_text(GAIN_STEP_NOTE)

    note = datasheet.read_gain_step(path)

    assert note.date == "2026-12-21"
    assert [current.corner for current in note.currents] == ["tt", "ss_cold"]
    assert note.currents[0].at_vdd == pytest.approx(682.1)
    assert note.steps[1].zt_settle is None
    text = datasheet.gain_step_block(note)
    assert "| tt | 1.2 | -0.025 | 341.0 | 682.1 | 1.76 |" in text
    assert "at most 0.452 us (tt, 0 to vdd/2)" in text
    assert "1 of 2 steps gave no settling figure" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "is missing"),
    (lambda text: text.replace("## Pin current", "## Current"), "no table under 'Pin current'"),
    (lambda text: text.replace("| 682.1 |", "|  |"), "no pin current at tt"),
    (lambda text: text.replace("| settled |", "| failed: figures missing |"), "no pin step settled"),
], ids=["missing", "no-table", "empty-current", "none-settled"])
def test_gain_step_note_gaps_fail(tmp_path, change, message):
    path = tmp_path / "gain_step.md"
    text = change(GAIN_STEP_NOTE)
    if text is not None:
        path.write_text(text)

    with pytest.raises(DatasheetError, match=message):
        datasheet.read_gain_step(path)


def test_levels_note(tmp_path):
    path = tmp_path / "levels.md"
    path.write_text(LEVELS_NOTE)

    levels = datasheet.read_levels(path, ["tt"])

    short, full = levels["tt"]
    assert short.input_uapp == 80 and short.hd3 is None and short.status.startswith("short")
    assert (full.pin_v, full.hd3, full.hd2, full.sndr) == (0.6, -31.38, -24.71, 23.81)


def test_levels_note_without_a_corner_fails(tmp_path):
    path = tmp_path / "levels.md"
    path.write_text(LEVELS_NOTE)

    with pytest.raises(DatasheetError, match="no section for corner ff_cold"):
        datasheet.read_levels(path, ["tt", "ff_cold"])


def test_missing_levels_note_fails(tmp_path):
    with pytest.raises(DatasheetError, match="levels.md is missing"):
        datasheet.read_levels(tmp_path / "levels.md", ["tt"])


# BAND RUNS
PINS = (0.0, 0.0833, 0.5, 0.9167, 1.0)


def band_response(zt_ohm, f_high=1.2e9, f_low=10e3):
    frequency = log_sweep(10.0, 10e9, 40)
    s = 1j * frequency
    zt = zt_ohm * (s / (2 * np.pi * f_low)) / (1 + s / (2 * np.pi * f_low)) / (1 + s / (2 * np.pi * f_high))
    return frequency, zt


def band_run(tmp_path, laws):
    """A run whose band bench gives transimpedance laws[corner][index] in dBOhm at PINS."""
    values = {"passband_high_pins": [], "peaking_pins": [], "peaking_pins_1pf": []}
    for corner, law in laws.items():
        for pin, level in zip(PINS, law):
            where = f"{corner} cpd=4e-13 gain={pin:g}"
            conditions = {"cpd": 4e-13, "gain": pin}
            folder = tmp_path / "spec" / "band" / datasheet.folder_name(where)
            folder.mkdir(parents=True)
            frequency, zt = band_response(10 ** (level / 20))
            write_raw(folder / "ac.raw", {"frequency": frequency, "v(outp)": zt / 2, "v(outn)": -zt / 2})
            values["passband_high_pins"].append(Value(where, corner, conditions, 1.2))
            values["peaking_pins"].append(Value(where, corner, conditions, 0.1))
        values["peaking_pins_1pf"].append(Value(f"{corner} cpd=1e-12 gain=0", corner, {"cpd": 1e-12, "gain": 0.0},
                                                0.2))
    tables = {"tt": {"vdd": 1.2}, "ss_cold": {"vdd": 1.08}}
    return SimpleNamespace(name="malift", corners=list(laws), spec=tmp_path / "spec", values=values,
                           vdd=lambda corner: tables[corner]["vdd"])


def test_band_tables_and_text(tmp_path):
    run = band_run(tmp_path, {"tt": (55.0, 55.0, 78.0, 81.0, 81.2), "ss_cold": (56.0, 57.0, 80.0, 83.0, 83.4)})

    band = datasheet.read_band(run)
    tables = datasheet.band_tables(run, band)
    text = datasheet.band_text(run, band)

    assert band.zt["tt"][2] == pytest.approx(78.0, abs=0.01)
    assert "| 0.0833 | 55.00 | 57.00 |" in tables
    assert "| 0.5 | 1.200 GHz, 0.10 dB | 1.200 GHz, 0.10 dB |" in tables
    # tt climbs 23 dB over 0.4167 of 1.2 V, ss_cold 23 dB over 0.4167 of 1.08 V
    assert f"is {23 / (0.4167 * 1.2):.0f} dB/V at tt (0.0833 to 0.5 vdd)" in text
    assert f"{23 / (0.4167 * 1.08):.0f} dB/V at ss_cold" in text
    assert "differ by at most 2.20 dB, at 1 vdd" in text


def test_slope_skips_the_ends_of_the_range():
    pins = np.array([0.0, 0.05, 0.5, 0.95, 1.0])
    zt = np.array([50.0, 70.0, 78.0, 80.0, 100.0])

    slope, low, high = datasheet.steepest(pins, zt, 1.0)

    assert (low, high) == (0.05, 0.5)
    assert slope == pytest.approx(8.0 / 0.45)


def test_band_corner_at_other_pins_fails(tmp_path):
    run = band_run(tmp_path, {"tt": (55.0, 55.0, 78.0, 81.0, 81.2), "ss_cold": (56.0, 57.0, 80.0, 83.0, 83.4)})
    run.values["peaking_pins"] = [value for value in run.values["peaking_pins"]
                                  if not (value.corner == "ss_cold" and value.conditions["gain"] == 0.5)]

    with pytest.raises(DatasheetError, match="peaking_pins of malift has no value at ss_cold with 0.4 pF and gain 0.5"):
        datasheet.read_band(run)


def test_band_without_its_raw_file_fails(tmp_path):
    run = band_run(tmp_path, {"tt": (55.0, 55.0, 78.0, 81.0, 81.2)})
    (tmp_path / "spec" / "band" / "tt_cpd_4e-13_gain_0.5" / "ac.raw").unlink()

    with pytest.raises(DatasheetError, match="band run tt cpd=4e-13 gain=0.5 of malift: ac.raw: missing"):
        datasheet.read_band(run)


# COMMAND LINE
def test_missing_runs_fail_and_write_nothing(tmp_path, capsys):
    out = tmp_path / "doc"

    code = datasheet.main(["--runs", str(tmp_path / "runs"), "--out", str(out)])

    assert code == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not out.exists()
