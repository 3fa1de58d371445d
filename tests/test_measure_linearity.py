"""Tuning linearity tests."""

import numpy as np
import pytest

from cinchclock import MeasurementError, linearity

SPAN = 0.5e9
CENTRE = 0.6


def sweep(curve, points=61, half_width=0.3):
    """Control voltage around 0.6 V in 10 mV steps, and the curve's frequency."""
    offset = np.linspace(-half_width, half_width, points)
    return CENTRE + offset, curve(offset)


def test_band_is_the_middle_eighty_percent():
    control, frequency = sweep(lambda u: 0.7505e9 + 1e9 * u)
    result = linearity(control, frequency)
    print(f"band {result.band_low / 1e9} to {result.band_high / 1e9} GHz, {result.points} points")
    assert (result.band_low, result.band_high) == pytest.approx((0.55e9, 0.95e9))
    assert result.points == 40, "u from -0.20 to 0.19 V"


def test_straight_line_has_no_deviation():
    control, frequency = sweep(lambda u: 0.7505e9 + 1e9 * u)
    result = linearity(control, frequency)
    print(f"straight line: gain {result.gain / 1e9:.9f} GHz/V, deviation {result.deviation_percent:.2e} %")
    assert result.gain == pytest.approx(1e9, rel=1e-9)
    assert result.offset == pytest.approx(0.7505e9 - 1e9 * CENTRE, rel=1e-9)
    assert result.deviation_percent < 1e-6


@pytest.mark.parametrize(
    "curvature, first, last",
    [(0.5e9, -0.22, 0.18), (-0.5e9, -0.18, 0.22)],
)
def test_parabola_deviation(curvature, first, last):
    # f = 0.75 GHz + 1 GHz/V u + c u^2 enters the band at u = -1 + sqrt(0.6) or 1 - sqrt(1.4)
    control, frequency = sweep(lambda u: 0.75e9 + 1e9 * u + curvature * u**2)
    result = linearity(control, frequency)

    # On m evenly spaced points of half-width h, u^2 leaves the line by c h^2 (2m - 4) / (3(m - 1))
    points = 41
    half_width = 0.5 * (last - first)
    expected = abs(curvature) * half_width**2 * (2 * points - 4) / (3 * (points - 1)) / SPAN * 100
    print(
        f"parabola c = {curvature / 1e9:+.1f} GHz/V^2: deviation {result.deviation_percent:.4f} % "
        f"(hand {expected:.4f}), {result.points} points, gain {result.gain / 1e9:.4f} GHz/V"
    )
    assert result.points == points
    assert result.deviation_percent == pytest.approx(expected, rel=1e-6)
    assert result.gain == pytest.approx(1e9 + 2 * curvature * 0.5 * (first + last), rel=1e-6)
    assert min(abs(result.worst_control - CENTRE - first), abs(result.worst_control - CENTRE - last)) < 1e-9


@pytest.mark.parametrize("low_bump, high_bump", [(3e6, -1e6), (1e6, -3e6)])
def test_largest_deviation_is_picked(low_bump, high_bump):
    control, frequency = sweep(lambda u: 0.7505e9 + 1e9 * u)
    offset = control - CENTRE
    low = int(np.argmin(np.abs(offset + 0.1)))
    high = int(np.argmin(np.abs(offset - 0.1)))
    frequency[low] += low_bump
    frequency[high] += high_bump
    result = linearity(control, frequency)

    # Residual of a least-squares line at bump j: sum over bumps k of d_k (delta_jk - 1/m - x_j x_k / Sxx)
    band = offset[(offset > -0.2005) & (offset < 0.1995)]
    centred = band - band.mean()
    leverage = lambda j, k: 1.0 / band.size + (offset[j] - band.mean()) * (offset[k] - band.mean()) / np.sum(centred**2)
    residual_low = low_bump * (1 - leverage(low, low)) - high_bump * leverage(low, high)
    residual_high = high_bump * (1 - leverage(high, high)) - low_bump * leverage(high, low)
    worst = max(abs(residual_low), abs(residual_high))
    worst_control = control[low] if abs(residual_low) > abs(residual_high) else control[high]
    print(
        f"bumps {low_bump / 1e6:+.0f} and {high_bump / 1e6:+.0f} MHz: deviation {result.deviation_percent:.4f} % "
        f"at {result.worst_control:.2f} V (hand {worst / SPAN * 100:.4f} % at {worst_control:.2f} V)"
    )
    assert result.deviation_percent == pytest.approx(worst / SPAN * 100, rel=1e-6)
    assert result.worst_control == pytest.approx(worst_control)


@pytest.mark.parametrize(
    "curve, points, reason",
    [
        (lambda u: 0.90e9 + 1e9 * u, 61, "does not reach below"),
        (lambda u: 0.60e9 + 1e9 * u, 61, "does not reach above"),
        (lambda u: 0.75e9 + 1e9 * u + 0.01e9 * np.sin(200 * u), 61, "monotonically"),
        (lambda u: 0.75e9 - 1e9 * u, 61, "monotonically"),
        (lambda u: 0.75e9 + 1e9 * u, 4, "needed"),
    ],
)
def test_unusable_sweeps_are_refused(curve, points, reason):
    control, frequency = sweep(curve, points=points)
    print(f"refused with '{reason}'")
    with pytest.raises(MeasurementError, match=reason):
        linearity(control, frequency)


def test_control_must_increase():
    control, frequency = sweep(lambda u: 0.75e9 + 1e9 * u)
    print("refused: control voltage swept downwards")
    with pytest.raises(MeasurementError, match="increase"):
        linearity(control[::-1], frequency[::-1])
