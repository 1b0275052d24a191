import math

import numpy as np
import pytest

from rawwriter import log_sweep, write_raw

MIDBAND = 100e6


def band_pass(frequency, gain, f_low, f_high):
    s = 2j * math.pi * frequency
    high_pass = (s / (2 * math.pi * f_low)) / (1 + s / (2 * math.pi * f_low))
    low_pass = 1 / (1 + s / (2 * math.pi * f_high))
    return gain * high_pass * low_pass


def second_order(frequency, gain, f0, q):
    u = 1j * frequency / f0
    return gain / (1 + u / q + u**2)


def corner(response, reference, low, high):
    """Frequency between low and high where |response| is 3 dB under reference,
    found by bisection on the closed form."""
    target = reference * 10 ** (-3 / 20)
    rising = abs(response(high)) > abs(response(low))
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (abs(response(middle)) < target) == rising:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def write_zt(directory, frequency, zt):
    # a common-mode response in both outputs must cancel in outp - outn
    common = 0.6 + 0.3 / (1 + 1j * frequency / 1e8)
    write_raw(directory / "ac.raw",
              {"frequency": frequency, "v(outp)": common + zt / 2, "v(outn)": common - zt / 2})


# BOTH EDGES
@pytest.mark.parametrize("f_low, f_high", [(50e3, 2e9), (1e6, 500e6)])
def test_band_pass_edges(tmp_path, measure, f_low, f_high):
    frequency = log_sweep(1e3, 100e9, 20)
    zt = band_pass(frequency, 5e3, f_low, f_high)
    write_zt(tmp_path, frequency, zt)

    result = measure("ac", tmp_path)

    assert result.code == 0
    def response(f):
        return band_pass(f, 5e3, f_low, f_high)

    reference = abs(response(MIDBAND))
    assert result.figures["zt_dbohm"] == pytest.approx(20 * math.log10(reference), abs=0.01)
    assert result.figures["f_low_khz"] == pytest.approx(corner(response, reference, 1e3, MIDBAND) / 1e3, rel=0.005)
    assert result.figures["f_high_ghz"] == pytest.approx(corner(response, reference, MIDBAND, 100e9) / 1e9, rel=0.005)
    # a first-order band-pass peaks at the centre of its band, which 100 MHz need not be
    centre = math.sqrt(f_low * f_high)
    assert result.figures["peaking_db"] == pytest.approx(20 * math.log10(abs(response(centre)) / reference), abs=0.01)
    assert result.figures["light_500mvpp_ua"] == pytest.approx(0.5 / reference * 1e6, rel=1e-3)


def test_zt_level_and_light(tmp_path, measure):
    frequency = log_sweep(1e3, 100e9, 20)
    write_zt(tmp_path, frequency, band_pass(frequency, 5e3, 10e3, 20e9))

    result = measure("ac", tmp_path)

    assert result.figures["zt_dbohm"] == pytest.approx(73.98, abs=0.02)
    assert result.figures["light_500mvpp_ua"] == pytest.approx(100.0, rel=2e-3)


def test_no_low_corner_fails(tmp_path, measure):
    frequency = log_sweep(1e3, 100e9, 20)
    write_zt(tmp_path, frequency, band_pass(frequency, 5e3, 1e-3, 2e9))

    measure("ac", tmp_path).assert_failed()


def test_no_high_corner_fails(tmp_path, measure):
    frequency = log_sweep(1e3, 10e9, 20)
    write_zt(tmp_path, frequency, band_pass(frequency, 5e3, 50e3, 1e12))

    measure("ac", tmp_path).assert_failed()


def test_midband_outside_sweep_fails(tmp_path, measure):
    frequency = log_sweep(1e3, 50e6, 20)
    write_zt(tmp_path, frequency, band_pass(frequency, 5e3, 50e3, 2e9))

    measure("ac", tmp_path).assert_failed()


def test_ngspice_band_pass(measure, ngspice_case):
    result = measure("ac", ngspice_case("bandpass"))

    def response(f):
        return band_pass(f, 2e3, 100e3, 3e9)

    reference = abs(response(MIDBAND))
    assert result.figures["zt_dbohm"] == pytest.approx(20 * math.log10(reference), abs=0.01)
    assert result.figures["f_low_khz"] == pytest.approx(corner(response, reference, 1e3, MIDBAND) / 1e3, rel=0.005)
    assert result.figures["f_high_ghz"] == pytest.approx(corner(response, reference, MIDBAND, 100e9) / 1e9, rel=0.005)
    assert result.figures["light_500mvpp_ua"] == pytest.approx(0.5 / reference * 1e6, rel=1e-3)


# PEAKING
def test_second_order_peaking(tmp_path, measure):
    f0, q = 3e9, 1.5
    frequency = log_sweep(1e3, 100e9, 200)
    zt = band_pass(frequency, 1.0, 10e3, 1e15) * second_order(frequency, 2e3, f0, q)
    write_zt(tmp_path, frequency, zt)

    result = measure("ac", tmp_path)

    reference_db = 20 * math.log10(abs(second_order(MIDBAND, 1.0, f0, q)))
    peak_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q**2)))
    assert result.figures["peaking_db"] == pytest.approx(peak_db - reference_db, abs=0.02)

    # -3 dB point of the second-order section, from |H|^2 = 1/2
    b = 2 - 1 / q**2
    u = math.sqrt((b + math.sqrt(b**2 + 4)) / 2)
    assert result.figures["f_high_ghz"] == pytest.approx(u * f0 / 1e9, rel=0.01)


def resonance(frequency, f0, q):
    """A band-pass bump of unit height at f0 over a flat unit response."""
    u = 1j * frequency / f0
    return 1 + (u / q) / (1 + u / q + u**2)


@pytest.mark.parametrize("f0", [150e3, 500e6])
def test_peaking_below_and_above_midband(tmp_path, measure, f0):
    # the same bump, 20*log10(1.3) = 2.28 dB, once below and once above midband
    frequency = log_sweep(1e3, 100e9, 200)
    zt = band_pass(frequency, 2e3, 10e3, 20e9) * (1 + 0.3 * (resonance(frequency, f0, 2.0) - 1))
    write_zt(tmp_path, frequency, zt)

    result = measure("ac", tmp_path)

    response = np.abs(zt)
    reference = abs(band_pass(MIDBAND, 2e3, 10e3, 20e9) * (1 + 0.3 * (resonance(MIDBAND, f0, 2.0) - 1)))
    assert result.figures["peaking_db"] == pytest.approx(20 * math.log10(response.max() / reference), abs=0.02)
    assert result.figures["peaking_db"] == pytest.approx(2.28, abs=0.1)


def test_midband_option(tmp_path, measure):
    frequency = log_sweep(1e3, 100e9, 20)
    write_zt(tmp_path, frequency, band_pass(frequency, 5e3, 50e3, 2e9))

    result = measure("ac", tmp_path, "--midband", "1e6")

    reference = abs(band_pass(1e6, 5e3, 50e3, 2e9))
    assert result.figures["zt_dbohm"] == pytest.approx(20 * math.log10(reference), abs=0.01)
    assert result.figures["peaking_db"] == pytest.approx(20 * math.log10(5e3 / reference), abs=0.02)


# INNER NODE PAIRS
def test_labelled_stage_pair(tmp_path, measure):
    frequency = log_sweep(1e3, 100e9, 20)
    chain = band_pass(frequency, 5e3, 50e3, 1e9)
    # the stage has no lower corner of its own here, so only its level and upper corner exist
    stage = 300 / (1 + 1j * frequency / 3e9)
    write_raw(tmp_path / "ac.raw", {"frequency": frequency, "v(outp)": chain / 2, "v(outn)": -chain / 2,
                                    "v(x.tia_sig)": 0.3 + stage, "v(x.tia_ref)": 0.3 + 0 * frequency})

    result = measure("ac", tmp_path, "--nodes", "x.tia_sig,x.tia_ref", "--label", "tia")
    assert result.code == 0
    assert set(result.figures) == {"tia_zt_dbohm", "tia_f_high_ghz"}
    assert result.figures["tia_zt_dbohm"] == pytest.approx(20 * math.log10(abs(300 / (1 + 1j / 30))), abs=0.01)
    assert result.figures["tia_f_high_ghz"] == pytest.approx(3.0, rel=0.005)
    assert measure("ac", tmp_path).figures["f_high_ghz"] == pytest.approx(
        corner(lambda f: band_pass(f, 5e3, 50e3, 1e9), abs(band_pass(MIDBAND, 5e3, 50e3, 1e9)), MIDBAND, 100e9) / 1e9,
        rel=0.005)
    # without a label the whole set, lower corner included, is asked for and the stage has none
    measure("ac", tmp_path, "--nodes", "x.tia_sig,x.tia_ref").assert_failed()
    measure("ac", tmp_path, "--nodes", "x.tia_sig,x.nothing", "--label", "tia").assert_failed()
