import numpy as np

from .common import (MeasureError, add_node_arguments, check_sweep, crossing, db, inside_sweep, node_pair,
                     value_at_log, worst)
from .rawfile import read_vectors

FILE = "ac.raw"
VECTORS = ("frequency", "v(outp)", "v(outn)")
# an inner node pair gets only these, since the lower corner belongs to the whole chain
STAGE_FIGURES = ("zt_dbohm", "f_high_ghz")


def add_arguments(parser):
    parser.add_argument("--midband", type=float, default=100e6, metavar="HZ",
                        help="midband frequency (default 100e6)")
    add_node_arguments(parser, "only " + " and ".join(STAGE_FIGURES) + " are printed")


def read_zt(directory, nodes=VECTORS[1:]):
    """Frequency and differential transimpedance from ac.raw (1 A AC input)."""
    vectors = read_vectors(directory, FILE, ("frequency",) + tuple(nodes))
    frequency = vectors["frequency"]
    if np.iscomplexobj(frequency):
        raise MeasureError(f"{FILE}: frequency is complex")
    check_sweep(frequency, FILE)
    return frequency, vectors[nodes[0]] - vectors[nodes[1]]


def midband_zt(frequency, zt, midband):
    """|Zt| at midband in Ohm, interpolated in dB over log frequency."""
    midband = inside_sweep(frequency, midband, FILE, "midband")
    magnitude_db = db(np.abs(zt))
    if not np.all(np.isfinite(magnitude_db)):
        raise MeasureError(f"{FILE}: |Zt| is zero at some frequency")
    return midband, 10.0 ** (value_at_log(frequency, magnitude_db, midband) / 20.0)


def figures(frequency, zt, midband):
    midband, reference = midband_zt(frequency, zt, midband)
    magnitude_db = db(np.abs(zt))
    reference_db = db(reference)
    corner_level = reference_db - 3.0

    low = crossing(frequency, magnitude_db, midband, corner_level, -1)
    if low is None:
        raise MeasureError(
            f"{FILE}: no -3 dB crossing below {midband:.4g} Hz "
            f"(sweep starts at {frequency[0]:.4g} Hz)"
        )
    high = crossing(frequency, magnitude_db, midband, corner_level, +1)
    if high is None:
        raise MeasureError(
            f"{FILE}: no -3 dB crossing above {midband:.4g} Hz "
            f"(sweep ends at {frequency[-1]:.4g} Hz)"
        )

    # peaking over the whole sweep: a rise below midband is a long tail of intersymbol
    # interference, as harmful as one above it
    peaking = worst(np.append(magnitude_db, reference_db), "largest") - reference_db

    return {
        "zt_dbohm": reference_db,
        "f_low_khz": low / 1e3,
        "f_high_ghz": high / 1e9,
        "peaking_db": peaking,
        "light_500mvpp_ua": 0.5 / reference * 1e6,
    }


def stage_figures(frequency, zt, midband):
    midband, reference = midband_zt(frequency, zt, midband)
    reference_db = db(reference)
    high = crossing(frequency, db(np.abs(zt)), midband, reference_db - 3.0, +1)
    if high is None:
        raise MeasureError(f"{FILE}: no -3 dB crossing above {midband:.4g} Hz")
    return {"zt_dbohm": reference_db, "f_high_ghz": high / 1e9}


def run(args):
    nodes = node_pair(args.nodes)
    frequency, zt = read_zt(args.dir, nodes)
    if args.label is None:
        return figures(frequency, zt, args.midband)
    return {f"{args.label}_{name}": value for name, value in stage_figures(frequency, zt, args.midband).items()}
