"""Duty cycle of CLK_OUT at 1.0 and 0.5 GHz, and the spread of its three phases."""

import numpy as np

from cinchclock.benches.common import main, record, say, supply
from cinchclock.clock import clock_figures, phase_spread
from cinchclock.errors import MeasurementError

CYCLES = 9
TARGETS = {"1ghz": 1.0e9, "500mhz": 0.5e9}
TOLERANCE = 0.01
SPREAD_RESOLUTION = 0.003
MARKERS = {"vdd": 3, "1ghz": 1, "500mhz": 2}


def window(time, marker, value):
    inside = np.flatnonzero(np.abs(marker - value) < 0.25)
    if inside.size < 2:
        raise MeasurementError(f"the record has no window marked {value}")
    return float(time[inside[0]]), float(time[inside[-1]])


def refuse_off_target(frequency: float, target: float, name: str) -> None:
    """Raise when a window that a search marked runs more than TOLERANCE off its target."""
    miss = frequency / target - 1
    if abs(miss) > TOLERANCE:
        raise MeasurementError(
            f"the {name} window runs at {frequency * 1e-9:.4f} GHz, {miss:+.1%} off its target, "
            f"more than {TOLERANCE:.0%}"
        )


def spread_percent(periods, name: str) -> float:
    """Phase spread of whole ring periods, refused when the cycles scatter too much to resolve it."""
    spread = phase_spread(periods)
    if spread.resolution > SPREAD_RESOLUTION:
        raise MeasurementError(
            f"the phase spread in the {name} window resolves only to {spread.resolution:.2%}, "
            f"coarser than {SPREAD_RESOLUTION:.1%}"
        )
    return spread.spread * 100


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(window)", "v(xdut.sum)"])
    time = table.scale
    clocks = {}
    figures = {}
    duties = []

    # Take whole ring periods of each window from 1 ns after it opens
    for name, marker in MARKERS.items():
        start, stop = window(time, table["v(window)"], marker)
        clocks[name] = clock_figures(time, table["v(clk_out)"], vdd, start + 1e-9, stop, minimum_cycles=CYCLES, multiple=3)
        say(f"duty: {name} window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, {clocks[name].cycles} cycles")

        # Show the combiner step at the summing diode
        inside = (time >= start) & (time <= stop)
        figures[f"sum_step_{name}_mv"] = float(np.ptp(table["v(xdut.sum)"][inside])) * 1e3

    # Judge the first nine cycles, three ring periods, at each target
    for name, target in TARGETS.items():
        clock = clocks[name]
        cycles = clock.duty_cycles[:CYCLES] * 100
        frequency = CYCLES / float(np.sum(clock.periods[:CYCLES]))
        figures[f"f_{name}_ghz"] = frequency * 1e-9
        refuse_off_target(frequency, target, name)
        figures[f"duty_{name}_min_pct"] = float(cycles.min())
        figures[f"duty_{name}_max_pct"] = float(cycles.max())
        duties.extend(cycles)
    figures["duty_min_pct"] = float(min(duties))
    figures["duty_max_pct"] = float(max(duties))

    # Compare the three output phases at VDD and at 1.0 GHz
    figures["f_vdd_ghz"] = clocks["vdd"].frequency * 1e-9
    figures["phase_spread_vdd_pct"] = spread_percent(clocks["vdd"].periods, "VDD")
    figures["phase_spread_1ghz_pct"] = spread_percent(clocks["1ghz"].periods, "1ghz")
    figures["phase_spread_pct"] = max(figures["phase_spread_vdd_pct"], figures["phase_spread_1ghz_pct"])
    return figures


if __name__ == "__main__":
    main(measure)
