"""Active supply current of the macro at 1.0 GHz, and the frequency pushing of a 5% VDD step."""

from cinchclock.benches.common import main, record, supply
from cinchclock.benches.duty import refuse_off_target, window
from cinchclock.clock import clock_figures
from cinchclock.waveform import window_average

STEP = 0.05


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(window)", "i(vdd)"])
    time = table.scale
    start, stop = window(time, table["v(window)"], 1)

    # Average over whole ring periods of CLK_OUT in the window, so the three output phases weigh equally
    clock = clock_figures(time, table["v(clk_out)"], vdd, start + 1e-9, stop, minimum_cycles=12, multiple=3)
    first, last = float(clock.rising_edges[0]), float(clock.rising_edges[-1])
    current = -window_average(time, table["i(vdd)"], first, last)

    # Refuse a window that the search left off 1.0 GHz
    refuse_off_target(clock.frequency, 1.0e9, "1.0 GHz")

    # Compare the frequency after the VDD step at the same VCTRL
    start, stop = window(time, table["v(window)"], 3)
    stepped = clock_figures(time, table["v(clk_out)"], vdd * (1 + STEP), start, stop, minimum_cycles=12, multiple=3)
    pushing = (stepped.frequency / clock.frequency - 1) / (STEP * vdd)
    return {
        "idd_ma": current * 1e3,
        "f_ghz": clock.frequency * 1e-9,
        "f_stepped_ghz": stepped.frequency * 1e-9,
        "pushing_pct_per_v": pushing * 100,
    }


if __name__ == "__main__":
    main(measure)
