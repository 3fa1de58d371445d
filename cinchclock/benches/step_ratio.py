"""Step ratio: clk_int over the ring frequency after VCTRL steps and a short PD pulse."""

import numpy as np

from cinchclock.benches.common import main, record, say, supply
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings, full_swing_edges

WINDOWS = ("pd_pulse", "vdd_to_mid", "mid_to_low", "low_to_mid", "mid_to_vdd")
RING_PERIODS = 2
CLOCK_CYCLES = 3


def window_bounds(time, marker, number: int) -> tuple[float, float]:
    inside = np.flatnonzero(np.abs(marker - number) < 0.25)
    if inside.size < 2:
        raise MeasurementError(f"window {number} is not marked in the record")
    if np.any(np.diff(inside) != 1):
        raise MeasurementError(f"window {number} is marked more than once")
    return float(time[inside[0]]), float(time[inside[-1]])


def window_frequencies(time, positive, negative, clock, vdd: float, start: float, stop: float) -> tuple[float, float]:
    """Ring and clk_int frequencies over the whole ring periods that clk_int's edges span in the window."""
    edges = full_swing_edges(time, clock, vdd, "rising")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < CLOCK_CYCLES + 1:
        raise MeasurementError(
            f"clk_int rises {edges.size} time(s) from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
            f"at least {CLOCK_CYCLES + 1} needed"
        )

    # Whole ring periods inside clk_int's edges
    found = crossings(time, positive - negative, 0.0, "either")
    found = found[(found >= edges[0]) & (found <= edges[-1])]
    half_periods = (found.size - 1) // 2 * 2
    if half_periods < 2 * RING_PERIODS:
        raise MeasurementError(
            f"the ring gives {max(half_periods // 2, 0)} whole period(s) from {edges[0] * 1e9:.1f} "
            f"to {edges[-1] * 1e9:.1f} ns, at least {RING_PERIODS} needed"
        )
    first, last = float(found[0]), float(found[half_periods])
    ring = half_periods / 2 / (last - first)

    # Count clk_int cycles over the same span. Both ends sit at the same ring phase, so the part
    # cycles read at each end cancel when clk_int follows the ring, whatever its three phases.
    count = np.interp([first, last], edges, np.arange(edges.size))
    return ring, float(count[1] - count[0]) / (last - first)


def measure() -> list:
    vdd = supply()
    table = record("wave.txt", required=["v(window)", "v(xdut.clk_int)", "v(xdut.xcore.p1)", "v(xdut.xcore.n1)"])
    time = table.scale
    pairs, errors = [], []

    for number, name in enumerate(WINDOWS, start=1):
        start, stop = window_bounds(time, table["v(window)"], number)
        ring, clock = window_frequencies(
            time, table["v(xdut.xcore.p1)"], table["v(xdut.xcore.n1)"], table["v(xdut.clk_int)"], vdd, start, stop
        )
        ratio = clock / ring
        errors.append(abs(ratio / 3 - 1) * 100)
        say(f"step_ratio: {name} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, ring {ring * 1e-9:.4f} GHz, "
            f"clk_int {clock * 1e-9:.4f} GHz, ratio {ratio:.4f}")
        pairs += [(f"ratio_{name}", ratio), (f"f_ring_{name}_ghz", ring * 1e-9), (f"f_clk_int_{name}_ghz", clock * 1e-9)]

    return pairs + [("ratio_error_pct", max(errors))]


if __name__ == "__main__":
    main(measure)
