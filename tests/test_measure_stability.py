"""Loop stability tests."""

import numpy as np
import pytest
from scipy.optimize import brentq

from cinchclock import MeasurementError, phase_margin


def two_pole(gain, first_pole, second_pole, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


@pytest.mark.parametrize(
    "gain, first_pole, second_pole",
    [(1000.0, 1e3, 1e6), (1000.0, 1e3, 0.25e6), (50.0, 1e4, 1e5)],
)
def test_two_pole_loop(gain, first_pole, second_pole):
    frequency = np.logspace(0, 9, 9 * 40 + 1)
    ratio = two_pole(gain, first_pole, second_pole, frequency)
    figures = phase_margin(frequency, ratio)

    # Solve |T| = 1 and take PM = 180 - atan(fc/p1) - atan(fc/p2)
    crossover = 10 ** brentq(lambda x: abs(two_pole(gain, first_pole, second_pole, 10**x)) - 1, 0, 9)
    margin = 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))
    print(
        f"A {gain:g}, poles {first_pole:g} and {second_pole:g} Hz: PM {figures.phase_margin:.3f} deg "
        f"(exact {margin:.3f}), crossover {figures.crossover_frequency:.5g} Hz (exact {crossover:.5g}), "
        f"DC gain {figures.dc_gain:.6g}"
    )
    assert figures.phase_margin == pytest.approx(margin, abs=0.05)
    assert figures.minimum_phase_margin == figures.phase_margin
    assert figures.crossover_frequency == pytest.approx(crossover, rel=2e-3)
    assert figures.dc_gain == pytest.approx(gain, rel=1e-4)
    assert figures.dc_gain_db == pytest.approx(20 * np.log10(gain), abs=1e-3)


def test_phase_past_minus_180_gives_a_negative_margin():
    # T = 100 / (1 + s/p)^3 crosses at x = sqrt(100^(2/3) - 1) with phase -3 atan(x)
    frequency = np.logspace(3, 9, 6 * 50 + 1)
    ratio = 100.0 / (1 + 1j * frequency / 1e6) ** 3
    figures = phase_margin(frequency, ratio)
    normalized = np.sqrt(100 ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(normalized))
    print(f"three poles: PM {figures.phase_margin:.3f} deg (exact {margin:.3f})")
    assert margin < -50
    assert figures.phase_margin == pytest.approx(margin, abs=0.05)
    assert figures.crossover_frequency == pytest.approx(normalized * 1e6, rel=2e-3)


# log10|T| and phase, both piecewise linear in log10 f with knots on the sample grid
MAGNITUDE_KNOTS = ([3, 5, 6, 8, 9], [2.0, -0.45, 0.55, -2.0, -3.0])
CROSSINGS = [3 + 2 * 2 / 2.45, 5 + 0.45, 6 + 2 * 0.55 / 2.55]
PHASE_KNOTS = {
    "lowest margin last": ([3, 4, 5, 6, 7, 9], [0, -80, -100, -130, -160, -170]),
    "lowest margin first": ([3, 4, 5, 6, 7, 9], [0, -140, -150, -120, -90, -90]),
}
LOWEST_CROSSING = {"lowest margin last": 2, "lowest margin first": 0}


@pytest.mark.parametrize("profile", list(PHASE_KNOTS))
def test_three_crossings_use_the_last_and_report_the_lowest(profile):
    log_frequency = np.linspace(3, 9, 61)
    magnitude = 10 ** np.interp(log_frequency, *MAGNITUDE_KNOTS)
    knots, phases = PHASE_KNOTS[profile]
    phase = np.interp(log_frequency, knots, phases)
    ratio = magnitude * np.exp(1j * np.radians(phase))
    figures = phase_margin(10**log_frequency, ratio)

    margins = 180 + np.interp(CROSSINGS, knots, phases)
    print(
        f"{profile}: crossings {np.round(np.log10(figures.crossing_frequencies), 5)} decades, "
        f"margins {np.round(figures.crossing_margins, 3)} (hand {np.round(margins, 3)}), "
        f"PM {figures.phase_margin:.3f}, lowest {figures.minimum_phase_margin:.3f}"
    )
    assert np.allclose(np.log10(figures.crossing_frequencies), CROSSINGS, atol=1e-9)
    assert np.allclose(figures.crossing_margins, margins, atol=1e-6)
    assert figures.crossover_frequency == pytest.approx(10 ** CROSSINGS[-1])
    assert figures.phase_margin == pytest.approx(margins[-1])
    assert figures.minimum_phase_margin == pytest.approx(margins.min())
    assert figures.minimum_phase_margin == pytest.approx(margins[LOWEST_CROSSING[profile]])


@pytest.mark.parametrize(
    "ratio, reason",
    [
        (lambda f: 0.5 / (1 + 1j * f / 1e6), "below 1"),
        (lambda f: 1e6 / (1 + 1j * f / 1e12), "does not cross"),
        (lambda f: -1000 / (1 + 1j * f / 1e3), "not positive"),
        (lambda f: np.where(f > 1e5, np.nan, 1000 / (1 + 1j * f / 1e3)), "non-finite"),
    ],
)
def test_unusable_loop_records_are_refused(ratio, reason):
    frequency = np.logspace(0, 9, 91)
    print(f"refused with '{reason}'")
    with pytest.raises(MeasurementError, match=reason):
        phase_margin(frequency, ratio(frequency))
