import math

import numpy as np
from scipy.optimize import least_squares

from measure.common import MeasureError

GAIN_LAW = ("zt_max", "k1", "k2", "b_deg", "v_th1", "v_th2", "v_s")
POLES = ("f1", "q1", "f2", "q2")


# GAIN LAW
def stage_share(vg, law, stage):
    """d_i(vg): 1 with stage i's triode device off, falling towards 0 as it turns on."""
    vg = np.asarray(vg, dtype=float)
    vov = law["v_s"] * np.logaddexp(0.0, (vg - law[f"v_th{stage}"]) / law["v_s"])
    return 1.0 / (1.0 + law["b_deg"] * vov)


def degeneration(vg, law):
    """d(vg), the mean share of both stages."""
    return 0.5 * (stage_share(vg, law, 1) + stage_share(vg, law, 2))


def gain_law(vg, law):
    """Midband transimpedance zt(vg) in Ohm."""
    return law["zt_max"] / ((1.0 + law["k1"] * stage_share(vg, law, 1))
                            * (1.0 + law["k2"] * stage_share(vg, law, 2)))


def fit_gain_law(vg, zt):
    """Fit zt(vg) in dB. vg in V, zt in Ohm, at least ten points that span the law."""
    vg = np.asarray(vg, dtype=float)
    zt = np.asarray(zt, dtype=float)
    if vg.size != zt.size or vg.size < 10:
        raise MeasureError(f"gain law fit needs at least ten pin voltages, has {vg.size}")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(zt)) and np.all(zt > 0.0)):
        raise MeasureError("gain law fit: a transimpedance is not a positive finite number")
    order = np.argsort(vg)
    vg, zt = vg[order], zt[order]
    zt_db = 20.0 * np.log10(zt)
    span = zt[-1] / zt[0]
    if span < 1.5:
        raise MeasureError(f"gain law fit: transimpedance spans only {20 * math.log10(span):.2f} dB")

    # p: ln zt_max, ln k1, ln k2, ln b_deg, v_th1, v_th2, ln v_s, each bounded to a physical range
    lower = [math.log(zt[-1] * 0.5), math.log(1e-2), math.log(1e-2), math.log(0.1), vg[0] - 0.5, vg[0] - 0.5,
             math.log(5e-3)]
    upper = [math.log(zt[-1] * 10.0), math.log(1e3), math.log(1e3), math.log(1e4), vg[-1], vg[-1], math.log(0.5)]

    def unpack(p):
        return {"zt_max": math.exp(p[0]), "k1": math.exp(p[1]), "k2": math.exp(p[2]), "b_deg": math.exp(p[3]),
                "v_th1": float(p[4]), "v_th2": float(p[5]), "v_s": math.exp(p[6])}

    def residual(p):
        return 20.0 * np.log10(gain_law(vg, unpack(p))) - zt_db

    # starts: each stage with half the span in dB, thresholds about the pin voltage where
    # half the span is reached
    middle = float(np.interp(0.5 * (zt_db[0] + zt_db[-1]), zt_db, vg)) if np.all(np.diff(zt_db) > 0) \
        else float(vg.mean())
    k_start = math.log(max(math.sqrt(span) - 1.0, 0.1))
    best = None
    for b_start in (3.0, 30.0, 300.0):
        for apart in (0.0, 0.1, 0.2):
            for v_s_start in (0.02, 0.08):
                start = np.clip([math.log(zt[-1] * 1.1), k_start, k_start, math.log(b_start),
                                 middle - 0.1 - apart / 2.0, middle - 0.1 + apart / 2.0, math.log(v_s_start)],
                                lower, upper)
                # some starts wander at tt; 400 evaluations bound each without losing the best fit
                result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-10, ftol=1e-10,
                                       max_nfev=400)
                if best is None or result.cost < best.cost:
                    best = result
    law = unpack(best.x)
    law["rms_error_db"] = float(np.sqrt(np.mean(best.fun ** 2)))
    law["max_error_db"] = float(np.max(np.abs(best.fun)))
    return law


def pin_for_zt(zt, law, vmin, vmax):
    """The pin voltage in [vmin, vmax] at which the law gives zt (bisection; the law rises)."""
    low, high = gain_law(vmin, law), gain_law(vmax, law)
    if not low <= zt <= high:
        raise MeasureError(
            f"transimpedance {zt:.4g} Ohm lies outside the law's range {low:.4g} to {high:.4g} Ohm")
    a, b = vmin, vmax
    for _ in range(80):
        middle = 0.5 * (a + b)
        if gain_law(middle, law) < zt:
            a = middle
        else:
            b = middle
    return 0.5 * (a + b)


# UPPER POLES
def response(frequency, f1, q1, f2, q2):
    """H(j 2 pi f) of two second-order sections, 1 at DC."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w1, w2 = 2.0 * np.pi * f1, 2.0 * np.pi * f2
    return 1.0 / ((1.0 + s / (q1 * w1) + (s / w1) ** 2) * (1.0 + s / (q2 * w2) + (s / w2) ** 2))


def fit_poles(frequency, magnitude_db, floor_db=-20.0):
    """Fit f1 <= f2, q1, q2 to a magnitude in dB relative to midband, from the first
    point on down to floor_db (the first crossing of floor_db ends the band)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if frequency.size != magnitude_db.size or frequency.size < 8:
        raise MeasureError("pole fit needs at least eight points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude_db))):
        raise MeasureError("pole fit: a point is not finite")
    if np.any(np.diff(frequency) <= 0.0) or frequency[0] <= 0.0:
        raise MeasureError("pole fit: frequencies must be positive and increase")
    below = np.flatnonzero(magnitude_db < floor_db)
    if below.size == 0:
        raise MeasureError(f"pole fit: the response never falls to {floor_db:g} dB")
    end = below[0] + 1
    f, m = frequency[:end], magnitude_db[:end]
    if f.size < 8:
        raise MeasureError("pole fit: fewer than eight points above the floor")
    # -3 dB point as the start of both pole frequencies
    f3 = float(np.exp(np.interp(-3.0, m[::-1], np.log(f[::-1]))))

    # p: ln f1, ln q1, ln(f2/f1) >= 0 (so that f1 <= f2), ln q2, each bounded
    lower = [math.log(1e6), math.log(0.1), 0.0, math.log(0.1)]
    upper = [math.log(1e12), math.log(10.0), math.log(100.0), math.log(10.0)]

    def unpack(p):
        return math.exp(p[0]), math.exp(p[1]), math.exp(p[0] + p[2]), math.exp(p[3])

    def residual(p):
        return 20.0 * np.log10(np.abs(response(f, *unpack(p)))) - m

    best = None
    for ratio in (0.15, 0.7):
        for q_start in ((0.6, 0.6), (0.9, 0.5), (0.5, 1.0)):
            start = [math.log(f3 * 1.2), math.log(q_start[0]), math.log(1.0 / ratio), math.log(q_start[1])]
            result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12,
                                   max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    f1, q1, f2, q2 = unpack(best.x)
    return {"f1": f1, "q1": q1, "f2": f2, "q2": q2,
            "rms_error_db": float(np.sqrt(np.mean(best.fun ** 2))),
            "max_error_db": float(np.max(np.abs(best.fun)))}


def pole_law(d, hi, lo, bow):
    """x(d) = x_hi (1 - d) + x_lo d + 4 x_bow d (1 - d): the figure at full gain (d = 0),
    with no gain (d = 1), and its bow half way."""
    d = np.asarray(d, dtype=float)
    return hi * (1.0 - d) + lo * d + 4.0 * bow * d * (1.0 - d)


EXTREME_WEIGHT = 10.0  # the gain extremes, where the passband rows hold, weigh this much more


def fit_pole_laws(d, poles):
    """pole_law for each pole figure, least squares over the pin voltages, the least and
    the largest d weighted by EXTREME_WEIGHT. d is the degeneration share at each pin
    voltage, poles a list of fit_poles results."""
    d = np.asarray(d, dtype=float)
    if d.size != len(poles) or d.size < 3:
        raise MeasureError("pole laws need one pole fit per pin voltage, at least three")
    if np.ptp(d) < 0.5 or not np.any((d > 0.1) & (d < 0.9)):
        raise MeasureError("pole laws need pin voltages from full gain to none and one between")
    laws = {}
    weight = np.ones_like(d)
    weight[np.argmin(d)] = weight[np.argmax(d)] = EXTREME_WEIGHT
    design = np.vstack((1.0 - d, d, 4.0 * d * (1.0 - d))).T * weight[:, None]
    grid = np.linspace(0.0, 1.0, 101)
    for name in POLES:
        values = np.array([p[name] for p in poles], dtype=float)
        (hi, lo, bow), *_ = np.linalg.lstsq(design, values * weight, rcond=None)
        if np.min(pole_law(grid, hi, lo, bow)) <= 0.0:
            raise MeasureError(f"pole law for {name} leaves the positive range")
        laws[f"{name}_hi"], laws[f"{name}_lo"], laws[f"{name}_bow"] = float(hi), float(lo), float(bow)
    return laws


# LOWER CORNER
def low_corner(zt, f_low_max, low_exp, zt_max):
    """f_low = f_low_max (zt / zt_max)^low_exp: the offset loop's gain follows the chain's."""
    return f_low_max * (np.asarray(zt, dtype=float) / zt_max) ** low_exp


def fit_low_corner(f_low, zt, zt_max):
    """f_low_max and low_exp of low_corner, by least squares on the logarithms."""
    f_low = np.asarray(f_low, dtype=float)
    zt = np.asarray(zt, dtype=float)
    if f_low.size < 2 or f_low.size != zt.size:
        raise MeasureError("lower corner fit needs one corner per transimpedance, at least two")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(zt)) and np.all(f_low > 0.0) and np.all(zt > 0.0)
            and math.isfinite(zt_max) and zt_max > 0.0):
        raise MeasureError("lower corner fit: a corner or transimpedance is not a positive finite number")
    if np.ptp(np.log(zt)) < math.log(1.5):
        raise MeasureError("lower corner fit: the transimpedances span less than 3.5 dB")
    low_exp, offset = np.polyfit(np.log(zt / zt_max), np.log(f_low), 1)
    f_low_max = math.exp(offset)
    error = 20.0 * np.log10(low_corner(zt, f_low_max, low_exp, zt_max) / f_low)
    return {"f_low_max": f_low_max, "low_exp": float(low_exp), "max_error_db": float(np.max(np.abs(error)))}


# NOISE
def input_noise(frequency, sn, f_c, f_n):
    """S_in(f) in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return sn * (1.0 + f_c / frequency + (frequency / f_n) ** 2)


def fit_input_noise(frequency, power):
    """sn, f_c and f_n of S_in(f) from an input-referred current power density in A^2/Hz,
    fitted in dB over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.size < 6 or frequency.size != power.size:
        raise MeasureError("noise fit needs at least six points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise MeasureError("noise fit: a density or frequency is not finite")
    if not (np.all(power > 0.0) and frequency[0] > 0.0 and np.all(np.diff(frequency) > 0.0)):
        raise MeasureError("noise fit: densities must be positive and frequencies positive and rising")
    power_db = 10.0 * np.log10(power)
    lower = [math.log(float(np.min(power))) - 5.0, math.log(1e-3), math.log(frequency[0])]
    upper = [math.log(float(np.max(power))) + 1.0, math.log(1e10), math.log(1e15)]

    def residual(p):
        return 10.0 * np.log10(input_noise(frequency, *np.exp(p))) - power_db

    best = None
    for f_c in (1e4, 1e6):
        start = [math.log(float(np.min(power))), math.log(f_c), math.log(frequency[-1] * 3.0)]
        result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12, max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    sn, f_c, f_n = np.exp(best.x)
    return {"sn": float(sn), "f_c": float(f_c), "f_n": float(f_n),
            "max_error_db": float(np.max(np.abs(best.fun)))}


# DISTORTION
def fit_cubics(hd3_dbc, input_amplitude, output_amplitude):
    """c3_in (1/A^2) and c3_out (1/V^2) from HD3 at two or more gains.

    For y = x - c x^3 and a small tone of amplitude a, HD3 = c a^2 / 4. The model has a
    cubic on the input current (amplitude input_amplitude) and one on the output
    (amplitude output_amplitude); their third harmonics are taken to add, so
        4 HD3_k = c3_in ia_k^2 + c3_out va_k^2,
    solved by least squares with both coefficients kept at or above zero."""
    hd3_dbc = np.asarray(hd3_dbc, dtype=float)
    ia = np.asarray(input_amplitude, dtype=float)
    va = np.asarray(output_amplitude, dtype=float)
    if not hd3_dbc.size == ia.size == va.size or hd3_dbc.size < 2:
        raise MeasureError("cubic fit needs HD3 and both amplitudes at two gains at least")
    if not all(np.all(np.isfinite(values)) for values in (hd3_dbc, ia, va)):
        raise MeasureError("cubic fit: an HD3 or an amplitude is not finite")
    if not (np.all(ia > 0.0) and np.all(va > 0.0)):
        raise MeasureError("cubic fit: an amplitude is not positive")
    hd3 = 10.0 ** (hd3_dbc / 20.0)
    design = np.vstack((ia ** 2, va ** 2)).T
    target = 4.0 * hd3
    best = None
    for keep in ((0, 1), (0,), (1,)):
        columns = design[:, keep]
        solution, *_ = np.linalg.lstsq(columns, target, rcond=None)
        if np.any(solution < 0.0):
            continue
        coefficients = np.zeros(2)
        coefficients[list(keep)] = solution
        error = float(np.sum((design @ coefficients - target) ** 2))
        if best is None or error < best[0] - 1e-30:
            best = (error, coefficients)
    if best is None:
        raise MeasureError("cubic fit: no solution with both coefficients at or above zero")
    return {"c3_in": float(best[1][0]), "c3_out": float(best[1][1])}
