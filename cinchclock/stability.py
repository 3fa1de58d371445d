"""Loop stability."""

from dataclasses import dataclass

import numpy as np

from cinchclock.errors import MeasurementError


@dataclass(frozen=True)
class LoopFigures:
    """Unity-gain crossings of a return ratio; the last one gives the crossover."""

    dc_gain: float
    crossing_frequencies: np.ndarray
    crossing_margins: np.ndarray

    @property
    def crossover_frequency(self) -> float:
        return float(self.crossing_frequencies[-1])

    @property
    def phase_margin(self) -> float:
        return float(self.crossing_margins[-1])

    @property
    def minimum_phase_margin(self) -> float:
        return float(self.crossing_margins.min())

    @property
    def dc_gain_db(self) -> float:
        return float(20.0 * np.log10(self.dc_gain))


def phase_margin(frequency, return_ratio) -> LoopFigures:
    """Phase margin, 180 degrees plus the unwrapped phase of T where |T| crosses 1.

    T must be the return ratio of a negative-feedback loop, positive at low frequency.
    Magnitude and phase are interpolated linearly in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(return_ratio, dtype=complex)
    if frequency.ndim != 1 or ratio.shape != frequency.shape or frequency.size < 2:
        raise MeasurementError("frequency and return ratio must be 1-D, equal and at least two long")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise MeasurementError("the AC record holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increasing")

    # Check the low-frequency end
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasurementError("the return ratio is zero at some frequency")
    if magnitude[0] < 1:
        raise MeasurementError(
            f"|T| = {magnitude[0]:.6g} at {frequency[0]:.6g} Hz, below 1 at the lowest frequency"
        )
    if ratio[0].real <= 0:
        raise MeasurementError(
            f"T = {ratio[0]:.6g} at {frequency[0]:.6g} Hz is not positive (sign convention?)"
        )

    # Find the unity-gain crossings
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    above = magnitude >= 1
    segments = np.flatnonzero(above[:-1] != above[1:])
    if segments.size == 0:
        raise MeasurementError(
            f"|T| does not cross 1 up to {frequency[-1]:.6g} Hz (lowest |T| {magnitude.min():.6g})"
        )

    # Interpolate at each crossing
    fraction = -log_magnitude[segments] / (log_magnitude[segments + 1] - log_magnitude[segments])
    crossing_log = log_frequency[segments] + fraction * np.diff(log_frequency)[segments]
    crossing_phase = phase[segments] + fraction * np.diff(phase)[segments]

    return LoopFigures(
        dc_gain=float(magnitude[0]),
        crossing_frequencies=10.0**crossing_log,
        crossing_margins=180.0 + crossing_phase,
    )
