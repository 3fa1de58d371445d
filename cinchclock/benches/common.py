"""Shared steps of the testbench scripts."""

import os
import sys
from pathlib import Path

import numpy as np

from cinchclock.errors import MeasurementError
from cinchclock.report import format_figure
from cinchclock.waveform import crossings
from cinchclock.wrdata import read_wrdata


def say(text: str) -> None:
    """Report progress on stderr, which signoff keeps apart from the figures."""
    print(text, file=sys.stderr, flush=True)


def run_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def supply() -> float:
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def record(name: str, required=()):
    """The run's waveform table, with the columns that the script needs."""
    return read_wrdata(run_folder() / name, required=required)


def first_crossing(time, signal, level: float, direction: str, after: float = -np.inf) -> float:
    found = crossings(time, signal, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:.4g} after {after:.4g} s")
    return float(found[0])


def steps(time, signal, threshold: float) -> np.ndarray:
    """Times at which a stepped bench source moves by more than threshold between samples."""
    jumps = np.flatnonzero(np.abs(np.diff(signal)) > threshold)
    return time[jumps + 1] if jumps.size else np.array([])


def report(figures) -> None:
    """Print a mapping of figures, or a list of (name, value) pairs where a name repeats."""
    pairs = list(figures.items()) if isinstance(figures, dict) else list(figures)
    try:
        lines = [format_figure(name, value) for name, value in pairs]
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    print("\n".join(lines))
    sys.stdout.flush()


def main(measure) -> None:
    """Run a measure function and turn a measurement error into a failed run."""
    try:
        report(measure())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
