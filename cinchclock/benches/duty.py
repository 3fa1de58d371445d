"""Duty cycle of CLK_OUT at 1.0 and 0.5 GHz."""

import numpy as np

from cinchclock.benches.common import main, record, supply
from cinchclock.clock import clock_figures
from cinchclock.errors import MeasurementError

CYCLES = 9
TARGETS = {"1ghz": 1.0e9, "500mhz": 0.5e9}
TOLERANCE = 0.01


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


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(window)", "v(xdut.sum)"])
    time = table.scale
    figures = {}
    duties = []

    # Take the first nine output cycles, three ring periods, of each window
    for marker, name in ((1, "1ghz"), (2, "500mhz")):
        start, stop = window(time, table["v(window)"], marker)
        clock = clock_figures(time, table["v(clk_out)"], vdd, start + 1e-9, stop, minimum_cycles=CYCLES)
        cycles = clock.duty_cycles[:CYCLES] * 100
        duties.extend(cycles)
        frequency = CYCLES / float(np.sum(clock.periods[:CYCLES]))
        figures[f"f_{name}_ghz"] = frequency * 1e-9

        # Refuse a window that the search left off its target
        refuse_off_target(frequency, TARGETS[name], name)
        figures[f"duty_{name}_min_pct"] = float(cycles.min())
        figures[f"duty_{name}_max_pct"] = float(cycles.max())

        # Show the combiner step at the summing diode
        inside = (time >= start) & (time <= stop)
        figures[f"sum_step_{name}_mv"] = float(np.ptp(table["v(xdut.sum)"][inside])) * 1e3

    figures["duty_min_pct"] = float(min(duties))
    figures["duty_max_pct"] = float(max(duties))
    return figures


if __name__ == "__main__":
    main(measure)
