import math

from .common import MeasureError, read_plain_text, worst

FILE = "offset.txt"
STATES = ("dark", "light")


def add_arguments(parser):
    pass


def parse(text):
    """Map dark and light to their differential output in volts."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0].lower() not in STATES:
            raise MeasureError(f"{FILE}: line {number} is not 'dark VALUE' or 'light VALUE': {line.strip()!r}")
        state = words[0].lower()
        if state in found:
            raise MeasureError(f"{FILE}: {state} is given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{FILE}: line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{FILE}: {state} is {words[1]}")
        found[state] = value

    for state in STATES:
        if state not in found:
            raise MeasureError(f"{FILE}: no {state} line")
    return found


def figures(dark, light):
    return {
        "vos_dark_mv": dark * 1e3,
        "vos_light_mv": light * 1e3,
        "vos_mv": worst((dark, light), "magnitude") * 1e3,
    }


def run(args):
    values = parse(read_plain_text(args.dir, FILE))
    return figures(values["dark"], values["light"])
