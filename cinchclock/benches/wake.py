"""Wake-up: first clock edge, settling and READY after PD falls."""

import numpy as np

from cinchclock.benches.common import main, record, supply
from cinchclock.errors import MeasurementError
from cinchclock.clock import settling
from cinchclock.waveform import crossings, first_crossover, first_edge_after, first_pulse_after, full_swing_edges, high_pulses

SETTLED_CYCLES = 10


def measure():
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(ready)", "v(pd)", "v(xdut.clk_int)", "v(xdut.xcore.p1)", "v(xdut.xcore.n1)"])
    time = table.scale
    falls = crossings(time, table["v(pd)"], vdd / 2, "falling")
    rises = crossings(time, table["v(pd)"], vdd / 2, "rising")
    if falls.size != 2:
        raise MeasurementError(f"expected two PD releases, found {falls.size}")
    clock = table["v(xdut.clk_int)"]
    edges = full_swing_edges(time, clock, vdd, "rising")
    pairs = []

    # Judge each wake: VCTRL at 0.3 V first, then at VDD
    for name, release in zip(("low", "high"), falls):
        later = rises[rises > release]
        end = float(later[0]) if later.size else float(time[-1])
        crossover = first_crossover(time, table["v(xdut.xcore.p1)"], table["v(xdut.xcore.n1)"], release)
        first = first_edge_after(time, clock, vdd, release, not_before=crossover)
        settle = settling(edges[(edges > release) & (edges < end)], release, SETTLED_CYCLES)
        pairs += [(f"first_edge_{name}_ns", (first - release) * 1e9), (f"settle_{name}_ns", settle.settle_time * 1e9),
                  (f"f_settled_{name}_ghz", settle.settled_frequency * 1e-9)]
        pairs += [("first_edge_ns", (first - release) * 1e9), ("settle_ns", settle.settle_time * 1e9)]

    # READY and the first CLK_OUT pulse after it, at VDD
    release = falls[1]
    ready = crossings(time, table["v(ready)"], vdd / 2, "rising")
    ready = ready[ready > release]
    if ready.size == 0:
        raise MeasurementError("READY did not rise after the second release")
    pulse = first_pulse_after(high_pulses(time, table["v(clk_out)"], vdd), float(ready[0]))
    periods = np.diff(edges[edges > ready[0]])[:8]
    if periods.size == 0:
        raise MeasurementError("clk_int has no whole cycle after READY")
    pairs += [("ready_ns", (ready[0] - release) * 1e9), ("first_pulse_ps", pulse.width * 1e12),
              ("first_pulse_pct", pulse.width / float(np.mean(periods)) * 100)]
    return pairs


if __name__ == "__main__":
    main(measure)
