"""benches/tone.inc against a behavioural chain whose swing is known in closed form:
u = zt(pin) i, then y = u - K u^3 between outp and outn."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bench

ROOT = Path(__file__).resolve().parents[1]
TONE = ROOT / "benches" / "tone.inc"
VDD = 1.2
IDARK = 5e-6
K = 1.0  # 1/V^2


def zt(pin):
    """Transimpedance of the behavioural chain (Ohm), 1 kOhm at 0 V to 5 kOhm at vdd."""
    return 1e3 * (1.0 + 4.0 * pin / VDD)


def swings_mv(ipp, pin):
    """Twice the fundamental and the peak-to-peak value of y for a tone of ipp (A pp)."""
    u = zt(pin) * ipp / 2
    return 2e3 * (u - 0.75 * K * u**3), 2e3 * (u - K * u**3)


def bending_swings_mv(ipp, pin):
    """As swings_mv for y = u + 40 (pin - 0.6) u^3, which compresses under 0.6 V and expands
    above, so that the small signal misleads the pin search on both sides."""
    u = zt(pin) * ipp / 2
    cubic = 40.0 * (pin - 0.6)
    y = u * np.cos(np.linspace(0.0, 2 * math.pi, 20001))
    y = y + cubic * y**3
    return 2e3 * (u + 0.75 * cubic * u**3), 1e3 * (y.max() - y.min())


def deck(settings, gain=0.5, ctrl=0.25, clip=None, probes=True, bending=False):
    chain = f"(v(x)*{zt(0)}*(1 + 4*v(vgain)/{VDD}))"
    # ngspice's ^ takes the magnitude of a negative base, so the cube is written out
    cube = f"{chain}*{chain}*{chain}"
    if clip:
        shape = f"{clip}*tanh({chain}/{clip})"
    elif bending:
        shape = f"({chain} + 40*(v(vgain) - 0.6)*{cube})"
    else:
        shape = f"({chain} - {K}*{cube})"
    lines = [
        "tone fragment test: behavioural chain",
        f"vdd vdd 0 {VDD}",
        f"vgain_src vgain 0 {gain * VDD}",
        f"ipd 0 iin dc {IDARK} ac 1 sin({IDARK} 0 200meg)",
        "rin iin 0 1",
        # the coupling takes the average photocurrent off, as the offset loop does, behind a
        # buffer so that it does not load rin
        "ebuffer buffered 0 iin 0 1",
        "cin buffered x 1u",
        "rx x 0 1k",
        f"bp outp 0 v = 0.6 + 0.5*{shape}",
        f"bn outn 0 v = 0.6 - 0.5*{shape}",
    ]
    if probes:
        lines += [".subckt probes ref", f"vctrl ctrl ref {ctrl}", "vcm cm ref 0.3", ".ends", "xdut 0 probes"]
    lines += [
        ".control",
        "set num_threads=1",
        "set tone_swing = 0.5",
        "set tone_step = 20p",
        "set tone_stop = 50n",
        "set tone_start = 5n",
        "set tone_periods = 8",
        *settings,
        "op",
        f".include {TONE}",
        'echo "state = $tone_state"',
        'echo "pin = $tone_pin"',
        'echo "ipp = $tone_ipp"',
        "let average = @ipd[dc]",
        'echo "average = $&average"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(directory, text):
    (directory / "tone.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=directory, capture_output=True, text=True,
                          timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("state", "pin", "ipp", "average", "tone_transients", "tone_ipp_ua"):
            values[name.strip()] = float(value)
    return values, output


def assert_in_window(ipp, pin):
    # 0.1 mV for the transient's own arithmetic and the printed digits
    fundamental, peak_to_peak = swings_mv(ipp, pin)
    assert 499.9 <= min(fundamental, peak_to_peak) <= 505.1, (fundamental, peak_to_peak)


# PHOTOCURRENT SCALED
def test_photocurrent_sized(tmp_path):
    values, output = run(tmp_path, deck([]))

    assert values["state"] == 1, output
    assert_in_window(values["ipp"], 0.5 * VDD)
    assert values["tone_ipp_ua"] == pytest.approx(values["ipp"] * 1e6, rel=1e-5)
    assert values["average"] == pytest.approx(IDARK + values["ipp"] / 2, rel=1e-5)
    assert values["pin"] == pytest.approx(0.5 * VDD)
    assert 1 <= values["tone_transients"] <= 6
    assert float((tmp_path / "tone.ipp").read_text()) == pytest.approx(values["ipp"], rel=1e-5)


def test_model_needs_no_probes(tmp_path):
    values, output = run(tmp_path, deck(["set tone_model"], probes=False))

    assert values["state"] == 1, output
    assert_in_window(values["ipp"], 0.5 * VDD)


def test_clipped_chain_stops_after_six(tmp_path):
    # a 400 mVpp clip that no photocurrent can pass
    values, output = run(tmp_path, deck([], clip=0.2))

    assert values["state"] == 0
    assert "tone_ipp_ua" not in values
    assert output.count("tone transient ") == 6
    assert "no HD3 figure is printed" in output
    assert not (tmp_path / "tone.ipp").exists()


def test_unsettled_point_stops(tmp_path):
    values, output = run(tmp_path, deck([], ctrl=0.0))

    assert values["state"] == 0
    assert "unsettled operating point" in output
    assert "tone transient " not in output
    assert "swing window" not in output


# GAIN PIN SEARCHED
@pytest.mark.parametrize("ipp", [130e-6, 300e-6])
def test_pin_found(tmp_path, ipp):
    values, output = run(tmp_path, deck([f"set tone_input = {ipp}"]))

    assert values["state"] == 1, output
    assert values["ipp"] == pytest.approx(ipp)
    assert values["average"] == pytest.approx(IDARK + ipp / 2, rel=1e-5)
    assert 0.0 < values["pin"] < VDD
    assert_in_window(ipp, values["pin"])


def test_pin_found_where_the_small_signal_misleads(tmp_path):
    # a search by the small signal alone ran the same pin again here and never reached the window
    values, output = run(tmp_path, deck(["set tone_input = 160e-6"], bending=True))

    assert values["state"] == 1, output
    fundamental, peak_to_peak = bending_swings_mv(160e-6, values["pin"])
    assert 499.9 <= min(fundamental, peak_to_peak) <= 505.1, (fundamental, peak_to_peak)


def test_pin_short_at_vdd(tmp_path):
    # 5 kOhm at most, so 90 uApp reaches about 450 mVpp
    values, output = run(tmp_path, deck(["set tone_input = 90e-6"]))

    assert values["state"] == 2, output
    assert values["pin"] == pytest.approx(VDD)
    assert "no HD3 figure is printed" not in output


def test_pin_over_at_zero(tmp_path):
    # 1 kOhm at least, so 560 uApp gives more than 505 mVpp
    values, output = run(tmp_path, deck(["set tone_input = 560e-6"]))

    assert values["state"] == 3, output
    assert values["pin"] == 0.0


# MODEL BENCH LINES
@pytest.mark.parametrize("reached", [True, False], ids=["reached", "clipped"])
def test_model_bench_tone_lines(tmp_path, reached):
    lines = bench.tone_lines(0.5, 20e-12, 50e-9, 5e-9, 8, "chain_hd3_g0")
    text = deck([], clip=None if reached else 0.2).replace(f"op\n.include {TONE}\n", "op\n" + lines)

    run(tmp_path, text)

    assert (tmp_path / "chain_hd3_g0.raw").exists() == reached
