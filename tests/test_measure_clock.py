"""Clock and settling tests."""

import numpy as np
import pytest

from cinchclock import MeasurementError, clock_figures, phase_spread, settling
from waveform_shapes import clock_edges, digital_wave, resample

SUPPLY = 1.2
NS = 1e-9


def clock_trace(periods, duties, transition=0.1 * NS, step=0.005 * NS):
    edges = clock_edges(periods, duties)
    time, signal = digital_wave(edges, SUPPLY, transition, edges[-1] + 2 * NS)
    return resample(time, signal, step)


@pytest.mark.parametrize("duties", [[0.5, 0.4, 0.6, 0.5], [0.5, 0.6, 0.4, 0.5]])
def test_duty_cycle_of_every_cycle(duties):
    time, signal = clock_trace([2 * NS] * 4, duties)
    figures = clock_figures(time, signal, SUPPLY, 0.0, time[-1])
    print(f"duties {figures.duty_cycles}, minimum {figures.duty_minimum}, maximum {figures.duty_maximum}")
    assert figures.cycles == 4
    assert np.allclose(figures.duty_cycles, duties, atol=1e-9), "duty per cycle, in order"
    assert figures.duty_minimum == pytest.approx(0.4)
    assert figures.duty_maximum == pytest.approx(0.6)
    assert figures.frequency == pytest.approx(500e6, rel=1e-9)


def test_frequency_is_mean_over_whole_periods():
    periods = np.array([1.0, 1.2, 0.9, 1.1, 1.3]) * NS
    time, signal = clock_trace(periods, [0.5] * 5)
    figures = clock_figures(time, signal, SUPPLY, 0.0, time[-1])
    expected = 5 / periods.sum()
    print(f"frequency {figures.frequency / 1e6:.4f} MHz (expected {expected / 1e6:.4f})")
    assert figures.frequency == pytest.approx(expected, rel=1e-9)
    assert np.allclose(figures.periods, periods, rtol=1e-9)


def test_window_keeps_only_its_whole_cycles():
    # Rising edges at 1, 3, 5, 7 and 9 ns
    time, signal = clock_trace([2 * NS] * 4, [0.3, 0.4, 0.6, 0.7])
    figures = clock_figures(time, signal, SUPPLY, 2 * NS, 8 * NS, minimum_cycles=2)
    print(f"window 2 to 8 ns: edges {figures.rising_edges / NS} ns, duties {figures.duty_cycles}")
    assert np.allclose(figures.rising_edges, [3 * NS, 5 * NS, 7 * NS])
    assert np.allclose(figures.duty_cycles, [0.4, 0.6])
    with pytest.raises(MeasurementError):
        clock_figures(time, signal, SUPPLY, 2 * NS, 8 * NS, minimum_cycles=3)


@pytest.mark.parametrize("pattern", [[1.0, 1.1, 0.9], [0.9, 1.1, 1.0]])
def test_multiple_keeps_whole_patterns(pattern):
    # Eight cycles of a three-cycle pattern: only the first six count
    periods = np.array((pattern * 3)[:8]) * NS
    time, signal = clock_trace(periods, [0.5] * 8)
    figures = clock_figures(time, signal, SUPPLY, 0.0, time[-1], minimum_cycles=6, multiple=3)
    expected = 6 / periods[:6].sum()
    print(f"pattern {pattern}: {figures.cycles} cycles, frequency {figures.frequency / 1e6:.4f} MHz")
    assert figures.cycles == 6
    assert figures.frequency == pytest.approx(expected, rel=1e-9)
    assert figures.frequency == pytest.approx(1e9, rel=1e-9), "whole patterns average to the mean period"
    with pytest.raises(MeasurementError):
        clock_figures(time, signal, SUPPLY, 0.0, time[-1], minimum_cycles=7, multiple=3)
    with pytest.raises(ValueError):
        clock_figures(time, signal, SUPPLY, 0.0, time[-1], multiple=0)


def test_runt_does_not_make_a_cycle():
    edges = [1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
    time, signal = digital_wave(edges, SUPPLY, 0.1 * NS, 7 * NS)

    # Insert a runt to 70% inside the low phase of the first cycle
    runt_time = np.array([2.3, 2.4, 2.5]) * NS
    runt_value = np.array([0.0, 0.7 * SUPPLY, 0.0])
    order = np.argsort(np.concatenate([time, runt_time]))
    time = np.concatenate([time, runt_time])[order]
    signal = np.concatenate([signal, runt_value])[order]

    figures = clock_figures(time, signal, SUPPLY, 0.0, 7 * NS, minimum_cycles=2)
    print(f"with a runt: {figures.cycles} cycles, frequency {figures.frequency / 1e6:.3f} MHz")
    assert figures.cycles == 2
    assert figures.frequency == pytest.approx(500e6)
    assert np.allclose(figures.duty_cycles, [0.5, 0.5])


def exponential_edges(start_frequency, final_frequency, time_constant, event_time, stop):
    """Rising edges of a clock whose frequency relaxes exponentially after event_time."""
    # Phase in cycles, integrated from f(t) = f1 + (f0 - f1) exp(-t/tau)
    grid = np.linspace(0.0, stop - event_time, 2_000_001)
    phase = final_frequency * grid + (start_frequency - final_frequency) * time_constant * (
        1.0 - np.exp(-grid / time_constant)
    )
    cycles = np.arange(0, int(phase[-1]) + 1)
    after = event_time + np.interp(cycles, phase, grid)

    # Steady clock at the start frequency before the event
    before = event_time - np.arange(20, 0, -1) / start_frequency
    return np.concatenate([before, after])


@pytest.mark.parametrize(
    "start_frequency, final_frequency, tolerance",
    [(0.5e9, 1.0e9, 0.02), (1.0e9, 0.6e9, 0.02), (0.5e9, 1.0e9, 0.05)],
)
def test_settle_time_of_an_exponential(start_frequency, final_frequency, tolerance):
    time_constant = 50 * NS
    event_time = 100 * NS
    edges = exponential_edges(start_frequency, final_frequency, time_constant, event_time, 800 * NS)
    result = settling(edges, event_time, settled_window=100 * NS, tolerance=tolerance)

    # |f0 - f1| exp(-t/tau) = tolerance f1
    expected = time_constant * np.log(abs(start_frequency - final_frequency) / (tolerance * final_frequency))
    period = 1.0 / min(start_frequency, final_frequency)
    print(
        f"{start_frequency / 1e9} to {final_frequency / 1e9} GHz, {tolerance:.0%}: "
        f"settle {result.settle_time / NS:.2f} ns (hand {expected / NS:.2f}), "
        f"settled {result.settled_frequency / 1e9:.6f} GHz"
    )
    assert result.settled_frequency == pytest.approx(final_frequency, rel=1e-5)
    assert abs(result.settle_time - expected) < period, "settle time within one period of the hand value"
    assert result.cycle_starts[0] == pytest.approx(event_time), "cycles before the event are not used"
    assert result.cycle_frequencies[0] == pytest.approx(start_frequency, rel=0.02)


def test_already_settled_clock_settles_at_its_first_edge():
    edges = 100 * NS + np.arange(200) * NS
    result = settling(edges, 99.5 * NS, settled_window=50 * NS)
    print(f"steady clock: settle time {result.settle_time / NS:.3f} ns")
    assert result.settle_time == pytest.approx(0.5 * NS)


def test_drifting_clock_never_settles():
    # Period grows 0.01% per cycle, so the halves of the last 50 ns differ by about 0.25%,
    # over a quarter of a 0.5% tolerance, while every cycle of the window is within 0.5% of their mean
    periods = NS * 1.0001 ** np.arange(300)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    print("drifting clock must be reported as still moving")
    with pytest.raises(MeasurementError, match="still moves"):
        settling(edges, 0.0, settled_window=50 * NS, tolerance=0.005)
    assert settling(edges, 0.0, settled_window=50 * NS, tolerance=0.005, drift_limit=0.003).settled_frequency > 0


def test_clock_outside_tolerance_in_its_window_never_settles():
    # A steady clock with one cycle 5% long inside the last 50 ns
    periods = np.full(200, NS)
    periods[180] = 1.05 * NS
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    print("a cycle off by 5% inside the settled window must be reported as unsettled")
    with pytest.raises(MeasurementError, match="does not settle"):
        settling(edges, 0.0, settled_window=50 * NS)


def test_short_record_is_refused():
    edges = np.arange(52) * NS
    print("51 ns of record after the event, with 50 ns settled, leaves fewer than 3 cycles before the window")
    with pytest.raises(MeasurementError, match="too short"):
        settling(edges, 0.0, settled_window=50 * NS)
    with pytest.raises(MeasurementError, match="too short"):
        settling(edges, 0.0, settled_window=60 * NS)
    assert settling(edges, 0.0, settled_window=48 * NS).settle_time == 0.0


# Phase spread

@pytest.mark.parametrize("drift", [0.0, 0.002, -0.001])
def test_phase_spread_of_a_pattern_with_drift(drift):
    # Phases at +1.0%, -0.5% and -0.5% of 1 ns, with the period drifting by a share of 1 ns per cycle
    pattern = np.tile([1.01, 0.995, 0.995], 5)
    periods = NS * (pattern + drift * np.arange(pattern.size))
    result = phase_spread(periods)
    expected = 0.015 * NS / periods.mean()
    print(f"drift {drift:.1%} per cycle: spread {result.spread:.5%} (expected {expected:.5%}), resolution {result.resolution:.2e}")
    assert result.spread == pytest.approx(expected, rel=1e-9)
    assert result.resolution < 1e-9
    assert np.argmax(result.means) == 0


def test_phase_spread_resolution_follows_the_scatter():
    rng = np.random.default_rng(7)
    pattern = np.tile([1.0, 1.01, 0.99], 4)
    scatter = 0.001
    periods = NS * (pattern + scatter * rng.standard_normal(pattern.size))
    result = phase_spread(periods)
    expected = scatter * np.sqrt(2 / 4)
    print(f"scatter {scatter:.1%} over four cycles a phase: resolution {result.resolution:.3%} (about {expected:.3%})")
    assert 0.4 * expected < result.resolution < 2.5 * expected
    assert result.spread == pytest.approx(0.02, abs=4 * expected)


@pytest.mark.parametrize("count", [6, 10])
def test_phase_spread_needs_whole_groups_of_three(count):
    print(f"{count} cycles: expecting a measurement error")
    with pytest.raises(MeasurementError, match="whole groups"):
        phase_spread(np.full(count, NS))
