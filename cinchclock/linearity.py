"""Tuning linearity."""

from dataclasses import dataclass

import numpy as np

from cinchclock.errors import MeasurementError

SPAN_LOW = 0.5e9
SPAN_HIGH = 1.0e9
BAND_FRACTION = 0.8


@dataclass(frozen=True)
class Linearity:
    """Straight-line fit of frequency against control voltage over the band."""

    gain: float
    offset: float
    deviation_percent: float
    worst_control: float
    band_low: float
    band_high: float
    points: int


def linearity(
    control,
    frequency,
    span_low: float = SPAN_LOW,
    span_high: float = SPAN_HIGH,
    band_fraction: float = BAND_FRACTION,
    minimum_points: int = 5,
) -> Linearity:
    """Largest deviation from a least-squares line over the band, in percent of the span."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if control.ndim != 1 or frequency.shape != control.shape:
        raise MeasurementError("control and frequency must be 1-D and of equal length")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("the sweep holds a non-finite value")
    if np.any(np.diff(control) <= 0):
        raise MeasurementError("control voltage does not increase along the sweep")

    # Place the band in the middle of the span
    span = span_high - span_low
    margin = 0.5 * (1.0 - band_fraction) * span
    band_low, band_high = span_low + margin, span_high - margin

    # Select the points inside the band
    inside = np.flatnonzero((frequency >= band_low) & (frequency <= band_high))
    if inside.size < minimum_points:
        raise MeasurementError(
            f"{inside.size} sweep point(s) between {band_low:.6g} and {band_high:.6g} Hz, "
            f"at least {minimum_points} needed"
        )
    first, last = inside[0], inside[-1]
    if last - first + 1 != inside.size or np.any(np.diff(frequency[inside]) <= 0):
        raise MeasurementError("frequency does not rise monotonically over the band")
    if first == 0 or frequency[first - 1] >= band_low:
        raise MeasurementError(f"the sweep does not reach below {band_low:.6g} Hz")
    if last == frequency.size - 1 or frequency[last + 1] <= band_high:
        raise MeasurementError(f"the sweep does not reach above {band_high:.6g} Hz")

    # Fit the line
    volts = control[inside]
    hertz = frequency[inside]
    gain, offset = np.polyfit(volts, hertz, 1)
    deviation = hertz - (gain * volts + offset)
    worst = int(np.argmax(np.abs(deviation)))

    return Linearity(
        gain=float(gain),
        offset=float(offset),
        deviation_percent=float(100.0 * abs(deviation[worst]) / span),
        worst_control=float(volts[worst]),
        band_low=band_low,
        band_high=band_high,
        points=int(inside.size),
    )
