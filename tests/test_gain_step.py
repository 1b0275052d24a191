import math

import numpy as np
import pytest

from conftest import Result
from measure import gain_step
from measure.__main__ import main as measure_main
from rawwriter import write_raw

EDGE = 45e-9
PERIOD = 10e-9


@pytest.fixture
def measure_step(capsys):
    def run(directory):
        code = measure_main(["gain_step", "--dir", str(directory)])
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)

    return run


# SYNTHETIC RUNS
def burst_starts_ns(count, spacing=30, spread=1.06):
    index = np.arange(count)
    return np.floor(10.5 + spacing * (spread**index - 1) / (spread - 1))


def schedule_text(starts_ns, quoted=True):
    starts = "starts_ns " + " ".join(f"{start:g}" for start in starts_ns)
    if quoted:
        starts = f'"{starts}"'
    return f"edge_ns {EDGE * 1e9:g}\nfrequency 100000000\nburst_periods 2\n{starts}\n"


def exponential(start, final, tau):
    def value(time):
        fraction = np.exp(-np.clip(time - EDGE, 0.0, None) / tau)
        return final + (start - final) * fraction
    return value


def write_run(directory, starts_ns, zt_db, level, quoted=True):
    """gain_step.raw and gain_step.txt as the deck writes them, with the probe drawn
    with 8 points a period and the output zt * probe + level."""
    starts = np.asarray(starts_ns) * 1e-9
    tone_time = np.concatenate([start + np.arange(17) * PERIOD / 8 for start in starts])
    tone_value = np.tile(1e-6 * np.sin(2 * np.pi * np.arange(17) / 8), starts.size)
    end = starts[-1] + 2 * PERIOD + 20e-9

    fine = np.concatenate([start + np.arange(33) * PERIOD / 16 for start in starts])
    time = np.unique(np.concatenate([np.arange(0.0, end, 100e-9), fine, [end]]))
    probe = np.interp(time, tone_time, tone_value, left=0.0, right=0.0)
    output = 10 ** (zt_db(time) / 20) * probe + level(time)

    write_raw(directory / "gain_step.raw", {
        "time": time,
        "v(outp)": 0.6 + output / 2,
        "v(outn)": 0.6 - output / 2,
        "v(probe)": probe,
    })
    (directory / "gain_step.txt").write_text(schedule_text(starts_ns, quoted))


def expected_settle(start, final, tau, band):
    return tau * math.log(abs(start - final) / band)


# SETTLING
@pytest.mark.parametrize("zt_start, zt_final", [(55.0, 77.0), (81.0, 77.0)])
def test_settle_times_of_exponential_steps(tmp_path, measure_step, zt_start, zt_final):
    write_run(tmp_path, burst_starts_ns(99), exponential(zt_start, zt_final, 100e-9),
              exponential(1.7e-3, 1.7e-3 + 20e-3, 5e-6))

    result = measure_step(tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["zt_start_dbohm"] == pytest.approx(zt_start, abs=1e-3)
    assert figures["zt_final_dbohm"] == pytest.approx(zt_final, abs=1e-3)
    assert figures["zt_settle_us"] == pytest.approx(
        expected_settle(zt_start, zt_final, 100e-9, 0.5) * 1e6, abs=0.02)
    assert figures["level_start_mv"] == pytest.approx(1.7, abs=1e-3)
    assert figures["level_final_mv"] == pytest.approx(21.7, abs=1e-3)
    assert figures["level_excursion_mv"] == pytest.approx(-20.0, abs=0.2)
    assert figures["level_settle_us"] == pytest.approx(
        expected_settle(0.0, 20e-3, 5e-6, 5e-3) * 1e6, abs=0.05)


def test_no_change_settles_at_once(tmp_path, measure_step):
    write_run(tmp_path, burst_starts_ns(60), exponential(70.0, 70.0, 1e-7), exponential(0.0, 0.0, 1e-6))

    result = measure_step(tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["zt_settle_us"] == 0.0
    assert result.figures["level_settle_us"] == 0.0


def test_unquoted_schedule_reads_alike(tmp_path, measure_step):
    write_run(tmp_path, burst_starts_ns(80), exponential(55.0, 77.0, 1e-7), exponential(0.0, 0.0, 1e-6),
              quoted=False)

    assert measure_step(tmp_path).code == 0


def test_short_record_fails(tmp_path, measure_step):
    write_run(tmp_path, burst_starts_ns(50), exponential(55.0, 77.0, 1e-7), exponential(0.0, 20e-3, 5e-6))

    result = measure_step(tmp_path)

    result.assert_failed()
    assert "output level" in result.stderr


def test_slow_transimpedance_fails(tmp_path, measure_step):
    write_run(tmp_path, burst_starts_ns(60), exponential(55.0, 77.0, 3e-6), exponential(0.0, 0.0, 1e-6))

    result = measure_step(tmp_path)

    result.assert_failed()
    assert "transimpedance" in result.stderr


def test_drift_at_the_end_fails(tmp_path, measure_step):
    def drifting(time):
        return 2e-3 * time / 150e-6

    write_run(tmp_path, burst_starts_ns(99), exponential(55.0, 77.0, 1e-7), drifting)

    result = measure_step(tmp_path)

    result.assert_failed()
    assert "drifts" in result.stderr


# BROKEN INPUTS
def test_missing_files_fail(tmp_path, measure_step):
    measure_step(tmp_path).assert_failed()

    (tmp_path / "gain_step.txt").write_text(schedule_text(burst_starts_ns(10)))
    measure_step(tmp_path).assert_failed()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("edge_ns 45\n", ""),
    lambda text: text + "frequency 1e8\n",
    lambda text: text.replace("burst_periods 2", "burst_periods two"),
    lambda text: text.replace("burst_periods 2", "burst_periods 1"),
    lambda text: text.replace("frequency 100000000", "frequency 0"),
    lambda text: text.replace("starts_ns 10 40", "starts_ns 10 25"),
    lambda text: text + "amplitude 1e-6\n",
])
def test_bad_schedule_fails(tmp_path, measure_step, change):
    write_run(tmp_path, burst_starts_ns(80), exponential(55.0, 77.0, 1e-7), exponential(0.0, 0.0, 1e-6))
    path = tmp_path / "gain_step.txt"
    path.write_text(change(path.read_text()))

    measure_step(tmp_path).assert_failed()


def test_burst_past_the_record_fails(tmp_path, measure_step):
    starts = burst_starts_ns(80)
    write_run(tmp_path, starts, exponential(55.0, 77.0, 1e-7), exponential(0.0, 0.0, 1e-6))
    (tmp_path / "gain_step.txt").write_text(schedule_text(np.append(starts, starts[-1] + 1000)))

    result = measure_step(tmp_path)

    result.assert_failed()
    assert "past the record" in result.stderr


# NGSPICE
def test_ngspice_stand_in(ngspice_case, measure_step):
    result = measure_step(ngspice_case("gain_step"))

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["zt_start_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert figures["zt_final_dbohm"] == pytest.approx(20 * math.log10(3000), abs=0.01)

    # 1 to 3 kOhm with 200 ns: within 0.5 dB once 2 exp(-t/tau) < 3 (1 - 10^(-0.5/20)),
    # and the 10 ns edge adds about 5 ns
    zt_settle = 200e-9 * math.log(2 / (3 * (1 - 10 ** (-0.5 / 20)))) + 5e-9
    assert figures["zt_settle_us"] == pytest.approx(zt_settle * 1e6, abs=0.02)

    # 20 mV through 2 us, decaying from the end of the edge to 5 mV above what is left
    final = figures["level_final_mv"]
    assert figures["level_excursion_mv"] == pytest.approx(20.0, abs=0.3)
    level_settle = 2e-6 * math.log((figures["level_excursion_mv"] + final) / (5 + final)) + 10e-9
    assert figures["level_settle_us"] == pytest.approx(level_settle * 1e6, abs=0.02)
