"""Linearity of frequency against VCTRL over the middle of the span."""

import numpy as np

from cinchclock.benches.common import main, record, supply
from cinchclock.clock import clock_figures
from cinchclock.linearity import linearity
from cinchclock.waveform import window_average


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(vctrl)", "v(window)", "v(xdut.clk_int)"])
    time = table.scale
    marker = np.rint(table["v(window)"]).astype(int)
    controls, frequencies = [], []

    # Read each sweep point over the last 8 ns of its window
    for point in range(1, int(marker.max()) + 1):
        inside = np.flatnonzero(marker == point)
        if inside.size < 2:
            continue
        stop = float(time[inside[-1]])
        clock = clock_figures(time, table["v(xdut.clk_int)"], vdd, stop - 8e-9, stop, minimum_cycles=2)
        controls.append(window_average(time, table["v(vctrl)"], stop - 8e-9, stop))
        frequencies.append(clock.frequency)

    fit = linearity(np.array(controls), np.array(frequencies))
    return {
        "linearity_pct": fit.deviation_percent,
        "gain_ghz_per_v": fit.gain * 1e-9,
        "points": float(len(controls)),
        "band_points": float(fit.points),
    }


if __name__ == "__main__":
    main(measure)
