import math

import numpy as np

from .common import MeasureError, read_plain_text
from .rawfile import read_vectors, real_vector

RAW = "gain_step.raw"
SCHEDULE = "gain_step.txt"
VECTORS = ("time", "v(outp)", "v(outn)", "v(probe)")
KEYS = ("edge_ns", "frequency", "burst_periods", "starts_ns")

ZT_BAND_DB = 0.5
LEVEL_BAND_V = 5e-3
SETTLED_SHARE = 0.5      # of the record after the edge
TAIL_SHARE = 0.25        # of the record after the edge, at its end
TAIL_DRIFT_SHARE = 0.1   # of the band
GRID = 64                # points a tone period for the fit
RING_PERIODS = 0.5       # after a burst, left out of the level
SNAP = 0.01              # of a period, from a burst start to its sample


def add_arguments(parser):
    pass


# SCHEDULE FILE
def parse_schedule(text):
    """Edge time, tone frequency, burst length in periods and burst starts, from the
    lines that the deck echoes (ngspice may quote a whole line)."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.replace('"', " ").split()
        if not words:
            continue
        key = words[0].lower()
        if key not in KEYS:
            raise MeasureError(f"{SCHEDULE}: line {number} starts with an unknown key {words[0]!r}")
        if key in found:
            raise MeasureError(f"{SCHEDULE}: {key} is given twice")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{SCHEDULE}: line {number} holds a word that is not a number") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{SCHEDULE}: {key} has no finite value")
        if key != "starts_ns" and len(values) != 1:
            raise MeasureError(f"{SCHEDULE}: {key} wants one value, not {len(values)}")
        found[key] = values

    for key in KEYS:
        if key not in found:
            raise MeasureError(f"{SCHEDULE}: no {key} line")

    frequency = found["frequency"][0]
    periods = found["burst_periods"][0]
    starts = np.asarray(found["starts_ns"]) * 1e-9
    if frequency <= 0.0:
        raise MeasureError(f"{SCHEDULE}: frequency must be positive")
    if periods < 2 or periods != int(periods):
        raise MeasureError(f"{SCHEDULE}: burst_periods must be a whole number of at least 2")
    if np.any(np.diff(starts) < periods / frequency):
        raise MeasureError(f"{SCHEDULE}: bursts overlap or run backwards")
    return {
        "edge": found["edge_ns"][0] * 1e-9,
        "frequency": frequency,
        "periods": int(periods),
        "starts": starts,
    }


# TONE READING
def fit_tone(time, values, start, frequency):
    """Phasor of the tone over one period from start, beside a ramp and the level at
    the period's middle."""
    period = 1.0 / frequency
    grid = start + period * np.arange(GRID) / GRID
    samples = np.interp(grid, time, values)
    phase = 2.0 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones(GRID), phase - np.pi, np.cos(phase), np.sin(phase)])
    level, _, cosine, sine = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return complex(cosine, sine), level


def read_bursts(time, output, probe, schedule):
    """Transimpedance (ohm) and mean output level (V) of the last period of every
    burst, with the time of that period's middle."""
    period = 1.0 / schedule["frequency"]
    length = schedule["periods"] * period
    middles, impedances, levels = [], [], []
    for start in schedule["starts"]:
        if start + length > time[-1] + SNAP * period:
            raise MeasureError(f"{RAW}: the burst at {start * 1e9:.6g} ns runs past the record")
        nearest = int(np.argmin(np.abs(time - start)))
        if abs(time[nearest] - start) > SNAP * period:
            raise MeasureError(f"{RAW}: no time point at the burst start {start * 1e9:.6g} ns")
        start = time[nearest]

        read_from = start + length - period
        tone, level = fit_tone(time, output, read_from, schedule["frequency"])
        reference, _ = fit_tone(time, probe, read_from, schedule["frequency"])
        if abs(reference) == 0.0:
            raise MeasureError(f"{RAW}: no probe tone in the burst at {start * 1e9:.6g} ns")
        middles.append(read_from + period / 2)
        impedances.append(abs(tone) / abs(reference))
        levels.append(level)
    return np.array(middles), np.array(impedances), np.array(levels)


def quiet_level(time, output, schedule):
    """Output samples outside the bursts and their ringing."""
    period = 1.0 / schedule["frequency"]
    quiet = np.ones(time.size, dtype=bool)
    for start in schedule["starts"]:
        quiet &= ~((time > start) & (time < start + (schedule["periods"] + RING_PERIODS) * period))
    return time[quiet], output[quiet]


# SETTLING
def settle_time(time, values, final, band, edge):
    """Time from the edge to where values last enter final +- band, interpolated
    between the last sample outside and the next one. Zero if none is outside."""
    after = time >= edge
    time, deviation = time[after], np.abs(values[after] - final)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return math.inf
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - edge


def check_settled(name, time, values, settle, band, edge, end, scale, unit):
    # The final value is the record's last, so a record cut short while the value still
    # moves would settle by definition. Both shares guard against that.
    record = end - edge
    if settle > SETTLED_SHARE * record:
        raise MeasureError(
            f"{name} settles {settle * 1e6:.4g} us after the edge, later than "
            f"{SETTLED_SHARE:g} of the {record * 1e6:.4g} us record"
        )
    tail = values[time >= end - TAIL_SHARE * record]
    drift = float(np.ptp(tail)) if tail.size else 0.0
    if drift > TAIL_DRIFT_SHARE * band:
        raise MeasureError(
            f"{name} still drifts by {drift * scale:.3g} {unit} over the last "
            f"{TAIL_SHARE:g} of the record, more than {TAIL_DRIFT_SHARE * band * scale:.3g} {unit}"
        )


# FIGURES
def figures(time, output, probe, schedule):
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        raise MeasureError(f"{RAW}: time does not increase")
    edge, end = schedule["edge"], time[-1]
    if not time[0] <= edge < end:
        raise MeasureError(f"{RAW}: the edge at {edge * 1e9:.6g} ns lies outside the record")

    middles, impedances, burst_levels = read_bursts(time, output, probe, schedule)
    if not np.any(middles < edge) or np.count_nonzero(middles > edge) < 2:
        raise MeasureError(f"{SCHEDULE}: wants a burst before the edge and two after it")
    if np.any(impedances <= 0.0):
        raise MeasureError(f"{RAW}: no output tone in a burst")
    zt_db = 20.0 * np.log10(impedances)
    zt_final = zt_db[-1]
    zt_settle = settle_time(middles, zt_db, zt_final, ZT_BAND_DB, edge)
    check_settled("the transimpedance", middles, zt_db, zt_settle, ZT_BAND_DB, edge, end, 1.0, "dB")

    quiet_time, quiet_output = quiet_level(time, output, schedule)
    level_time = np.concatenate([quiet_time, middles])
    order = np.argsort(level_time, kind="stable")
    level_time = level_time[order]
    level = np.concatenate([quiet_output, burst_levels])[order]
    level_final = quiet_output[-1]
    level_settle = settle_time(level_time, level, level_final, LEVEL_BAND_V, edge)
    check_settled("the output level", level_time, level, level_settle, LEVEL_BAND_V, edge, end, 1e3, "mV")

    before = middles < edge
    after = level_time >= edge
    excursion = level[after] - level_final
    return {
        "zt_start_dbohm": float(zt_db[before][-1]),
        "zt_final_dbohm": float(zt_final),
        "zt_settle_us": zt_settle * 1e6,
        "level_start_mv": float(level[level_time < edge][-1]) * 1e3,
        "level_final_mv": float(level_final) * 1e3,
        "level_excursion_mv": float(excursion[np.argmax(np.abs(excursion))]) * 1e3,
        "level_settle_us": level_settle * 1e6,
        "record_us": (end - edge) * 1e6,
    }


def run(args):
    schedule = parse_schedule(read_plain_text(args.dir, SCHEDULE))

    vectors = read_vectors(args.dir, RAW, VECTORS)
    time = real_vector(vectors, "time", RAW)
    output = real_vector(vectors, "v(outp)", RAW) - real_vector(vectors, "v(outn)", RAW)
    probe = real_vector(vectors, "v(probe)", RAW)
    return figures(time, output, probe, schedule)
