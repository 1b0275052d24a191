import math

import numpy as np
import pytest

from measure.common import MeasureError
from model import bench
from rawwriter import write_raw

F0 = 200e6


def tone_raw(path, periods=4, points_per_period=100, cut=0):
    time = np.arange(periods * points_per_period + 1) / (points_per_period * F0)
    vout = 0.25 * np.sin(2 * np.pi * F0 * time) - 0.0025 * np.sin(6 * np.pi * F0 * time)
    write_raw(path, {"time": time, "v(outp)": 0.4 + vout / 2, "v(outn)": 0.4 - vout / 2})
    if cut:
        data = path.read_bytes()
        path.write_bytes(data[:-cut])


# NUMBER FILES
def test_number_read(tmp_path):
    (tmp_path / "tone.ipp").write_text("8.5e-05\n")
    assert bench.read_number(tmp_path / "tone.ipp") == pytest.approx(8.5e-5)


@pytest.mark.parametrize("text", ["", "1e-5 2e-5", "abc", "-1e-5", "0", "nan", "inf"],
                         ids=["empty", "two words", "not a number", "negative", "zero", "nan", "infinite"])
def test_garbled_number_fails(tmp_path, text):
    (tmp_path / "tone.ipp").write_text(text)
    with pytest.raises(MeasureError):
        bench.read_number(tmp_path / "tone.ipp")


def test_missing_number_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_number(tmp_path / "tone.ipp")


# TONE RECORDS
def test_tone_read(tmp_path):
    tone_raw(tmp_path / "chain_hd3_g1.raw")
    (tmp_path / "tone.ipp").write_text("8e-05")

    tone = bench.read_tone(tmp_path, "chain_hd3_g1", 2)

    assert tone["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert tone["vout_pp"] == pytest.approx(0.5, rel=0.02)
    assert tone["ipp"] == pytest.approx(8e-5)


def test_truncated_tone_fails(tmp_path):
    tone_raw(tmp_path / "chain_hd3_g1.raw", cut=40)
    (tmp_path / "tone.ipp").write_text("8e-05")
    with pytest.raises(MeasureError):
        bench.read_tone(tmp_path, "chain_hd3_g1", 2)


def test_tone_without_its_current_fails(tmp_path):
    tone_raw(tmp_path / "chain_hd3_g1.raw")
    with pytest.raises(MeasureError):
        bench.read_tone(tmp_path, "chain_hd3_g1", 2)


# SIMULATOR RUNS
def test_failed_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.run_deck(tmp_path, "broken", "broken deck\nr1 a 0\n.control\nop\n.endc\n.end\n")
    assert (tmp_path / "broken.log").is_file()


def test_unsettled_deck_fails(tmp_path):
    deck = ("unsettled deck\nv1 a 0 1\nr1 a 0 1k\n.control\n"
            "echo \"unsettled operating point: no figure is printed\"\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        bench.run_deck(tmp_path, "unsettled", deck)


def test_good_deck_runs(tmp_path):
    text = bench.run_deck(tmp_path, "good", "good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert math.isfinite(len(text))
    assert (tmp_path / "good.sp").is_file()
