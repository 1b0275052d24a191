import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The last value printed under each of names in a log, and all of its lines."""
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


def trouble(lines, words):
    """The first line that voids a run, taking words in order; "error" counts only at a line's start."""
    for word in words:
        for line in lines:
            low = line.strip().lower()
            if low.startswith(word) or (word != "error" and word in low):
                return " ".join(line.split())
    return None
