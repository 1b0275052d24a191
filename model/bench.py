import json
import math
import os
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

from measure import ac, hd3, noise
from measure.common import MeasureError, format_figures
from measure.rawfile import read_vectors, real_vector

from . import fit, sndr

PINS = 13                     # pin voltages, vdd * k / (PINS - 1)
CPD = 0.4e-12                 # photodiode capacitance of every fitted run
TONE = 200e6                  # HD3 and SNDR tone, as in benches/tone.inc
SWING = 0.5                   # V peak-to-peak, differential output
CHAIN_PERIODS = 2             # periods analysed after a 10 ns lead-in (transistors)
MODEL_PERIODS = 8             # periods analysed after a 40 ns lead-in (model)
NOISE_BAND = (10e3, 1e9)      # integration band of the noise row and of SNDR
NOISE_ITERATIONS = 6          # alternate fits of the input and the output noise
SNDR_INPUTS_UA = (80.0, 126.0, 200.0, 317.0, 500.0, 630.0)  # uApp, log spaced
HD3_SWINGS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)                 # V peak-to-peak, model curve
NGSPICE_MINUTES = 20          # no ngspice run of this bench takes longer

ROOT = Path.cwd()
BENCHES = ROOT / "benches"


class BenchError(MeasureError):
    pass


# NGSPICE
def run_deck(directory, name, text):
    """Write DIRECTORY/NAME.sp, run ngspice on it there, and keep its log as NAME.log."""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice ran over {NGSPICE_MINUTES} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}; see {log.name}")
    # ngspice drops a line that it cannot read with only a warning, and runs on
    for line in text.splitlines():
        low = line.strip().lower()
        dropped = low.startswith("warning") and "ignored" in low
        failed = "unsettled operating point" in low or "no hd3 figure is printed" in low
        if low.startswith("error") or dropped or "simulation interrupted" in low or failed:
            raise BenchError(f"{deck.name}: {line.strip()} (see {log.name})")
    return text


def chain_header(gain):
    """Lines that every transistor deck starts with: the corner, the cells and the fixture."""
    return "\n".join((
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param gain={gain} cpd={CPD}",
        f".include {BENCHES / 'fixture.inc'}",
        "xdut iin vgain ibias outp outn vdd 0 malift",
        ".nodeset v(xdut.ctrl)=0.25",
    ))


def settled_op():
    return f"op\n.include {BENCHES / 'settle_chain.inc'}\n"


def model_header(gain, card):
    # the corner's supply, temperature and dark current; the model needs no kit models
    return "\n".join((
        f".temp {os.environ['SIGNOFF_TEMP']}",
        f".param vdd={os.environ['SIGNOFF_VDD']} idark={os.environ['SIGNOFF_IDARK']}",
        f".param gain={gain} cpd={CPD}",
        card,
        f".include {BENCHES / 'model_fixture.inc'}",
    ))


# TRANSISTOR RUNS
def chain_ac(directory, pins):
    blocks = []
    for index, pin in enumerate(pins):
        blocks.append(
            f"alter vgain_src dc = {pin:.6g}\n{settled_op()}"
            f"if settled = 1\n  ac dec 20 10 10g\n  write chain_ac_{index}.raw v(outp) v(outn)\nend\n")
    run_deck(directory, "chain_ac",
             "MALIFT model bench: whole chain, ac at each pin voltage\n" + chain_header(1)
             + "\n.control\nset num_threads=1\n" + "".join(blocks) + ".endc\n.end\n")
    results = []
    for index, pin in enumerate(pins):
        frequency, zt = read_ac(directory, f"chain_ac_{index}.raw")
        results.append((pin, frequency, zt))
    return results


def read_ac(directory, file_name):
    vectors = read_vectors(directory, file_name, ("frequency", "v(outp)", "v(outn)"))
    frequency = real_vector(vectors, "frequency", file_name)
    return frequency, vectors["v(outp)"] - vectors["v(outn)"]


def chain_noise(directory, gain):
    name = f"chain_noise_g{gain}"
    run_deck(directory, name,
             f"MALIFT model bench: whole chain, noise at gain {gain}\n" + chain_header(gain)
             + "\n.control\nset num_threads=1\n" + settled_op()
             + f"if settled = 1\n  let vcm_out = (v(outp) + v(outn))/2\n  echo \"$&vcm_out\" > {name}.vcm\n"
             f"  let vin_dc = v(iin)\n  echo \"$&vin_dc\" > {name}.vin\n  ac dec 40 1k 10g\n  write {name}_ac.raw v(outp) v(outn)\n"
             f"  noise v(outp,outn) ipd dec 40 10k 1g 1\n  setplot noise1\n"
             f"  write {name}.raw onoise_spectrum inoise_spectrum\nend\n.endc\n.end\n")
    vectors = read_vectors(directory, f"{name}.raw", ("frequency", "onoise_spectrum", "inoise_spectrum"))
    frequency = real_vector(vectors, "frequency", name)
    zt_frequency, zt = read_ac(directory, f"{name}_ac.raw")
    return (frequency, real_vector(vectors, "onoise_spectrum", name),
            real_vector(vectors, "inoise_spectrum", name), zt_frequency, zt, directory)


# The shared fragment sizes the tone for swing, runs the transient and writes the photocurrent's
# peak-to-peak value to tone.ipp; the record is written only when the swing was reached.
def tone_lines(swing, step, stop, start, periods, name, model=False):
    return "".join((
        "  set tone_model\n" if model else "",
        f"  set tone_swing = {swing:.6g}\n  set tone_step = {step:.6g}\n  set tone_stop = {stop:.6g}\n",
        f"  set tone_start = {start:.6g}\n  set tone_periods = {periods}\n  .include {BENCHES / 'tone.inc'}\n",
        f"  if $tone_state = 1\n    write {name}.raw v(outp) v(outn)\n  end\n",
    ))


def chain_hd3(directory, gain):
    """HD3 of the transistors at 500 mVpp: 20 ps steps, 10 ns lead-in, the last periods."""
    name = f"chain_hd3_g{gain}"
    stop = 10e-9 + CHAIN_PERIODS / TONE
    (directory / "tone.ipp").unlink(missing_ok=True)
    run_deck(directory, name,
             f"MALIFT model bench: whole chain, 200 MHz tone at gain {gain}\n" + chain_header(gain)
             + "\n.control\nset num_threads=1\n" + settled_op() + "if settled = 1\n"
             + tone_lines(SWING, 20e-12, stop, 9e-9, CHAIN_PERIODS, name) + "end\n.endc\n.end\n")
    return read_tone(directory, name, CHAIN_PERIODS)


def read_tone(directory, name, periods):
    vectors = read_vectors(directory, f"{name}.raw", ("time", "v(outp)", "v(outn)"))
    time = real_vector(vectors, "time", name)
    vout = real_vector(vectors, "v(outp)", name) - real_vector(vectors, "v(outn)", name)
    figures = hd3.figures(time, vout, TONE, periods)
    ipp = read_number(directory / "tone.ipp")
    return {"hd3_dbc": figures["hd3_dbc"], "vout_pp": figures["swing_pp_mv"] * 1e-3, "ipp": ipp,
            "time": time, "vout": vout}


def read_number(path):
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    words = path.read_text().split()
    if len(words) != 1:
        raise BenchError(f"{path.name}: expected one number, read {len(words)} words")
    try:
        value = float(words[0])
    except ValueError:
        raise BenchError(f"{path.name}: {words[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise BenchError(f"{path.name}: {value} is not a positive number")
    return value


# FIT
def midband(frequency, zt):
    _, reference = ac.midband_zt(frequency, zt, 100e6)
    return reference


def fit_all(chain, noise_runs, tones):
    pins = np.array([pin for pin, _, _ in chain])
    zt_mid = np.array([midband(f, z) for _, f, z in chain])
    law = fit.fit_gain_law(pins, zt_mid)
    d = fit.degeneration(pins, law)

    poles, f_low = [], []
    for (pin, frequency, zt), reference in zip(chain, zt_mid):
        figures = ac.figures(frequency, zt, 100e6)
        f_low.append(figures["f_low_khz"] * 1e3)
        upper = frequency >= 30e6
        poles.append(fit.fit_poles(frequency[upper], 20.0 * np.log10(np.abs(zt[upper]) / reference)))
    pole_laws = fit.fit_pole_laws(d, poles)
    low = fit.fit_low_corner(np.array(f_low), zt_mid, law["zt_max"])

    # noise: the input noise current from the output noise at maximum gain over |zt H|^2,
    # the output noise voltage from what the input noise leaves of the output noise at
    # minimum gain; each is taken off before the other's fit, until both settle
    params = {k: law[k] for k in fit.GAIN_LAW}
    params.update(pole_laws)
    params["sv_out"] = 0.0
    frequency, onoise, _, _, _, _ = noise_runs[1]
    gain_max = chain_gain(frequency, pins[-1], params)
    frequency_min, onoise_min, _, _, _, _ = noise_runs[0]
    transistor_rms = noise.integrated_rms(frequency_min, onoise_min, *NOISE_BAND)
    for _ in range(NOISE_ITERATIONS):
        residue = (onoise ** 2 - params["sv_out"]) / gain_max ** 2
        if np.any(residue <= 0.0):
            raise BenchError("noise fit: the output noise exceeds the transistors' noise at maximum gain")
        noise_in = fit.fit_input_noise(frequency, residue)
        params.update({k: noise_in[k] for k in ("sn", "f_c", "f_n")})
        model_in_rms = noise.integrated_rms(frequency_min, input_noise_at_output(frequency_min, pins[0], params),
                                            *NOISE_BAND)
        params["sv_out"] = max(transistor_rms ** 2 - model_in_rms ** 2, 0.0) / (NOISE_BAND[1] - NOISE_BAND[0])
    params["f_low_max"], params["low_exp"] = low["f_low_max"], low["low_exp"]

    # cubics from HD3 at both gain extremes: input amplitude and output amplitude
    cubic = fit.fit_cubics([tones[g]["hd3_dbc"] for g in (0, 1)],
                           [tones[g]["ipp"] / 2.0 for g in (0, 1)],
                           [tones[g]["vout_pp"] / 2.0 for g in (0, 1)])
    params.update(cubic)

    # levels and polarity from the runs at maximum gain
    params["vcm"] = read_number(noise_runs[1][5] / "chain_noise_g1.vcm")
    params["vin"] = read_number(noise_runs[1][5] / "chain_noise_g1.vin")
    frequency, zt = chain[-1][1], chain[-1][2]
    at_midband = zt[np.argmin(np.abs(frequency - 100e6))]
    params["polarity"] = -1.0 if at_midband.real < 0.0 else 1.0
    quality = {"law_rms_db": law["rms_error_db"], "law_max_db": law["max_error_db"],
               "pole_fit_max_db": max(p["max_error_db"] for p in poles),
               "f_low_max_error_db": low["max_error_db"], "noise_fit_max_db": noise_in["max_error_db"]}
    return params, quality, {"pins": pins, "zt_mid": zt_mid, "poles": poles, "f_low": f_low}


def chain_gain(frequency, vg, params):
    """|zt(vg) H(f)| of the model (Ohm), from the fit equations."""
    law = {k: params[k] for k in fit.GAIN_LAW}
    d = float(fit.degeneration(vg, law))
    shape = {n: float(fit.pole_law(d, params[f"{n}_hi"], params[f"{n}_lo"], params[f"{n}_bow"])) for n in fit.POLES}
    return float(fit.gain_law(vg, law)) * np.abs(fit.response(frequency, shape["f1"], shape["q1"], shape["f2"],
                                                                 shape["q2"]))


def input_noise_at_output(frequency, vg, params):
    """Output density (V/sqrt(Hz)) of the model's input noise alone at pin voltage vg."""
    s_in = fit.input_noise(frequency, params["sn"], params["f_c"], params["f_n"])
    return chain_gain(frequency, vg, params) * np.sqrt(s_in)


def model_card(params):
    names = list(fit.GAIN_LAW) + [f"{n}_{e}" for n in fit.POLES for e in ("hi", "lo", "bow")] + [
        "f_low_max", "low_exp", "sn", "f_c", "f_n", "sv_out", "c3_in", "c3_out", "polarity", "vcm", "vin"]
    return ".model malift_fit malift " + " ".join(f"{n}={params[n]:.9g}" for n in names)


# MODEL RUNS
def model_ac(directory, card, pins):
    blocks = []
    for index, pin in enumerate(pins):
        blocks.append(f"alter vgain_src dc = {pin:.6g}\nac dec 20 10 10g\n"
                      f"write model_ac_{index}.raw v(outp) v(outn)\n")
    run_deck(directory, "model_ac", "MALIFT model bench: the model, ac at each pin voltage\n"
             + model_header(1, card) + "\n.control\nset num_threads=1\n" + "".join(blocks) + ".endc\n.end\n")
    return [read_ac(directory, f"model_ac_{index}.raw") for index in range(len(pins))]


def model_tone(directory, card, name, pin, ipp=None, swing=SWING, with_noise=False):
    """The model at pin voltage pin with a 200 MHz tone: of ipp, or else for swing at the tone.
    Noiseless transient (Verilog-A noise is silent in a transient), then .noise if asked."""
    stop = 40e-9 + MODEL_PERIODS / TONE
    (directory / "tone.ipp").unlink(missing_ok=True)
    if ipp is None:
        tone = tone_lines(swing, 5e-12, stop, 30e-9, MODEL_PERIODS, name, model=True)
    else:
        tone = (f"let ipp = {ipp:.9g}\nlet idk = @ipd[dc]\nlet iavg = idk + ipp/2\nlet iamp = ipp/2\n"
                f"echo \"$&ipp\" > tone.ipp\nalter @ipd[dc] = iavg\nalter @ipd[sin] = [ $&iavg $&iamp {TONE} ]\n"
                f"tran 5p {stop:.6g} 30n\nwrite {name}.raw v(outp) v(outn)\n")
    noise_lines = (f"noise v(outp,outn) ipd dec 40 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1\nsetplot noise1\n"
                   f"write {name}_noise.raw onoise_spectrum\n" if with_noise else "")
    run_deck(directory, name, f"MALIFT model bench: the model, 200 MHz tone\n" + model_header(1, card)
             + f"\n.control\nset num_threads=1\nalter vgain_src dc = {pin:.6g}\n" + noise_lines
             + tone + ".endc\n.end\n")
    result = read_tone(directory, name, MODEL_PERIODS)
    if with_noise:
        vectors = read_vectors(directory, f"{name}_noise.raw", ("frequency", "onoise_spectrum"))
        frequency = real_vector(vectors, "frequency", name)
        result["noise_rms"] = noise.integrated_rms(frequency, real_vector(vectors, "onoise_spectrum", name),
                                                   *NOISE_BAND)
    return result


# MAIN
def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.9g}" for value in row) + "\n")


def run():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_IDARK"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; signoff runs this bench")
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    pins = [vdd * k / (PINS - 1) for k in range(PINS)]

    chain = chain_ac(directory, pins)
    noise_runs = {gain: chain_noise(directory, gain) for gain in (0, 1)}
    tones = {gain: chain_hd3(directory, gain) for gain in (0, 1)}
    params, quality, data = fit_all(chain, noise_runs, tones)
    card = model_card(params)

    # agreement of the midband transimpedance at every pin voltage, maximum gain the row
    model = model_ac(directory, card, pins)
    zt_model = np.array([midband(f, z) for f, z in model])
    error_db = 20.0 * np.log10(zt_model / data["zt_mid"])
    high_chain = ac.figures(chain[-1][1], chain[-1][2], 100e6)
    high_model = ac.figures(model[-1][0], model[-1][1], 100e6)

    # HD3 of the model at both gain extremes, and its curve against swing
    # HD3 of the model at both gain extremes. The cubic fit takes both third harmonics as
    # in phase, which they are not quite at 200 MHz, so the targets are corrected once by
    # what the model's own transient gave, and the model is run again.
    hd3_model = {gain: model_tone(directory, card, f"model_hd3_g{gain}", pins[-1 if gain else 0])
                 for gain in (0, 1)}
    corrected = [2.0 * tones[g]["hd3_dbc"] - hd3_model[g]["hd3_dbc"] for g in (0, 1)]
    params.update(fit.fit_cubics(corrected, [tones[g]["ipp"] / 2.0 for g in (0, 1)],
                                 [tones[g]["vout_pp"] / 2.0 for g in (0, 1)]))
    card = model_card(params)
    hd3_model = {gain: model_tone(directory, card, f"model_hd3_g{gain}", pins[-1 if gain else 0])
                 for gain in (0, 1)}
    swing_rows = []
    for gain in (0, 1):
        for index, swing in enumerate(HD3_SWINGS):
            tone = model_tone(directory, card, f"model_swing_g{gain}_{index}", pins[-1 if gain else 0], swing=swing)
            swing_rows.append((gain, tone["vout_pp"], tone["hd3_dbc"]))

    # SNDR at 500 mVpp for each input level, the pin by the model's own law
    law = {k: params[k] for k in fit.GAIN_LAW}
    levels, sndr_rows = {}, []
    for index, ipp_ua in enumerate(SNDR_INPUTS_UA):
        ipp = ipp_ua * 1e-6
        pin = fit.pin_for_zt(SWING / ipp, law, 0.0, vdd)
        tone = model_tone(directory, card, f"model_sndr_{index}", pin, ipp=ipp, with_noise=True)
        signal, distortion = sndr.tone_powers(tone["time"], tone["vout"], TONE, MODEL_PERIODS, NOISE_BAND[1])
        levels[ipp_ua] = sndr.sndr_db(signal, distortion, tone["noise_rms"])
        sndr_rows.append((ipp_ua, pin, tone["vout_pp"] * 1e3, 10.0 * math.log10(signal / distortion),
                          tone["noise_rms"] * 1e3, levels[ipp_ua]))
    worst, worst_level = sndr.worst_sndr(levels)

    # integrated input noise at maximum gain, both
    frequency, onoise, _, zf, zt, _ = noise_runs[1]
    irn_chain = noise.figures(frequency, onoise, zf, zt, *NOISE_BAND, 100e6)["irn_ua"]
    model_noise = model_tone(directory, card, "model_noise_g1", pins[-1], ipp=80e-6, with_noise=True)
    irn_model = model_noise["noise_rms"] / zt_model[-1] * 1e6

    # files for the datasheet
    write_csv(directory / "gain_law.csv", ("pin_v", "zt_chain_dbohm", "zt_model_dbohm"),
              zip(pins, 20 * np.log10(data["zt_mid"]), 20 * np.log10(zt_model)))
    write_csv(directory / "sndr.csv", ("input_uapp", "pin_v", "vout_mvpp", "sdr_db", "noise_mvrms", "sndr_db"),
              sndr_rows)
    write_csv(directory / "hd3_swing.csv", ("gain", "vout_pp_v", "hd3_dbc_model"), swing_rows)
    (directory / "fit.json").write_text(json.dumps(
        {"params": params, "quality": quality, "card": card,
         "chain_hd3_dbc": {str(g): tones[g]["hd3_dbc"] for g in (0, 1)},
         "chain_vout_pp_v": {str(g): tones[g]["vout_pp"] for g in (0, 1)}}, indent=1))

    return {
        "zt_error_db": abs(float(error_db[-1])),
        "sndr_db": worst,
        "sndr_worst_input_uapp": worst_level,
        "zt_error_max_db": float(np.max(np.abs(error_db))),
        "zt_chain_max_dbohm": 20.0 * math.log10(data["zt_mid"][-1]),
        "zt_chain_min_dbohm": 20.0 * math.log10(data["zt_mid"][0]),
        "f_high_chain_ghz": high_chain["f_high_ghz"],
        "f_high_model_ghz": high_model["f_high_ghz"],
        "f_low_chain_khz": high_chain["f_low_khz"],
        "f_low_model_khz": high_model["f_low_khz"],
        "hd3_chain_g0_dbc": tones[0]["hd3_dbc"],
        "hd3_model_g0_dbc": hd3_model[0]["hd3_dbc"],
        "hd3_chain_g1_dbc": tones[1]["hd3_dbc"],
        "hd3_model_g1_dbc": hd3_model[1]["hd3_dbc"],
        "irn_chain_ua": irn_chain,
        "irn_model_ua": irn_model,
        "law_max_error_db": quality["law_max_db"],
        "pole_fit_max_error_db": quality["pole_fit_max_db"],
    }


def main():
    try:
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            lines = format_figures(run())
    except MeasureError as error:
        print(f"model bench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model bench: internal error: {type(error).__name__}: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
