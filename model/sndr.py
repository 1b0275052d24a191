import math

import numpy as np

from measure.common import MeasureError, worst
from measure.hd3 import coherent_spectrum


# ngspice's devices and Verilog-A noise sources are silent in a transient, so the noise
# term of SNDR is the output noise integrated from .noise, not a noisy transient.
def tone_powers(time, vout, f0, periods, band_end):
    """Signal power and the summed power of harmonics 2 ... k with k f0 <= band_end."""
    if not (math.isfinite(band_end) and math.isfinite(f0)):
        raise MeasureError("band end and tone must be finite")
    if band_end < 2.0 * f0:
        raise MeasureError(f"band end {band_end:.4g} Hz leaves no harmonic of {f0:.4g} Hz")
    spectrum, *_ = coherent_spectrum(time, vout, f0, periods, name="model transient")
    fundamental = spectrum[periods]
    if not fundamental > 0.0:
        raise MeasureError(f"model transient: no fundamental at {f0:.4g} Hz")
    highest = int(math.floor(band_end / f0 * (1.0 + 1e-9)))
    bins = [k * periods for k in range(2, highest + 1)]
    if bins[-1] >= spectrum.size:
        raise MeasureError("model transient: harmonics beyond the resampled spectrum")
    signal = 0.5 * fundamental ** 2
    distortion = float(np.sum(0.5 * spectrum[bins] ** 2))
    return signal, distortion


def sndr_db(signal, distortion, noise_rms):
    """10 log10(signal / (distortion + noise_rms^2)), powers in V^2 and the noise rms in V."""
    for name, value in (("signal", signal), ("distortion", distortion), ("noise", noise_rms)):
        if not math.isfinite(value) or value < 0.0:
            raise MeasureError(f"SNDR: {name} power {value!r} is not a finite number at or above zero")
    if signal <= 0.0:
        raise MeasureError("SNDR: no signal")
    impairment = distortion + noise_rms ** 2
    if impairment <= 0.0:
        raise MeasureError("SNDR: neither distortion nor noise, so SNDR is undecided")
    return 10.0 * math.log10(signal / impairment)


def worst_sndr(levels):
    """The least SNDR of {input level: SNDR in dB}, and the level that gave it."""
    if not levels:
        raise MeasureError("SNDR: no input level was simulated")
    value = worst(levels.values(), "least")
    level = next(key for key, figure in levels.items() if figure == value)
    return value, level
