"""Waveform measurement tests."""

import numpy as np
import pytest

from cinchclock import (
    MeasurementError,
    crossings,
    first_crossover,
    first_edge_after,
    first_pulse_after,
    full_swing_edges,
    high_pulses,
    last_pulse_before,
    runts,
    window_average,
)
from waveform_shapes import digital_wave, resample

SUPPLY = 1.2
NS = 1e-9


def runt_wave():
    """Clock with one positive runt to 60% and one negative runt to 40% of the supply."""
    points = [
        (0.0, 0.0),
        (1.0, 0.0), (1.2, SUPPLY), (3.0, SUPPLY), (3.2, 0.0),      # full pulse
        (4.0, 0.0), (4.3, 0.6 * SUPPLY), (4.6, 0.0),               # positive runt
        (6.0, 0.0), (6.2, SUPPLY),                                 # full rise
        (7.0, SUPPLY), (7.3, 0.4 * SUPPLY), (7.6, SUPPLY),         # negative runt
        (9.0, SUPPLY), (9.2, 0.0), (11.0, 0.0), (11.2, SUPPLY),    # full fall, full rise
        (12.0, SUPPLY),
    ]
    time, value = np.array(points).T
    return time * NS, value


def test_crossings_of_a_sine_by_direction():
    frequency = 100e6
    time = np.linspace(0.0, 3.0 / frequency, 3001)
    signal = np.sin(2 * np.pi * frequency * time)

    rising = crossings(time, signal, 0.5, "rising")
    falling = crossings(time, signal, 0.5, "falling")
    either = crossings(time, signal, 0.5, "either")
    print(f"sine 100 MHz at 0.5: rising {rising / NS} ns, falling {falling / NS} ns")

    period = 1.0 / frequency
    expected_rising = (np.arange(3) + 1.0 / 12.0) * period
    expected_falling = (np.arange(3) + 5.0 / 12.0) * period
    assert np.allclose(rising, expected_rising, atol=1e-4 * period), "rising crossings"
    assert np.allclose(falling, expected_falling, atol=1e-4 * period), "falling crossings"
    assert np.allclose(either, np.sort(np.concatenate([expected_rising, expected_falling])), atol=1e-4 * period)


def test_crossing_is_interpolated_linearly():
    time = np.array([0.0, 1.0, 2.0]) * NS
    signal = np.array([0.0, 0.4, 1.2])
    crossing = crossings(time, signal, 0.6, "rising")
    print(f"ramp crossing at 0.6: {crossing / NS} ns (expected 1.25)")
    assert crossing.size == 1 and crossing[0] == pytest.approx(1.25 * NS, rel=1e-12)
    assert crossings(time, signal, 0.6, "falling").size == 0, "no falling crossing on a ramp"


def test_full_swing_edges_skip_runts():
    time, signal = runt_wave()
    rising = full_swing_edges(time, signal, SUPPLY, "rising") / NS
    falling = full_swing_edges(time, signal, SUPPLY, "falling") / NS
    print(f"full-swing rising {rising} ns, falling {falling} ns")
    assert np.allclose(rising, [1.1, 6.1, 11.1]), "rising edges, runt excluded"
    assert np.allclose(falling, [3.1, 9.1]), "falling edges, runt excluded"


def test_full_swing_edge_takes_last_middle_crossing():
    # Rise to 60%, sag to 30%, then complete the rise
    points = [(0, 0.0), (1, 0.0), (1.2, 0.6), (1.4, 0.3), (1.6, 1.0), (3, 1.0)]
    time, signal = np.array(points).T
    edges = full_swing_edges(time * NS, signal, 1.0, "rising") / NS
    expected = 1.4 + 0.2 * (0.5 - 0.3) / 0.7
    print(f"wandering rise: edge {edges} ns (expected {expected:.4f})")
    assert np.allclose(edges, [expected])


def test_runts_are_listed_with_polarity_and_peak():
    time, signal = runt_wave()
    found = runts(time, signal, SUPPLY)
    for runt in found:
        print(f"runt {runt.polarity}: {runt.start / NS:.4f} to {runt.end / NS:.4f} ns, peak {runt.peak:.3f} V")
    assert [runt.polarity for runt in found] == ["high", "low"]

    # Positive runt crosses 10% on its 0.3 ns ramps up to 60%
    high, low = found
    assert high.peak == pytest.approx(0.6 * SUPPLY)
    assert high.start == pytest.approx((4.0 + 0.3 * 0.1 / 0.6) * NS)
    assert high.end == pytest.approx((4.6 - 0.3 * 0.1 / 0.6) * NS)

    # Negative runt crosses 90% on its 0.3 ns ramps down to 40%
    assert low.peak == pytest.approx(0.4 * SUPPLY)
    assert low.start == pytest.approx((7.0 + 0.3 * 0.1 / 0.6) * NS)
    assert low.end == pytest.approx((7.6 - 0.3 * 0.1 / 0.6) * NS)


def test_clean_clock_has_no_runts():
    time, signal = digital_wave([1 * NS, 2 * NS, 3 * NS, 4 * NS], SUPPLY, 0.1 * NS, 6 * NS)
    time, signal = resample(time, signal, 0.01 * NS)
    assert runts(time, signal, SUPPLY) == []
    print("clean clock: no runts")


def test_high_pulses_and_their_neighbours():
    edges = np.array([1.0, 2.0, 4.0, 6.0, 9.0, 12.0, 14.0]) * NS
    time, signal = digital_wave(edges, SUPPLY, 0.1 * NS, 16 * NS)
    time, signal = resample(time, signal, 0.01 * NS)
    pulses = high_pulses(time, signal, SUPPLY)
    starts = np.array([pulse.start for pulse in pulses]) / NS
    widths = np.array([pulse.width for pulse in pulses]) / NS
    print(f"high pulses start {starts} ns, widths {widths} ns")
    assert np.allclose(starts, [1.0, 4.0, 9.0]), "the unfinished pulse at 14 ns is not listed"
    assert np.allclose(widths, [1.0, 2.0, 3.0])

    assert first_pulse_after(pulses, 3 * NS).width == pytest.approx(2 * NS)
    assert last_pulse_before(pulses, 11 * NS).width == pytest.approx(2 * NS), "the 9 ns pulse ends at 12 ns"
    assert last_pulse_before(pulses, 12.5 * NS).width == pytest.approx(3 * NS)
    with pytest.raises(MeasurementError):
        first_pulse_after(pulses, 10 * NS)
    with pytest.raises(MeasurementError):
        last_pulse_before(pulses, 1.5 * NS)


def test_runt_above_middle_is_a_high_pulse():
    time, signal = runt_wave()
    pulses = high_pulses(time, signal, SUPPLY)
    starts = [round(pulse.start / NS, 6) for pulse in pulses]
    print(f"high pulses of the runt wave start at {starts} ns")
    runt_start = 4.0 + 0.3 * 0.5 / 0.6
    assert starts == pytest.approx([1.1, runt_start, 6.1, 7.3 + 0.3 * 0.1 / 0.6])


def test_first_edge_after_respects_not_before():
    # Park release edge at 10 ns, then a clock at 12, 14 and 16 ns
    edges = np.array([10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0]) * NS
    time, signal = digital_wave(edges, SUPPLY, 0.1 * NS, 18 * NS)
    time, signal = resample(time, signal, 0.01 * NS)

    first = first_edge_after(time, signal, SUPPLY, 5 * NS)
    gated = first_edge_after(time, signal, SUPPLY, 5 * NS, not_before=11.5 * NS)
    falling = first_edge_after(time, signal, SUPPLY, 5 * NS, direction="falling")
    print(f"first edge {first / NS} ns, after crossover {gated / NS} ns, first fall {falling / NS} ns")
    assert first == pytest.approx(10 * NS)
    assert gated == pytest.approx(12 * NS)
    assert falling == pytest.approx(11 * NS)
    with pytest.raises(MeasurementError):
        first_edge_after(time, signal, SUPPLY, 16.5 * NS)


def test_first_crossover_of_a_node_pair():
    frequency = 1e9
    time = np.linspace(0.0, 3 * NS, 3001)
    swing = 0.5 * np.sin(2 * np.pi * frequency * time)
    positive, negative = 0.6 + swing, 0.6 - swing

    either = first_crossover(time, positive, negative, 1.2 * NS)
    rising = first_crossover(time, positive, negative, 1.2 * NS, direction="rising")
    falling = first_crossover(time, positive, negative, 1.2 * NS, direction="falling")
    print(f"crossover after 1.2 ns: either {either / NS:.4f}, rising {rising / NS:.4f}, falling {falling / NS:.4f} ns")
    assert either == pytest.approx(1.5 * NS, abs=1e-3 * NS)
    assert rising == pytest.approx(2.0 * NS, abs=1e-3 * NS)
    assert falling == pytest.approx(1.5 * NS, abs=1e-3 * NS)
    with pytest.raises(MeasurementError):
        first_crossover(time, positive + 1.0, negative, 0.0)


def test_window_average():
    time = np.array([0.0, 1.0]) * NS
    ramp = np.array([0.0, 1.0])
    assert window_average(time, ramp, 0.25 * NS, 0.75 * NS) == pytest.approx(0.5)
    assert window_average(time, ramp, 0.0, 0.5 * NS) == pytest.approx(0.25)

    # Current pulses of 4 mA at 25% duty average 1 mA
    edges = np.ravel([[start, start + 0.5 * NS] for start in np.arange(4) * 2 * NS + NS])
    time, current = digital_wave(edges, 4e-3, 0.05 * NS, 10 * NS)
    mean = window_average(time, current, 0.0, 8 * NS)
    print(f"pulsed current mean {mean * 1e3:.4f} mA (expected 1)")
    assert mean == pytest.approx(1e-3, rel=1e-9)

    with pytest.raises(MeasurementError):
        window_average(time, current, 5 * NS, 11 * NS)
    with pytest.raises(MeasurementError):
        window_average(time, current, 5 * NS, 5 * NS)


@pytest.mark.parametrize(
    "time, signal, reason",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], "unequal lengths"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "time repeats"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "time falls"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "NaN sample"),
        ([0.0], [0.0], "single sample"),
    ],
)
def test_bad_traces_are_refused(time, signal, reason):
    print(f"refuses a trace with {reason}")
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.5)
    with pytest.raises(MeasurementError):
        full_swing_edges(time, signal, 1.0)
