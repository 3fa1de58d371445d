"""Test waveforms."""

import numpy as np


def digital_wave(edges, supply, transition, stop, start_high=False):
    """Piecewise-linear trace toggling at each edge; every ramp is centred on its edge."""
    level = supply if start_high else 0.0
    times, values = [0.0], [level]
    for edge in edges:
        target = supply - level
        times += [edge - 0.5 * transition, edge + 0.5 * transition]
        values += [level, target]
        level = target
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def resample(time, signal, step):
    """Sample a piecewise-linear trace on a uniform grid."""
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    return grid, np.interp(grid, time, signal)


def clock_edges(periods, duties, first=1e-9):
    """Alternating rising and falling 50% times for the given cycles."""
    edges = []
    rise = first
    for period, duty in zip(periods, duties):
        edges += [rise, rise + duty * period]
        rise += period
    edges.append(rise)
    return edges
