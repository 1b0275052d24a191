import math

import numpy as np

from . import noise
from .common import MeasureError, add_node_arguments, check_sweep, node_pair
from .rawfile import read_vectors, real_vector

FILE = "hd3.raw"
VECTORS = ("time", "v(outp)", "v(outn)")
POINTS_PER_PERIOD = 256
COARSEST_STEP = 1.0 / 16.0  # of a period
SWINGS = ("swing_fund_mv", "swing_pp_mv")


def add_arguments(parser):
    parser.add_argument("--f0", type=float, default=200e6, metavar="HZ",
                        help="tone frequency (default 200e6)")
    parser.add_argument("--periods", type=int, default=8,
                        help="whole periods at the end of the record to analyse (default 8)")
    parser.add_argument("--window", metavar="LOW,HIGH",
                        help="swing window in mVpp; unless the smaller swing lies in it, only the swings are printed")
    parser.add_argument("--sndr-band", metavar="FMIN,FMAX",
                        help="print sndr_db too: the harmonics up to FMAX against the tone, with the output "
                             "noise of noise.raw from FMIN to FMAX")
    add_node_arguments(parser, "the names read LABEL_hd3_dbc, LABEL_hd2_dbc and LABEL_vpp_mv")


def number_pair(text, option):
    """Two increasing positive finite numbers from "A,B"."""
    parts = text.split(",")
    try:
        low, high = (float(part) for part in parts)
    except ValueError:
        raise MeasureError(f"{option} wants two numbers A,B, not {text!r}") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0.0 < low < high):
        raise MeasureError(f"{option} wants two finite numbers with 0 < A < B, not {text!r}")
    return low, high


def coherent_spectrum(time, vout, f0, periods, name=FILE):
    """Amplitude spectrum of the last whole periods of a record, resampled on a grid of
    POINTS_PER_PERIOD a period so that harmonic k of f0 falls in bin k * periods.

    Returns the amplitudes (peak, in the unit of vout) of bins 0 to the highest and the
    window's start and stop times."""
    if f0 <= 0.0 or periods < 1:
        raise MeasureError("--f0 must be positive and --periods at least 1")
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    steps = np.diff(time)
    if np.any(steps < 0.0):
        raise MeasureError(f"{name}: time runs backwards")

    # np.interp needs time to increase, so a repeated time point keeps its last value
    keep = np.append(steps > 0.0, True)
    time, vout = time[keep], vout[keep]

    # WINDOW
    period = 1.0 / f0
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(
            f"{name}: record of {(time[-1] - time[0]) * 1e9:.4g} ns is shorter than "
            f"{periods} periods of {f0:.4g} Hz"
        )
    start = max(start, time[0])

    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    largest_step = np.max(np.diff(time[first:]))
    if largest_step > COARSEST_STEP * period * (1.0 + 1e-9):
        raise MeasureError(
            f"{name}: time step of {largest_step * 1e12:.4g} ps in the window is "
            f"coarser than 1/16 of a period ({COARSEST_STEP * period * 1e12:.4g} ps)"
        )

    # COHERENT SPECTRUM
    count = periods * POINTS_PER_PERIOD
    uniform = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    amplitude = np.abs(np.fft.rfft(np.interp(uniform, time, vout))) * (2.0 / count)
    return amplitude, start, stop, time, vout


def figures(time, vout, f0, periods):
    spectrum, start, stop, time, vout = coherent_spectrum(time, vout, f0, periods)
    fundamental = spectrum[periods]
    if fundamental <= 0.0:
        raise MeasureError(f"{FILE}: no fundamental at {f0:.4g} Hz")
    second = spectrum[2 * periods]
    third = spectrum[3 * periods]
    if second <= 0.0 or third <= 0.0:
        raise MeasureError(f"{FILE}: a harmonic is exactly zero, so its level is undecided")

    # SWINGS
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, vout)
    swing = np.concatenate((vout[inside], edges))

    return {
        "hd3_dbc": 20.0 * np.log10(third / fundamental),
        "hd2_dbc": 20.0 * np.log10(second / fundamental),
        "swing_fund_mv": 2.0 * fundamental * 1e3,
        "swing_pp_mv": (np.max(swing) - np.min(swing)) * 1e3,
    }


def in_window(result, window):
    """True when the smaller of the two swings lies within window (mVpp, ends included)."""
    least = min(result[name] for name in SWINGS)
    return window[0] <= least <= window[1]


def read_noise_rms(directory, band):
    vectors = read_vectors(directory, noise.FILE, noise.VECTORS)
    frequency = real_vector(vectors, "frequency", noise.FILE)
    density = real_vector(vectors, "onoise_spectrum", noise.FILE)
    check_sweep(frequency, noise.FILE)
    if np.any(density < 0.0):
        raise MeasureError(f"{noise.FILE}: onoise_spectrum is negative")
    return noise.integrated_rms(frequency, density, *band)


def sndr_db(directory, time, vout, f0, periods, band):
    # model.sndr imports this module, so it is imported here and not at the top
    from model import sndr

    noise_rms = read_noise_rms(directory, band)
    signal, distortion = sndr.tone_powers(time, vout, f0, periods, band[1])
    return sndr.sndr_db(signal, distortion, noise_rms)


def run(args):
    window = number_pair(args.window, "--window") if args.window is not None else None
    band = number_pair(args.sndr_band, "--sndr-band") if args.sndr_band is not None else None
    if args.label is not None and (window or band):
        raise MeasureError("--window and --sndr-band judge the chain output, not a labelled pair")

    positive, negative = node_pair(args.nodes)
    vectors = read_vectors(args.dir, FILE, ("time", positive, negative))
    time = real_vector(vectors, "time", FILE)
    vout = real_vector(vectors, positive, FILE) - real_vector(vectors, negative, FILE)
    result = figures(time, vout, args.f0, args.periods)
    if args.label is not None:
        return {f"{args.label}_hd3_dbc": result["hd3_dbc"], f"{args.label}_hd2_dbc": result["hd2_dbc"],
                f"{args.label}_vpp_mv": result["swing_pp_mv"]}

    # a tone off its swing has no distortion figure at that swing
    if window is not None and not in_window(result, window):
        return {name: result[name] for name in SWINGS}
    if band is not None:
        result["sndr_db"] = sndr_db(args.dir, time, vout, args.f0, args.periods, band)
    return result
