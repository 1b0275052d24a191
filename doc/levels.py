import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "levels.md"
BENCH = "hd3_level"

HD3_MAX = -30.0    # dBc, the hd3 row
HD2_MAX = -30.0    # dBc, design target
SNDR_MIN = 21.6    # dB, the sndr row
WINDOW = (500.0, 505.0)  # mVpp

POST_FIGURES = ("hd3_dbc", "hd2_dbc", "swing_fund_mv", "swing_pp_mv", "sndr_db")
DECK_FIGURES = ("pin_v", "tone_transients")
SWINGS = ("swing_fund_mv", "swing_pp_mv")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# signoff names a run folder CORNER_NAME_VALUE_..., with every condition of the bench's rows
LEVEL = re.compile(r"(?:^|_)ipp_([^_]+)(?:_|$)")
# deck lines that void a run, in the order they are reported
TROUBLE = ("unsettled operating point", "no hd3 figure is printed", "error", "simulation interrupted",
           "measure hd3:")


class LevelsError(Exception):
    pass


@dataclass
class Run:
    corner: str
    input_uapp: float
    figures: dict = field(default_factory=dict)
    status: str = ""
    complete: bool = False


# INPUTS
def number_list(text, option):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise LevelsError(f"{option} wants numbers with commas between them, not {text!r}") from None
    if not values or not all(math.isfinite(value) and value > 0.0 for value in values):
        raise LevelsError(f"{option} wants positive finite numbers, not {text!r}")
    return values


def read_figures(path, names):
    """The last value printed under each of names in a log, and every other line kept for reasons."""
    figures = {}
    if not path.is_file():
        return figures, []
    lines = path.read_text(errors="replace").splitlines()
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures, lines


def trouble(lines):
    for word in TROUBLE:
        for line in lines:
            low = line.strip().lower()
            if low.startswith(word) or (word != "error" and word in low):
                return " ".join(line.split())
    return None


def same_level(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


def find_folders(runs, corners):
    """{(corner, input in uApp): run folder} from signoff's folders in spec/hd3_level."""
    base = runs / "spec" / BENCH
    if not base.is_dir():
        raise LevelsError(f"{base} is missing; run make levels")
    folders = {}
    for folder in sorted(base.iterdir()):
        named = [corner for corner in corners if folder.name.startswith(corner + "_")]
        match = LEVEL.search(folder.name[len(max(named, key=len)):]) if named else None
        if not folder.is_dir() or not match:
            continue
        try:
            ipp = float(match.group(1))
        except ValueError:
            continue
        folders[(max(named, key=len), ipp * 1e6)] = folder
    return folders


# JUDGEMENT
def judge(run, folder):
    if folder is None:
        run.status = "failed: no run folder"
        return run
    post, post_lines = read_figures(folder / "post.log", POST_FIGURES)
    deck, deck_lines = read_figures(folder / "run.log", DECK_FIGURES)
    run.figures = {**deck, **post}

    if all(name in run.figures for name in POST_FIGURES + ("pin_v",)):
        least = min(run.figures[name] for name in SWINGS)
        if not WINDOW[0] <= least <= WINDOW[1]:
            run.status = f"failed: swing {least:.2f} mVpp outside {WINDOW[0]:g} to {WINDOW[1]:g}"
            return run
        run.complete = True
        misses = []
        if run.figures["hd3_dbc"] > HD3_MAX:
            misses.append(f"HD3 over {HD3_MAX:g} dBc")
        if run.figures["hd2_dbc"] > HD2_MAX:
            misses.append(f"HD2 over the {HD2_MAX:g} dBc target")
        if run.figures["sndr_db"] < SNDR_MIN:
            misses.append(f"SNDR under {SNDR_MIN:g} dB")
        run.status = ", ".join(misses) if misses else "met"
        return run

    text = "\n".join(deck_lines).lower()
    if all(name in run.figures for name in SWINGS) and "hd3_dbc" not in run.figures:
        least = min(run.figures[name] for name in SWINGS)
        if "swing short at the maximum pin" in text:
            run.status = f"short: {least:.1f} mVpp at the maximum pin"
            return run
        if "swing over at the minimum pin" in text:
            run.status = f"over: {least:.1f} mVpp at the minimum pin"
            return run

    reason = trouble(deck_lines) or trouble(post_lines)
    if reason is None:
        reason = "no run log" if not deck_lines else "figures missing"
    run.status = f"failed: {reason}"
    return run


def collect(runs, corners, inputs_uapp):
    folders = find_folders(runs, corners)
    result = []
    for corner in corners:
        for level in inputs_uapp:
            folder = next((path for (c, ipp), path in folders.items() if c == corner and same_level(ipp, level)),
                          None)
            result.append(judge(Run(corner, level), folder))
    return result


def worst(runs, name, pick):
    """The worst value of a figure over the complete runs, and the input level that gave it."""
    values = [(run.figures[name], run.input_uapp) for run in runs if run.complete]
    if not values:
        return None
    return pick(values, key=lambda pair: pair[0])


# DOCUMENT
def cell(run, name, digits):
    value = run.figures.get(name)
    return "" if value is None else f"{value:.{digits}f}"


def write(runs, corners, output):
    lines = [
        "<!-- Generated by doc/levels.py from the hd3_level runs of make levels in build/levels; "
        "do not edit by hand. -->",
        "",
        "# HD3 and SNDR against input level",
        "",
        "The whole chain on transistors, with the extracted TIA, takes a 200 MHz photocurrent tone of a fixed "
        "level on an average of idark + Ipp/2. The bench benches/hd3_level.sp searches the gain pin, by bisection "
        "in small signal at the lit point and then between the transients already run, until the smaller of "
        "twice the fundamental and the peak-to-peak differential output lies from "
        f"{WINDOW[0]:g} to {WINDOW[1]:g} mVpp at the lit, settled operating point. HD2 and HD3 come from the "
        "last 8 periods of a 50 ns transient at 20 ps. SNDR sets the fundamental against the harmonics up to "
        "1 GHz and the output noise of a .noise run at the same pin and light, integrated from 10 kHz to 1 GHz.",
        "",
        "We judge each run against these limits:",
        "",
        f"- HD3 at most {HD3_MAX:g} dBc, the limit of the hd3 row.",
        f"- HD2 at most {HD2_MAX:g} dBc, a design target.",
        f"- SNDR at least {SNDR_MIN:g} dB, the limit of the sndr row, which judges the model.",
        "",
        "A level that the maximum pin cannot bring to 500 mVpp is a miss, with the swing reached there and no "
        "distortion figure.",
        "",
        "## Worst by corner",
        "",
        "| Corner | Runs in the window | Worst HD3 (dBc) | Worst HD2 (dBc) | Least SNDR (dB) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        mine = [run for run in runs if run.corner == corner]
        done = sum(run.complete for run in mine)
        cells = []
        for name, pick in (("hd3_dbc", max), ("hd2_dbc", max), ("sndr_db", min)):
            found = worst(mine, name, pick)
            cells.append("" if found is None else f"{found[0]:.2f} at {found[1]:g} uApp")
        lines.append(f"| {corner} | {done} of {len(mine)} | " + " | ".join(cells) + " |")

    for corner in corners:
        lines += [
            "",
            f"## {corner}",
            "",
            "| Input (uApp) | Pin (V) | Swing, fundamental (mVpp) | Swing, peak to peak (mVpp) | HD3 (dBc) "
            "| HD2 (dBc) | SNDR (dB) | Transients | Status |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for run in runs:
            if run.corner != corner:
                continue
            transients = run.figures.get("tone_transients")
            lines.append(
                f"| {run.input_uapp:g} | {cell(run, 'pin_v', 3)} | {cell(run, 'swing_fund_mv', 1)} "
                f"| {cell(run, 'swing_pp_mv', 1)} | {cell(run, 'hd3_dbc', 2)} | {cell(run, 'hd2_dbc', 2)} "
                f"| {cell(run, 'sndr_db', 2)} | {'' if transients is None else f'{transients:g}'} "
                f"| {run.status} |")
    output.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/levels.py",
                                     description="Write doc/levels.md from the hd3_level runs of make levels.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "levels"), metavar="DIR",
                        help="signoff's output folder of the runs (default build/levels)")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--inputs", required=True, metavar="AMPS",
                        help="input levels in A peak-to-peak, with commas between them")
    parser.add_argument("--output", default=str(OUTPUT), help="the document (default doc/levels.md)")
    args = parser.parse_args(argv)
    try:
        corners = [corner.strip() for corner in args.corners.split(",")]
        if not all(corners):
            raise LevelsError(f"--corners wants names with commas between them, not {args.corners!r}")
        inputs_uapp = [value * 1e6 for value in number_list(args.inputs, "--inputs")]
        runs = collect(Path(args.runs), corners, inputs_uapp)
        write(runs, corners, Path(args.output))
    except LevelsError as error:
        print(f"levels: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    met = sum(run.status == "met" for run in runs)
    print(f"levels: wrote {args.output}, {met} of {len(runs)} runs met every limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
