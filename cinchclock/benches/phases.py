"""Output phases: mean period of clk_int cycles 3k, 3k+1 and 3k+2 after PD falls."""

from cinchclock.benches.common import first_crossing, main, record, say, supply
from cinchclock.clock import clock_figures
from cinchclock.errors import MeasurementError

WINDOW_START = 80e-9
WINDOW_STOP = 120e-9


def measure() -> list:
    vdd = supply()
    table = record("wave.txt", required=["v(pd)", "v(xdut.clk_int)"])
    release = first_crossing(table.scale, table["v(pd)"], vdd / 2, "falling")
    if table.scale[-1] < release + WINDOW_STOP:
        raise MeasurementError(f"the record ends {(table.scale[-1] - release) * 1e9:.1f} ns after release")

    # Take whole groups of three cycles in the window
    clock = clock_figures(table.scale, table["v(xdut.clk_int)"], vdd, release + WINDOW_START,
                          release + WINDOW_STOP, minimum_cycles=12, multiple=3)
    periods = clock.periods.reshape(-1, 3).mean(axis=0)
    mean = float(periods.mean())
    say(f"{clock.cycles} cycles from {(clock.rising_edges[0] - release) * 1e9:.2f} ns after release")

    # Report each phase and their spread
    pairs = [(f"f_phase{index}_ghz", 1e-9 / period) for index, period in enumerate(periods)]
    pairs += [("f_ghz", 1e-9 / mean), ("spread_pct", (periods.max() - periods.min()) / mean * 100)]
    return pairs


if __name__ == "__main__":
    main(measure)
