"""Clock figures."""

from dataclasses import dataclass

import numpy as np

from cinchclock.errors import MeasurementError
from cinchclock.waveform import full_swing_edges


@dataclass(frozen=True)
class ClockFigures:
    """Whole cycles of a clock in a window, each from one rising edge to the next."""

    rising_edges: np.ndarray
    periods: np.ndarray
    duty_cycles: np.ndarray

    @property
    def cycles(self) -> int:
        return self.periods.size

    @property
    def frequency(self) -> float:
        return self.cycles / float(self.rising_edges[-1] - self.rising_edges[0])

    @property
    def duty_minimum(self) -> float:
        return float(self.duty_cycles.min())

    @property
    def duty_maximum(self) -> float:
        return float(self.duty_cycles.max())


@dataclass(frozen=True)
class PhaseSpread:
    """Mean period of each output phase, with a common linear drift taken out."""

    means: np.ndarray
    spread: float
    resolution: float


@dataclass(frozen=True)
class Settling:
    """Cycle-by-cycle frequency after an event, and when it stays near its final value."""

    cycle_starts: np.ndarray
    cycle_frequencies: np.ndarray
    settled_frequency: float
    settle_time: float
    tolerance: float


def clock_figures(
    time, signal, supply: float, start: float, stop: float, minimum_cycles: int = 3, multiple: int = 1
) -> ClockFigures:
    """Periods, mean frequency and duty cycles of the whole cycles between start and stop.

    With multiple above one, only the first whole multiple of that many cycles is kept, so that
    cycles which repeat in a pattern (the three output phases) weigh equally.
    """
    if multiple < 1:
        raise ValueError("multiple must be at least 1")
    rising = full_swing_edges(time, signal, supply, "rising")
    falling = full_swing_edges(time, signal, supply, "falling")

    # Keep the edges inside the window
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size > 1:
        rising = rising[: (rising.size - 1) // multiple * multiple + 1]
    cycles = rising.size - 1
    if cycles < max(minimum_cycles, 1):
        raise MeasurementError(
            f"{max(cycles, 0)} whole cycle(s) between {start:.6g} and {stop:.6g} s, "
            f"at least {minimum_cycles} needed"
        )

    # Measure each cycle
    periods = np.diff(rising)
    falls = falling[np.searchsorted(falling, rising[:-1], side="right")]
    high_times = falls - rising[:-1]
    return ClockFigures(rising_edges=rising, periods=periods, duty_cycles=high_times / periods)


def phase_spread(periods, phases: int = 3) -> PhaseSpread:
    """Largest difference between the phases' mean periods, as a fraction of the mean period.

    Cycle n belongs to phase n mod phases. The means come from a least-squares fit with one
    level for each phase and a slope common to all, so that a clock still drifting after a
    step does not bias the later phases. The resolution is the standard error of the spread,
    from the scatter of the cycles about the fit.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasurementError("periods must be finite and positive")
    if phases < 2 or periods.size % phases or periods.size < 3 * phases:
        raise MeasurementError(
            f"{periods.size} cycle(s) do not make whole groups of {phases} with at least three of each"
        )

    # Fit one level per phase and a common slope
    index = np.arange(periods.size)
    design = np.zeros((periods.size, phases + 1))
    design[index, index % phases] = 1.0
    design[:, phases] = index - index.mean()
    levels, _, _, _ = np.linalg.lstsq(design, periods, rcond=None)
    residual = periods - design @ levels
    scatter = float(np.sum(residual**2)) / (periods.size - phases - 1)
    covariance = scatter * np.linalg.inv(design.T @ design)

    # Spread between the longest and shortest phase
    means = levels[:phases]
    longest, shortest = int(np.argmax(means)), int(np.argmin(means))
    variance = covariance[longest, longest] + covariance[shortest, shortest] - 2 * covariance[longest, shortest]
    mean = float(periods.mean())
    return PhaseSpread(
        means=means,
        spread=float(means[longest] - means[shortest]) / mean,
        resolution=float(np.sqrt(max(variance, 0.0))) / mean,
    )


def settling(
    rising_edges,
    event_time: float,
    settled_window: float,
    tolerance: float = 0.02,
    extra_cycles: int = 3,
    drift_limit: float | None = None,
) -> Settling:
    """Settled frequency (mean over the last settled_window of the record) and settle time after event_time.

    The settled frequency is that of the whole cycles in the record's last settled_window
    seconds. The cycles of the window's first and second half must agree within
    drift_limit (a quarter of the tolerance unless given), or the frequency is still moving
    and the record is too short to call it settled. The settle time runs from the event to
    the start of the first cycle from which every later cycle is within tolerance of the
    settled frequency.
    """
    if not settled_window > 0 or extra_cycles < 0 or not tolerance > 0:
        raise ValueError("settled_window and tolerance must be positive, extra_cycles not negative")
    drift_limit = tolerance / 4 if drift_limit is None else drift_limit
    edges = np.asarray(rising_edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must be finite and increasing")

    # Keep the cycles after the event
    edges = edges[edges >= event_time]
    if edges.size < 2:
        raise MeasurementError(f"{max(edges.size - 1, 0)} cycle(s) after {event_time:.6g} s")
    cycles = edges.size - 1
    frequencies = 1.0 / np.diff(edges)

    # Average the cycles of the last window, and compare its two halves
    window_first = int(np.searchsorted(edges, edges[-1] - settled_window))
    window_cycles = cycles - window_first
    if edges[-1] - event_time < settled_window or window_cycles < 4 or window_first < extra_cycles:
        raise MeasurementError(
            f"{cycles} cycle(s) over {(edges[-1] - event_time):.6g} s after {event_time:.6g} s: too short "
            f"for a settled window of {settled_window:.6g} s and {extra_cycles} cycles before it"
        )
    settled = window_cycles / (edges[-1] - edges[window_first])
    middle = window_first + window_cycles // 2
    early = (middle - window_first) / (edges[middle] - edges[window_first])
    late = (cycles - middle) / (edges[-1] - edges[middle])
    if abs(late - early) > drift_limit * settled:
        raise MeasurementError(
            f"frequency still moves by {(late - early) / settled:+.3%} between the halves of the last "
            f"{settled_window:.6g} s, more than {drift_limit:.3%}, so the record does not reach its settled frequency"
        )

    # Find the last cycle outside tolerance
    outside = np.flatnonzero(np.abs(frequencies - settled) > tolerance * settled)
    first_settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first_settled > window_first:
        raise MeasurementError(
            f"frequency does not settle within {tolerance:.1%} of {settled:.6g} Hz "
            f"before the last {settled_window:.6g} s of the record"
        )

    return Settling(
        cycle_starts=edges[:-1],
        cycle_frequencies=frequencies,
        settled_frequency=float(settled),
        settle_time=float(edges[first_settled] - event_time),
        tolerance=tolerance,
    )
