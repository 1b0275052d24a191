import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# WORST-CASE PICK
def worst(values, rule):
    """Pick the worst of several values of one figure.

    rule is "magnitude" (the largest absolute value, never negative),
    "least" or "largest".
    """
    picked = np.asarray(list(values), dtype=float)
    if picked.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(picked)):
        raise MeasureError("a value to pick the worst from is not finite")

    if rule == "magnitude":
        return float(np.max(np.abs(picked)))
    if rule == "least":
        return float(np.min(picked))
    if rule == "largest":
        return float(np.max(picked))
    raise ValueError(f"unknown worst-case rule {rule!r}")


# SWEEP HELPERS
def db(magnitude):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude)


def check_sweep(frequency, name):
    if frequency.size < 2:
        raise MeasureError(f"{name}: sweep has fewer than two points")
    if np.any(frequency <= 0.0):
        raise MeasureError(f"{name}: sweep has a frequency at or below zero")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasureError(f"{name}: sweep frequencies do not increase")


def inside_sweep(frequency, target, name, what):
    """Return target, pulled onto the sweep end if it lies within rounding of it."""
    low, high = frequency[0], frequency[-1]
    tolerance = 1e-6
    if low * (1.0 - tolerance) <= target < low:
        return low
    if high < target <= high * (1.0 + tolerance):
        return high
    if not low <= target <= high:
        raise MeasureError(
            f"{name}: {what} {target:.4g} Hz lies outside the sweep "
            f"({low:.4g} to {high:.4g} Hz)"
        )
    return target


def value_at_log(frequency, values, target):
    """Interpolate values linearly in log frequency, target within the sweep."""
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def crossing(frequency, level_db, start, level, direction):
    """First frequency from start (up for direction +1, down for -1) where
    level_db falls to level or below, interpolated in log frequency.

    Return None when the sweep ends first.
    """
    log_frequency = np.log10(frequency)
    log_start = math.log10(start)
    previous_log = log_start
    previous_level = float(np.interp(log_start, log_frequency, level_db))

    if direction > 0:
        order = np.flatnonzero(frequency > start)
    else:
        order = np.flatnonzero(frequency < start)[::-1]

    for index in order:
        here = level_db[index]
        if here <= level:
            fraction = (previous_level - level) / (previous_level - here)
            return 10.0 ** (previous_log + fraction * (log_frequency[index] - previous_log))
        previous_log = log_frequency[index]
        previous_level = here
    return None


# OUTPUT
def format_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def node_pair(text):
    """Vector names v(P) and v(N) from "P,N"."""
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != 2 or not all(parts):
        raise MeasureError(f"--nodes wants two node names P,N, not {text!r}")
    return f"v({parts[0]})", f"v({parts[1]})"


def add_node_arguments(parser, about):
    parser.add_argument("--nodes", default="outp,outn",
                        help="the differential pair P,N to measure (default outp,outn)")
    parser.add_argument("--label", help=f"prefix for the figure names; with it, {about}")


def read_plain_text(directory, name):
    """The text of a file that a testbench wrote into its run folder; missing or binary fails."""
    path = Path(directory) / name
    if not path.is_file():
        raise MeasureError(f"{name}: missing in {directory}")
    try:
        return path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{name}: not plain text") from None
