import math

import numpy as np
import pytest

from measure.common import MeasureError
from model import fit
from rawwriter import log_sweep

LAW = {"zt_max": 12e3, "k1": 2.0, "k2": 3.0, "b_deg": 10.0, "v_th1": 0.5, "v_th2": 0.7, "v_s": 0.05}
PINS = np.linspace(0.0, 1.2, 13)
GRID = np.linspace(0.0, 1.2, 241)
UPPER_BAND = log_sweep(30e6, 10e9, 20)
NOISE_SWEEP = log_sweep(10e3, 1e9, 40)
NOISE = {"sn": 2e-23, "f_c": 1e6, "f_n": 600e6}
TOLERANCE = 0.02


def magnitude_db(frequency, f1, q1, f2, q2):
    return 20 * np.log10(np.abs(fit.response(frequency, f1, q1, f2, q2)))


def law_error_db(fitted, law):
    return np.max(np.abs(20 * np.log10(fit.gain_law(GRID, fitted) / fit.gain_law(GRID, law))))


def hd3_dbc(c3_in, c3_out, input_amplitude, output_amplitude):
    return 20 * np.log10((c3_in * input_amplitude**2 + c3_out * output_amplitude**2) / 4)


@pytest.fixture(scope="module")
def fitted_law():
    return fit.fit_gain_law(PINS, fit.gain_law(PINS, LAW))


# GAIN LAW
def test_gain_law_recovered(fitted_law):
    assert law_error_db(fitted_law, LAW) < 0.05
    assert fitted_law["max_error_db"] < 0.05
    assert fitted_law["zt_max"] == pytest.approx(LAW["zt_max"], rel=TOLERANCE)


def test_doubled_zt_max_doubles_the_fit(fitted_law):
    doubled = {**LAW, "zt_max": 2 * LAW["zt_max"]}

    result = fit.fit_gain_law(PINS, fit.gain_law(PINS, doubled))

    assert law_error_db(result, doubled) < 0.05
    assert result["zt_max"] == pytest.approx(2 * LAW["zt_max"], rel=TOLERANCE)
    assert result["zt_max"] / fitted_law["zt_max"] == pytest.approx(2.0, rel=TOLERANCE)


@pytest.mark.parametrize("share", [0.05, 0.4, 0.95])
def test_pin_for_zt_inverts_the_law(share):
    low, high = fit.gain_law(0.0, LAW), fit.gain_law(1.2, LAW)
    zt = low + share * (high - low)

    pin = fit.pin_for_zt(zt, LAW, 0.0, 1.2)

    assert 0.0 < pin < 1.2
    assert fit.gain_law(pin, LAW) == pytest.approx(zt, rel=1e-9)


@pytest.mark.parametrize("pin, factor", [(0.0, 0.9), (1.2, 1.1)])
def test_pin_for_zt_outside_the_law_fails(pin, factor):
    with pytest.raises(MeasureError):
        fit.pin_for_zt(factor * fit.gain_law(pin, LAW), LAW, 0.0, 1.2)


# UPPER POLES
@pytest.mark.parametrize("poles", [(1.2e9, 0.8, 3e9, 0.6), (1.5e9, 1.2, 2e9, 0.55)])
def test_poles_recovered(poles):
    result = fit.fit_poles(UPPER_BAND, magnitude_db(UPPER_BAND, *poles))

    assert [result[name] for name in fit.POLES] == pytest.approx(poles, rel=TOLERANCE)


def test_sections_in_either_order():
    result = fit.fit_poles(UPPER_BAND, magnitude_db(UPPER_BAND, 3e9, 0.6, 1.2e9, 0.8))

    assert [result[name] for name in fit.POLES] == pytest.approx((1.2e9, 0.8, 3e9, 0.6), rel=TOLERANCE)


def test_swapped_q_told_apart():
    original = (1.2e9, 0.8, 3e9, 0.6)
    swapped = (1.2e9, 0.6, 3e9, 0.8)

    result = fit.fit_poles(UPPER_BAND, magnitude_db(UPPER_BAND, *swapped))

    assert [result[name] for name in fit.POLES] == pytest.approx(swapped, rel=TOLERANCE)
    assert abs(result["q1"] / original[1] - 1) > 5 * TOLERANCE
    assert abs(result["q2"] / original[3] - 1) > 5 * TOLERANCE


@pytest.mark.parametrize("index", [0, 2], ids=["f1", "f2"])
def test_doubled_frequency_told_apart(index):
    original = (1.2e9, 0.8, 3e9, 0.6)
    altered = list(original)
    altered[index] *= 2

    result = fit.fit_poles(UPPER_BAND, magnitude_db(UPPER_BAND, *altered))

    assert [result[name] for name in fit.POLES] == pytest.approx(altered, rel=TOLERANCE)
    name = fit.POLES[index]
    assert result[name] / original[index] > 1 + 10 * TOLERANCE


def test_pole_laws_recovered():
    d = fit.degeneration(PINS, LAW)
    truth = {"f1": (1.6e9, 0.9e9, 0.1e9), "q1": (0.75, 0.6, -0.05),
             "f2": (4e9, 2.5e9, 0.3e9), "q2": (0.9, 0.55, 0.02)}
    poles = [{name: float(fit.pole_law(share, *truth[name])) for name in fit.POLES} for share in d]

    laws = fit.fit_pole_laws(d, poles)

    for name, (hi, lo, bow) in truth.items():
        assert laws[f"{name}_hi"] == pytest.approx(hi, rel=1e-6)
        assert laws[f"{name}_lo"] == pytest.approx(lo, rel=1e-6)
        assert laws[f"{name}_bow"] == pytest.approx(bow, rel=1e-6)


# LOWER CORNER
def test_low_corner_power_law_recovered():
    zt = fit.gain_law(PINS, LAW)

    result = fit.fit_low_corner(fit.low_corner(zt, 30e3, 1.1, LAW["zt_max"]), zt, LAW["zt_max"])

    assert result["f_low_max"] == pytest.approx(30e3, rel=1e-9)
    assert result["low_exp"] == pytest.approx(1.1, rel=1e-9)
    assert result["max_error_db"] == pytest.approx(0.0, abs=1e-9)


def test_low_corner_doubled_is_told_apart():
    zt = fit.gain_law(PINS, LAW)

    result = fit.fit_low_corner(fit.low_corner(zt, 60e3, 1.1, LAW["zt_max"]), zt, LAW["zt_max"])

    assert result["f_low_max"] == pytest.approx(60e3, rel=1e-9)
    assert result["low_exp"] == pytest.approx(1.1, rel=1e-9)


def test_low_corner_outlier_shows_in_error():
    zt = fit.gain_law(PINS, LAW)
    f_low = fit.low_corner(zt, 30e3, 1.0, LAW["zt_max"])
    f_low[4] *= 2

    result = fit.fit_low_corner(f_low, zt, LAW["zt_max"])

    assert result["max_error_db"] > 3.0


def test_low_corner_flat_transimpedance_fails():
    zt = np.full(PINS.size, 1e4)
    with pytest.raises(MeasureError):
        fit.fit_low_corner(np.full(PINS.size, 20e3), zt, 1e4)


# NOISE
def test_input_noise_recovered():
    result = fit.fit_input_noise(NOISE_SWEEP, fit.input_noise(NOISE_SWEEP, **NOISE))

    for name, value in NOISE.items():
        assert result[name] == pytest.approx(value, rel=TOLERANCE)


@pytest.mark.parametrize("name", ["f_c", "f_n"])
def test_doubled_noise_corner_told_apart(name):
    altered = {**NOISE, name: 2 * NOISE[name]}

    result = fit.fit_input_noise(NOISE_SWEEP, fit.input_noise(NOISE_SWEEP, **altered))

    for key, value in altered.items():
        assert result[key] == pytest.approx(value, rel=TOLERANCE)
    assert result[name] / NOISE[name] > 1 + 10 * TOLERANCE


# DISTORTION
# 500 mVpp out at both gain extremes, as the bench drives them
OUTPUT_AMPLITUDE = np.array([0.25, 0.25])
INPUT_AMPLITUDE = OUTPUT_AMPLITUDE / fit.gain_law(np.array([0.0, 1.2]), LAW)


@pytest.mark.parametrize("c3_in, c3_out", [(2e5, 0.1), (2e5, 0.0), (0.0, 0.1)])
def test_cubics_recovered(c3_in, c3_out):
    hd3 = hd3_dbc(c3_in, c3_out, INPUT_AMPLITUDE, OUTPUT_AMPLITUDE)

    result = fit.fit_cubics(hd3, INPUT_AMPLITUDE, OUTPUT_AMPLITUDE)

    assert result["c3_in"] == pytest.approx(c3_in, rel=1e-6, abs=1e-6 * 2e5)
    assert result["c3_out"] == pytest.approx(c3_out, rel=1e-6, abs=1e-6 * 0.1)


def test_cubics_kept_at_or_above_zero():
    # three gains whose HD3 asks for a negative output cubic; the free solution is refused
    output_amplitude = np.array([0.25, 0.2, 0.25])
    input_amplitude = output_amplitude / fit.gain_law(np.array([0.0, 0.6, 1.2]), LAW)
    target = 4 * 10 ** (hd3_dbc(2e5, 0.0, input_amplitude, output_amplitude) / 20)
    target *= [1.0, 1.0, 0.8]
    design = np.vstack((input_amplitude**2, output_amplitude**2)).T
    assert np.linalg.lstsq(design, target, rcond=None)[0][1] < 0.0

    result = fit.fit_cubics(20 * np.log10(target / 4), input_amplitude, output_amplitude)

    single = np.sum(input_amplitude**2 * target) / np.sum(input_amplitude**4)
    assert result["c3_out"] == 0.0
    assert result["c3_in"] == pytest.approx(single, rel=1e-9)


# REFUSED INPUTS
def spoiled(values, index, value):
    values = np.array(values, dtype=float)
    values[index] = value
    return values


def test_pole_fit_needs_eight_points():
    frequency = log_sweep(100e6, 10e9, 3)
    with pytest.raises(MeasureError):
        fit.fit_poles(frequency, magnitude_db(frequency, 1.2e9, 0.8, 3e9, 0.6))


def test_pole_fit_needs_eight_points_above_the_floor():
    frequency = log_sweep(300e6, 30e9, 4)
    with pytest.raises(MeasureError):
        fit.fit_poles(frequency, magnitude_db(frequency, 1.2e9, 0.8, 3e9, 0.6))


@pytest.mark.parametrize("frequency", [
    UPPER_BAND[::-1],
    spoiled(UPPER_BAND, 6, UPPER_BAND[5]),
    spoiled(UPPER_BAND, [5, 6], UPPER_BAND[[6, 5]]),
], ids=["falling", "repeated", "swapped"])
def test_pole_fit_needs_rising_frequencies(frequency):
    with pytest.raises(MeasureError):
        fit.fit_poles(frequency, magnitude_db(UPPER_BAND, 1.2e9, 0.8, 3e9, 0.6))


def test_pole_fit_needs_the_floor():
    frequency = UPPER_BAND[UPPER_BAND <= 2e9]
    with pytest.raises(MeasureError):
        fit.fit_poles(frequency, magnitude_db(frequency, 1.2e9, 0.8, 3e9, 0.6))


def test_gain_law_needs_ten_pins():
    with pytest.raises(MeasureError):
        fit.fit_gain_law(PINS[:9], fit.gain_law(PINS[:9], LAW))


def test_flat_gain_law_fails():
    with pytest.raises(MeasureError):
        fit.fit_gain_law(PINS, np.full(PINS.size, 5e3))


@pytest.mark.parametrize("d", [np.array([0.1, 0.9]), np.array([0.3, 0.45, 0.6, 0.75])], ids=["two", "narrow"])
def test_pole_laws_need_the_gain_range(d):
    poles = [{"f1": 1e9, "q1": 0.7, "f2": 3e9, "q2": 0.7}] * d.size
    with pytest.raises(MeasureError):
        fit.fit_pole_laws(d, poles)


def test_infinite_low_corner_fails():
    zt = fit.gain_law(PINS, LAW)
    with pytest.raises(MeasureError):
        fit.fit_low_corner(spoiled(1.5 * zt, 3, math.inf), zt, LAW["zt_max"])


@pytest.mark.parametrize("frequency, power", [
    (NOISE_SWEEP[:5], fit.input_noise(NOISE_SWEEP[:5], **NOISE)),
    (NOISE_SWEEP, -fit.input_noise(NOISE_SWEEP, **NOISE)),
    (NOISE_SWEEP, spoiled(fit.input_noise(NOISE_SWEEP, **NOISE), 7, 0.0)),
    (NOISE_SWEEP, spoiled(fit.input_noise(NOISE_SWEEP, **NOISE), 7, math.nan)),
    (NOISE_SWEEP, spoiled(fit.input_noise(NOISE_SWEEP, **NOISE), 7, math.inf)),
    (spoiled(NOISE_SWEEP, 0, -10e3), fit.input_noise(NOISE_SWEEP, **NOISE)),
    (spoiled(NOISE_SWEEP, 7, math.nan), fit.input_noise(NOISE_SWEEP, **NOISE)),
    (spoiled(NOISE_SWEEP, -1, math.inf), fit.input_noise(NOISE_SWEEP, **NOISE)),
    (NOISE_SWEEP[::-1], fit.input_noise(NOISE_SWEEP[::-1], **NOISE)),
], ids=["five points", "negative", "zero", "nan", "infinite", "negative frequency", "nan frequency",
        "infinite frequency", "falling frequency"])
def test_bad_noise_fails(frequency, power):
    with pytest.raises(MeasureError):
        fit.fit_input_noise(frequency, power)


HD3 = hd3_dbc(2e5, 0.1, INPUT_AMPLITUDE, OUTPUT_AMPLITUDE)


@pytest.mark.parametrize("hd3, input_amplitude, output_amplitude", [
    (HD3[:1], INPUT_AMPLITUDE[:1], OUTPUT_AMPLITUDE[:1]),
    (HD3, INPUT_AMPLITUDE[:1], OUTPUT_AMPLITUDE),
    (spoiled(HD3, 0, math.nan), INPUT_AMPLITUDE, OUTPUT_AMPLITUDE),
    (spoiled(HD3, 0, math.inf), INPUT_AMPLITUDE, OUTPUT_AMPLITUDE),
    (HD3, -INPUT_AMPLITUDE, OUTPUT_AMPLITUDE),
    (HD3, INPUT_AMPLITUDE, spoiled(OUTPUT_AMPLITUDE, 1, 0.0)),
    (HD3, spoiled(INPUT_AMPLITUDE, 1, math.nan), OUTPUT_AMPLITUDE),
    (HD3, INPUT_AMPLITUDE, spoiled(OUTPUT_AMPLITUDE, 1, math.inf)),
], ids=["one gain", "lengths differ", "nan hd3", "infinite hd3", "negative amplitude", "zero amplitude",
        "nan amplitude", "infinite amplitude"])
def test_bad_cubic_input_fails(hd3, input_amplitude, output_amplitude):
    with pytest.raises(MeasureError):
        fit.fit_cubics(hd3, input_amplitude, output_amplitude)
