import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawwriter import log_sweep, write_raw

F0 = 200e6


def jittered_time(stop, step, seed=1):
    """Uneven time points like a transient's, every step under the given one."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.4, 1.0, int(2.5 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_tone(directory, time, vout, common=0.0):
    write_raw(directory / "hd3.raw",
              {"time": time, "v(outp)": 0.55 + common + vout / 2, "v(outn)": 0.55 + common - vout / 2})


def cubic_tone(time, amplitude, a1, a2, a3, f0=F0, phase=0.3):
    x = amplitude * np.cos(2 * math.pi * f0 * time + phase)
    return a1 * x + a2 * x**2 + a3 * x**3, x


# KNOWN DISTORTION
def test_cubic_hd3(tmp_path, measure):
    amplitude, a1, a3 = 0.8, 2.0, -0.3
    time = jittered_time(14 / F0, 1 / (200 * F0))
    vout, x = cubic_tone(time, amplitude, a1, 0.0, a3)

    # the first periods are louder, so a window at the start of the record shows in the swing
    vout = np.where(time < 5 / F0, 2.0 * vout, vout)
    # common-mode distortion cancels in outp - outn, so it catches a single-ended reading
    write_tone(tmp_path, time, vout, common=0.2 * x**3)

    result = measure("hd3", tmp_path)

    assert result.code == 0
    hd3 = abs(a3) * amplitude**2 / (4 * a1 + 3 * a3 * amplitude**2)
    assert result.figures["hd3_dbc"] == pytest.approx(20 * math.log10(hd3), abs=0.1)
    assert result.figures["hd2_dbc"] < -70.0
    swing = 2 * (a1 * amplitude + a3 * amplitude**3)
    assert result.figures["swing_pp_mv"] == pytest.approx(swing * 1e3, rel=1e-3)
    fundamental = 2 * (a1 * amplitude + 0.75 * a3 * amplitude**3)
    assert result.figures["swing_fund_mv"] == pytest.approx(fundamental * 1e3, rel=1e-3)


def test_ngspice_cubic(measure, ngspice_case):
    amplitude, a1, a3 = 0.8, 2.0, -0.3

    result = measure("hd3", ngspice_case("cubic"))

    hd3 = abs(a3) * amplitude**2 / (4 * a1 + 3 * a3 * amplitude**2)
    assert result.figures["hd3_dbc"] == pytest.approx(20 * math.log10(hd3), abs=0.1)
    assert result.figures["swing_pp_mv"] == pytest.approx(2 * (a1 * amplitude + a3 * amplitude**3) * 1e3, rel=1e-3)
    assert result.figures["swing_fund_mv"] == pytest.approx(
        2 * (a1 * amplitude + 0.75 * a3 * amplitude**3) * 1e3, rel=1e-3)


def test_square_hd2(tmp_path, measure):
    amplitude, a1, a2 = 0.5, 1.0, 0.1
    time = jittered_time(12 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, cubic_tone(time, amplitude, a1, a2, 0.0)[0])

    result = measure("hd3", tmp_path)

    assert result.figures["hd2_dbc"] == pytest.approx(20 * math.log10(a2 * amplitude / (2 * a1)), abs=0.1)
    assert result.figures["hd3_dbc"] < -70.0


def test_tone_and_periods_options(tmp_path, measure):
    f0, amplitude, a1, a3 = 50e6, 0.25, 1.0, 0.8
    time = jittered_time(6 / f0, 1 / (100 * f0))
    write_tone(tmp_path, time, cubic_tone(time, amplitude, a1, 0.0, a3, f0=f0)[0])

    result = measure("hd3", tmp_path, "--f0", "50e6", "--periods", "4")

    hd3 = a3 * amplitude**2 / (4 * a1 + 3 * a3 * amplitude**2)
    assert result.figures["hd3_dbc"] == pytest.approx(20 * math.log10(hd3), abs=0.1)


# REFUSED RECORDS
def test_short_record_fails(tmp_path, measure):
    time = jittered_time(7.5 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, cubic_tone(time, 0.5, 1.0, 0.0, 0.1)[0])

    measure("hd3", tmp_path).assert_failed()


def test_coarse_sampling_fails(tmp_path, measure):
    time = np.linspace(0.0, 10 / F0, 10 * 12 + 1)
    write_tone(tmp_path, time, cubic_tone(time, 0.5, 1.0, 0.0, 0.1)[0])

    measure("hd3", tmp_path).assert_failed()


def test_one_coarse_step_in_window_fails(tmp_path, measure):
    time = jittered_time(10 / F0, 1 / (200 * F0))
    gap = (time > 6.0 / F0) & (time < 6.1 / F0)
    time = time[~gap]
    write_tone(tmp_path, time, cubic_tone(time, 0.5, 1.0, 0.0, 0.1)[0])

    measure("hd3", tmp_path).assert_failed()


# INNER NODE PAIRS
def test_labelled_stage_pair(tmp_path, measure):
    amplitude, a1, a3 = 0.8, 2.0, -0.3
    time = jittered_time(14 / F0, 1 / (200 * F0))
    stage, x = cubic_tone(time, amplitude, a1, 0.0, a3)
    clean = 0.25 * x
    # the chain output is clean and the stage pair distorts, so reading the wrong pair is caught
    write_raw(tmp_path / "hd3.raw", {"time": time, "v(outp)": 0.3 + clean / 2, "v(outn)": 0.3 - clean / 2,
                                     "v(x.a)": 0.8 + stage, "v(x.b)": np.full_like(time, 0.8)})
    expected = 20 * math.log10(abs(a3) * amplitude**2 / (4 * a1 + 3 * a3 * amplitude**2))

    result = measure("hd3", tmp_path, "--nodes", "x.a,x.b", "--label", "vga1")
    assert result.code == 0
    assert set(result.figures) == {"vga1_hd3_dbc", "vga1_hd2_dbc", "vga1_vpp_mv"}
    assert result.figures["vga1_hd3_dbc"] == pytest.approx(expected, abs=0.1)
    swapped = measure("hd3", tmp_path, "--nodes", "x.b,x.a", "--label", "vga1")
    assert swapped.figures["vga1_hd3_dbc"] == pytest.approx(expected, abs=0.1)
    assert measure("hd3", tmp_path).figures["hd3_dbc"] < expected - 40
    measure("hd3", tmp_path, "--nodes", "x.a,x.c").assert_failed()
    measure("hd3", tmp_path, "--nodes", "x.a").assert_failed()


# SWING WINDOW
def scaled_cubic(time, a3, swing, which):
    """A cubic of a unit tone, y = x + a3 x^3, scaled so that the named swing is swing (V).
    Twice the fundamental is 2 (1 + 0.75 a3) and the peak-to-peak value 2 (1 + a3)."""
    fundamental, peak_to_peak = 2 * (1 + 0.75 * a3), 2 * (1 + a3)
    scale = swing / (fundamental if which == "fund" else peak_to_peak)
    return scale * cubic_tone(time, 1.0, 1.0, 0.0, a3)[0]


# a3 = -0.1 leaves the peak-to-peak value 2.7% under the fundamental, +0.1 over it, so the
# other swing lies outside 500 to 505 mV each time and only the smaller one decides
@pytest.mark.parametrize("a3, which, judged", [
    (-0.1, "pp", True), (-0.1, "fund", False), (0.1, "fund", True), (0.1, "pp", False),
], ids=["pp smaller in window", "fund larger in window", "fund smaller in window", "pp larger in window"])
def test_smaller_swing_decides(tmp_path, measure, a3, which, judged):
    time = jittered_time(12 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, scaled_cubic(time, a3, 0.502, which))

    result = measure("hd3", tmp_path, "--window", "500,505")

    assert result.code == 0, result.stderr
    assert result.figures[f"swing_{which}_mv"] == pytest.approx(502.0, abs=0.3)
    if judged:
        assert set(result.figures) == {"hd3_dbc", "hd2_dbc", "swing_fund_mv", "swing_pp_mv"}
    else:
        assert set(result.figures) == {"swing_fund_mv", "swing_pp_mv"}


@pytest.mark.parametrize("swing, judged", [(0.4995, False), (0.5005, True), (0.5045, True), (0.5055, False)])
def test_window_ends(tmp_path, measure, swing, judged):
    time = jittered_time(12 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, scaled_cubic(time, -0.1, swing, "pp"))

    result = measure("hd3", tmp_path, "--window", "500,505")

    assert ("hd3_dbc" in result.figures) == judged
    assert result.figures["swing_pp_mv"] == pytest.approx(swing * 1e3, abs=0.1)


@pytest.mark.parametrize("window", ["500", "500,505,510", "505,500", "a,505", "nan,505", "0,505", "500;505"])
def test_garbled_window_fails(tmp_path, measure, window):
    time = jittered_time(12 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, scaled_cubic(time, -0.1, 0.502, "pp"))

    measure("hd3", tmp_path, "--window", window).assert_failed()


def test_window_on_labelled_pair_fails(tmp_path, measure):
    time = jittered_time(12 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, scaled_cubic(time, -0.1, 0.502, "pp"))

    measure("hd3", tmp_path, "--window", "500,505", "--label", "vga1").assert_failed()


# SNDR
AMPLITUDE = 0.25
NOISE_DENSITY = 30e-9  # V/sqrt(Hz), flat


def harmonic_record(harmonics, periods=12):
    time = jittered_time(periods / F0, 1 / (200 * F0))
    vout = AMPLITUDE * np.cos(2 * math.pi * F0 * time + 0.3)
    for k, level_dbc in harmonics.items():
        vout += AMPLITUDE * 10 ** (level_dbc / 20) * np.cos(2 * math.pi * k * F0 * time + 0.5 * k)
    return time, vout


def write_noise(directory, density):
    frequency = log_sweep(10e3, 1e9, 40)
    write_raw(directory / "noise.raw", {"frequency": frequency, "onoise_spectrum": density(frequency)})


def test_sndr_known_answer(tmp_path, measure):
    # the fifth lies on the band end and counts, the sixth lies above it
    harmonics = {2: -40.0, 3: -35.0, 5: -45.0, 6: -20.0}
    write_tone(tmp_path, *harmonic_record(harmonics))
    write_noise(tmp_path, lambda frequency: np.full(frequency.size, NOISE_DENSITY))

    result = measure("hd3", tmp_path, "--sndr-band", "10e3,1e9")

    assert result.code == 0, result.stderr
    distortion = sum((AMPLITUDE * 10 ** (harmonics[k] / 20)) ** 2 / 2 for k in (2, 3, 5))
    noise_power = NOISE_DENSITY**2 * (1e9 - 10e3)
    expected = 10 * math.log10((AMPLITUDE**2 / 2) / (distortion + noise_power))
    assert result.figures["sndr_db"] == pytest.approx(expected, abs=0.05)
    assert result.figures["hd3_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert result.figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_sndr_band_start(tmp_path, measure):
    # all the noise lies under 1 MHz, so a band from 1 MHz leaves the distortion alone
    harmonics = {3: -40.0}
    write_tone(tmp_path, *harmonic_record(harmonics))
    write_noise(tmp_path, lambda frequency: np.where(frequency < 1e6, 1e-5, 0.0))

    from_start = measure("hd3", tmp_path, "--sndr-band", "10e3,1e9").figures["sndr_db"]
    above = measure("hd3", tmp_path, "--sndr-band", "1.1e6,1e9").figures["sndr_db"]

    assert above == pytest.approx(40.0, abs=0.05)
    assert from_start < above - 10


def test_short_swing_prints_swings_without_noise(tmp_path, measure):
    time = jittered_time(12 / F0, 1 / (200 * F0))
    write_tone(tmp_path, time, scaled_cubic(time, -0.1, 0.45, "pp"))

    result = measure("hd3", tmp_path, "--window", "500,505", "--sndr-band", "10e3,1e9")

    assert result.code == 0, result.stderr
    assert set(result.figures) == {"swing_fund_mv", "swing_pp_mv"}


def test_sndr_without_noise_fails(tmp_path, measure):
    write_tone(tmp_path, *harmonic_record({3: -40.0}))

    measure("hd3", tmp_path, "--sndr-band", "10e3,1e9").assert_failed()


@pytest.mark.parametrize("damage", ["negative", "nan", "short"])
def test_damaged_noise_fails(tmp_path, measure, damage):
    write_tone(tmp_path, *harmonic_record({3: -40.0}))
    if damage == "negative":
        write_noise(tmp_path, lambda frequency: np.full(frequency.size, -NOISE_DENSITY))
    elif damage == "nan":
        write_noise(tmp_path, lambda frequency: np.where(frequency > 1e8, np.nan, NOISE_DENSITY))
    else:
        frequency = log_sweep(10e3, 1e8, 40)
        write_raw(tmp_path / "noise.raw", {"frequency": frequency,
                                           "onoise_spectrum": np.full(frequency.size, NOISE_DENSITY)})

    measure("hd3", tmp_path, "--sndr-band", "10e3,1e9").assert_failed()


@pytest.mark.parametrize("band", ["1e9", "1e9,10e3", "10e3,100e6", "x,1e9"],
                         ids=["one number", "reversed", "under the second harmonic", "not a number"])
def test_garbled_sndr_band_fails(tmp_path, measure, band):
    write_tone(tmp_path, *harmonic_record({3: -40.0}))
    write_noise(tmp_path, lambda frequency: np.full(frequency.size, NOISE_DENSITY))

    measure("hd3", tmp_path, "--sndr-band", band).assert_failed()


def test_sndr_in_a_fresh_interpreter(tmp_path):
    # model.sndr imports measure.hd3, so the post's own command line must reach it too
    write_tone(tmp_path, *harmonic_record({3: -40.0}))
    write_noise(tmp_path, lambda frequency: np.full(frequency.size, NOISE_DENSITY))

    result = subprocess.run([sys.executable, "-m", "measure", "hd3", "--dir", str(tmp_path), "--sndr-band",
                             "10e3,1e9"], cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True,
                            timeout=60)

    assert result.returncode == 0, result.stderr
    assert "sndr_db = " in result.stdout
