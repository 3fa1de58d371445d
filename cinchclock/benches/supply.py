"""Active supply current of the macro at 1.0 GHz."""

from cinchclock.benches.common import main, record, supply
from cinchclock.benches.duty import window
from cinchclock.clock import clock_figures
from cinchclock.waveform import window_average


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(window)", "i(vdd)"])
    time = table.scale
    start, stop = window(time, table["v(window)"], 1)

    # Average over whole CLK_OUT cycles in the window
    clock = clock_figures(time, table["v(clk_out)"], vdd, start + 1e-9, stop, minimum_cycles=10)
    first, last = float(clock.rising_edges[0]), float(clock.rising_edges[-1])
    current = -window_average(time, table["i(vdd)"], first, last)
    return {"idd_ma": current * 1e3, "f_ghz": clock.frequency * 1e-9}


if __name__ == "__main__":
    main(measure)
