"""Figure output."""

import math
import re
import sys
from collections.abc import Mapping

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def format_figure(name: str, value: float) -> str:
    """One line "name = number"."""
    if not NAME.match(name):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not finite ({value})")
    return f"{name} = {value:.9g}"


def print_figures(figures: Mapping[str, float], stream=None) -> None:
    """Print every figure as a line "name = number", checking all before printing any."""
    lines = [format_figure(name, value) for name, value in figures.items()]
    stream = sys.stdout if stream is None else stream
    for line in lines:
        print(line, file=stream)
