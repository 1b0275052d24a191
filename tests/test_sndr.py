import math

import numpy as np
import pytest

from measure.common import MeasureError
from model.sndr import sndr_db, tone_powers, worst_sndr

F0 = 200e6
PERIODS = 8
AMPLITUDE = 0.25
HARMONICS = {2: AMPLITUDE * 10 ** (-60 / 20), 3: AMPLITUDE * 10 ** (-50 / 20)}
NOISE_RMS = 0.5e-3


def tone_record(harmonics, periods=48, seed=1):
    """A tone of AMPLITUDE at F0 with the given harmonic amplitudes, on uneven time
    points like a transient's, every step under 1/200 of a period."""
    generator = np.random.default_rng(seed)
    step = 1 / (200 * F0)
    steps = step * generator.uniform(0.4, 1.0, int(2.5 * periods / (F0 * step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / F0]
    vout = AMPLITUDE * np.cos(2 * math.pi * F0 * time + 0.3)
    for k, amplitude in harmonics.items():
        vout += amplitude * np.cos(2 * math.pi * k * F0 * time + 0.7 * k)
    return time, vout


def closed_form_db(harmonics, noise_rms):
    distortion = sum(amplitude**2 / 2 for amplitude in harmonics.values())
    return 10 * math.log10((AMPLITUDE**2 / 2) / (distortion + noise_rms**2))


# KNOWN TONE
def test_sndr_of_known_tone():
    time, vout = tone_record(HARMONICS)

    signal, distortion = tone_powers(time, vout, F0, PERIODS, 1e9)

    assert signal == pytest.approx(AMPLITUDE**2 / 2, rel=1e-3)
    assert distortion == pytest.approx((HARMONICS[2] ** 2 + HARMONICS[3] ** 2) / 2, rel=0.01)
    assert sndr_db(signal, distortion, NOISE_RMS) == pytest.approx(closed_form_db(HARMONICS, NOISE_RMS), abs=0.05)


def test_noise_alone_and_distortion_alone():
    assert sndr_db(AMPLITUDE**2 / 2, 0.0, NOISE_RMS) == pytest.approx(closed_form_db({}, NOISE_RMS), abs=1e-9)
    assert sndr_db(AMPLITUDE**2 / 2, HARMONICS[3] ** 2 / 2, 0.0) == pytest.approx(50.0, abs=1e-9)


# BAND END
# the sixth, 30 dB under the tone, and the seventh lie above every band end here
@pytest.mark.parametrize("band_end, counted", [(1e9, (2, 3, 5)), (700e6, (2, 3)), (500e6, (2,))])
def test_harmonics_above_band_end_ignored(band_end, counted):
    harmonics = {**HARMONICS, 5: AMPLITUDE * 10 ** (-55 / 20), 6: AMPLITUDE * 10 ** (-30 / 20),
                 7: AMPLITUDE * 10 ** (-35 / 20)}
    time, vout = tone_record(harmonics)

    signal, distortion = tone_powers(time, vout, F0, PERIODS, band_end)

    inside = {k: harmonics[k] for k in counted}
    assert sndr_db(signal, distortion, NOISE_RMS) == pytest.approx(closed_form_db(inside, NOISE_RMS), abs=0.05)


# WORST LEVEL
@pytest.mark.parametrize("levels, least, level", [
    ({80.0: 40.0, 200.0: 48.0, 630.0: 55.0}, 40.0, 80.0),
    ({80.0: 55.0, 200.0: 48.0, 630.0: 40.0}, 40.0, 630.0),
    ({80.0: 48.0, 200.0: 40.0, 630.0: 55.0}, 40.0, 200.0),
], ids=["rising", "falling", "middle"])
def test_worst_sndr_either_order(levels, least, level):
    assert worst_sndr(levels) == (least, level)


# REFUSED INPUTS
def test_no_level_fails():
    with pytest.raises(MeasureError):
        worst_sndr({})


@pytest.mark.parametrize("signal, distortion, noise_rms", [
    (math.nan, 1e-7, NOISE_RMS),
    (0.03, math.nan, NOISE_RMS),
    (0.03, 1e-7, math.nan),
    (math.inf, 1e-7, NOISE_RMS),
    (-0.03, 1e-7, NOISE_RMS),
    (0.03, -1e-7, NOISE_RMS),
    (0.03, 1e-7, -NOISE_RMS),
    (0.0, 1e-7, NOISE_RMS),
    (0.03, 0.0, 0.0),
], ids=["nan signal", "nan distortion", "nan noise", "infinite signal", "negative signal",
        "negative distortion", "negative noise", "no signal", "undecided"])
def test_bad_powers_fail(signal, distortion, noise_rms):
    with pytest.raises(MeasureError):
        sndr_db(signal, distortion, noise_rms)


def test_short_record_fails():
    time, vout = tone_record(HARMONICS, periods=7.5)
    with pytest.raises(MeasureError):
        tone_powers(time, vout, F0, PERIODS, 1e9)


def test_band_end_under_second_harmonic_fails():
    time, vout = tone_record(HARMONICS)
    with pytest.raises(MeasureError):
        tone_powers(time, vout, F0, PERIODS, 1.5 * F0)


def test_silent_record_fails():
    time, vout = tone_record(HARMONICS)
    with pytest.raises(MeasureError):
        tone_powers(time, np.zeros_like(vout), F0, PERIODS, 1e9)


def test_nan_in_window_fails():
    time, vout = tone_record(HARMONICS)
    vout[-100] = math.nan
    with pytest.raises(MeasureError):
        tone_powers(time, vout, F0, PERIODS, 1e9)


@pytest.mark.parametrize("band_end", [math.nan, math.inf], ids=["nan", "infinite"])
def test_non_finite_band_end_fails(band_end):
    time, vout = tone_record(HARMONICS)
    with pytest.raises(MeasureError):
        tone_powers(time, vout, F0, PERIODS, band_end)
