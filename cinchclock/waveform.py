"""Waveform measurements."""

from dataclasses import dataclass

import numpy as np

from cinchclock.errors import MeasurementError

LOW_FRACTION = 0.1
MIDDLE_FRACTION = 0.5
HIGH_FRACTION = 0.9
DIRECTIONS = ("rising", "falling", "either")


@dataclass(frozen=True)
class Pulse:
    start: float
    width: float

    @property
    def end(self) -> float:
        return self.start + self.width


@dataclass(frozen=True)
class Runt:
    """A pulse that leaves one full-swing level and returns without reaching the other.

    Polarity "high" is a pulse up from the low level, "low" a dip from the high level.
    """

    start: float
    end: float
    peak: float
    polarity: str


def checked_trace(time, signal) -> tuple[np.ndarray, np.ndarray]:
    """Return time and signal as float arrays, or raise if they cannot be measured."""
    if np.iscomplexobj(time) or np.iscomplexobj(signal):
        raise MeasurementError("a transient trace must be real")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasurementError(
            f"time {time.shape} and signal {signal.shape} must be 1-D and of equal length"
        )
    if time.size < 2:
        raise MeasurementError("a trace needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def _check_direction(direction: str) -> None:
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")


def _check_supply(supply: float) -> None:
    if not supply > 0:
        raise ValueError(f"supply must be positive, not {supply!r}")


def _crossing_segments(signal: np.ndarray, threshold: float, direction: str) -> np.ndarray:
    """Return the index k of every segment k, k+1 on which the signal crosses threshold."""
    above = signal >= threshold
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rising":
        return np.flatnonzero(rising)
    if direction == "falling":
        return np.flatnonzero(falling)
    return np.flatnonzero(rising | falling)


def _interpolate(time, signal, segments, threshold) -> np.ndarray:
    start_time, end_time = time[segments], time[segments + 1]
    start_value, end_value = signal[segments], signal[segments + 1]
    return start_time + (threshold - start_value) * (end_time - start_time) / (
        end_value - start_value
    )


def crossings(time, signal, threshold: float, direction: str = "rising") -> np.ndarray:
    """Times at which the signal crosses threshold, linearly interpolated."""
    _check_direction(direction)
    time, signal = checked_trace(time, signal)
    segments = _crossing_segments(signal, threshold, direction)
    return _interpolate(time, signal, segments, threshold)


def _level_visits(signal: np.ndarray, supply: float) -> tuple[np.ndarray, np.ndarray]:
    """Return the samples at or beyond the 10% or 90% level, and which level (-1 or +1)."""
    level = np.zeros(signal.size, dtype=int)
    level[signal <= LOW_FRACTION * supply] = -1
    level[signal >= HIGH_FRACTION * supply] = 1
    visits = np.flatnonzero(level)
    return visits, level[visits]


def full_swing_edges(time, signal, supply: float, direction: str = "rising") -> np.ndarray:
    """50% times of the transitions that pass from below 10% to above 90% or back.

    When the signal wanders across 50% several times inside one transition, the last
    crossing before the far level is reached is taken.
    """
    _check_direction(direction)
    _check_supply(supply)
    time, signal = checked_trace(time, signal)
    visits, levels = _level_visits(signal, supply)

    # Pair each level change
    change = np.flatnonzero(levels[:-1] != levels[1:])
    ends = visits[change + 1]
    arrives_high = levels[change + 1] == 1
    if direction == "rising":
        ends = ends[arrives_high]
    elif direction == "falling":
        ends = ends[~arrives_high]

    # Find the last 50% crossing before each far level
    middle = MIDDLE_FRACTION * supply
    segments = _crossing_segments(signal, middle, direction)
    last = np.searchsorted(segments, ends, side="left") - 1
    return _interpolate(time, signal, segments[last], middle)


def runts(time, signal, supply: float) -> list[Runt]:
    """Pulses that leave the 10% or 90% level and return to it without reaching the other."""
    _check_supply(supply)
    time, signal = checked_trace(time, signal)
    visits, levels = _level_visits(signal, supply)

    # Find excursions between two visits of the same level
    gaps = np.flatnonzero((levels[:-1] == levels[1:]) & (np.diff(visits) > 1))

    found = []
    for gap in gaps:
        first, last = visits[gap], visits[gap + 1]
        inside = signal[first + 1 : last]
        if levels[gap] == -1:
            threshold, peak, polarity = LOW_FRACTION * supply, inside.max(), "high"
        else:
            threshold, peak, polarity = HIGH_FRACTION * supply, inside.min(), "low"
        bounds = np.array([first, last - 1])
        start, end = _interpolate(time, signal, bounds, threshold)
        found.append(Runt(start=float(start), end=float(end), peak=float(peak), polarity=polarity))
    return found


def high_pulses(time, signal, supply: float) -> list[Pulse]:
    """Every complete high pulse, from its rising to its falling 50% crossing."""
    _check_supply(supply)
    middle = MIDDLE_FRACTION * supply
    rising = crossings(time, signal, middle, "rising")
    falling = crossings(time, signal, middle, "falling")

    # Pair each rise with the next fall
    following = np.searchsorted(falling, rising, side="right")
    complete = following < falling.size
    starts = rising[complete]
    ends = falling[following[complete]]
    return [Pulse(start=float(start), width=float(end - start)) for start, end in zip(starts, ends)]


def first_pulse_after(pulses: list[Pulse], time: float) -> Pulse:
    """The first pulse that starts at or after time."""
    for pulse in pulses:
        if pulse.start >= time:
            return pulse
    raise MeasurementError(f"no high pulse starts after {time:.6g} s")


def last_pulse_before(pulses: list[Pulse], time: float) -> Pulse:
    """The last pulse that ends at or before time."""
    for pulse in reversed(pulses):
        if pulse.end <= time:
            return pulse
    raise MeasurementError(f"no high pulse ends before {time:.6g} s")


def first_edge_after(
    time,
    signal,
    supply: float,
    after: float,
    not_before: float | None = None,
    direction: str = "rising",
) -> float:
    """Time of the first full-swing edge later than after and, if given, not before not_before."""
    edges = full_swing_edges(time, signal, supply, direction)
    accepted = edges > after
    if not_before is not None:
        accepted &= edges >= not_before
    if not accepted.any():
        limit = after if not_before is None else max(after, not_before)
        raise MeasurementError(f"no full-swing {direction} edge after {limit:.6g} s")
    return float(edges[accepted][0])


def first_crossover(time, positive, negative, after: float, direction: str = "either") -> float:
    """First time after after at which two signals cross each other.

    Direction "rising" means positive passes above negative.
    """
    time, positive = checked_trace(time, positive)
    time, negative = checked_trace(time, negative)
    times = crossings(time, positive - negative, 0.0, direction)
    later = times[times > after]
    if later.size == 0:
        raise MeasurementError(f"the two signals do not cross after {after:.6g} s")
    return float(later[0])


def window_average(time, signal, start: float, stop: float) -> float:
    """Trapezoidal mean of the signal from start to stop."""
    time, signal = checked_trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is empty or outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    # Add the window ends to the samples inside
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)])
    )

    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))
