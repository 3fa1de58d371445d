"""Function: CLK_OUT frequency over the ring frequency."""

from cinchclock.benches.common import first_crossing, main, record, supply
from cinchclock.clock import clock_figures
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings


def ring_frequency(time, positive, negative, start, stop) -> float:
    """Frequency of a differential ring tap from both directions of its zero crossings."""
    found = crossings(time, positive - negative, 0.0, "either")
    found = found[(found >= start) & (found <= stop)]
    if found.size < 3:
        raise MeasurementError(f"the ring crosses over {found.size} time(s) in the window, at least 3 needed")
    return (found.size - 1) / (2.0 * float(found[-1] - found[0]))


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(ready)", "v(vctrl)", "v(xdut.xcore.p1)", "v(xdut.xcore.n1)"])
    time = table.scale
    ready = first_crossing(time, table["v(ready)"], vdd / 2, "rising")
    step = first_crossing(time, table["v(vctrl)"], vdd - 0.05, "falling", after=ready)
    figures = {}

    # Compare both clocks over the same window, at each end of the range
    for name, start, stop in (("high", ready + 10e-9, step), ("low", step + 70e-9, time[-1])):
        clock = clock_figures(time, table["v(clk_out)"], vdd, start, stop, minimum_cycles=12, multiple=3)
        first, last = float(clock.rising_edges[0]), float(clock.rising_edges[-1])
        ring = ring_frequency(time, table["v(xdut.xcore.p1)"], table["v(xdut.xcore.n1)"], first, last)
        figures[f"ratio_{name}"] = clock.frequency / ring
        figures[f"f_{name}_ghz"] = clock.frequency * 1e-9

    # Print the ratio once for each end, so the worst is judged
    return list(figures.items()) + [("ratio", figures["ratio_high"]), ("ratio", figures["ratio_low"])]


if __name__ == "__main__":
    main(measure)
