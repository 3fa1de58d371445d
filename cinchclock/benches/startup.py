"""Start-up: settled clk_int frequency at VCTRL = VDD after PD falls."""

from cinchclock.benches.common import first_crossing, main, record, supply
from cinchclock.clock import clock_figures
from cinchclock.waveform import first_crossover, first_edge_after


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(pd)", "v(xdut.clk_int)", "v(xdut.xcore.p1)", "v(xdut.xcore.n1)"])
    time = table.scale
    release = first_crossing(time, table["v(pd)"], vdd / 2, "falling")

    # Require a ring crossover, then clock edges, then a settled frequency
    crossover = first_crossover(time, table["v(xdut.xcore.p1)"], table["v(xdut.xcore.n1)"], release)
    edge = first_edge_after(time, table["v(xdut.clk_int)"], vdd, release, not_before=crossover)
    clock = clock_figures(time, table["v(xdut.clk_int)"], vdd, release + 60e-9, time[-1], minimum_cycles=12, multiple=3)
    return {"f_ghz": clock.frequency * 1e-9, "first_edge_ns": (edge - release) * 1e9}


if __name__ == "__main__":
    main(measure)
