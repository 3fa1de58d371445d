"""Wake-up: first clock edge, settling and READY after PD falls, each from a long park."""

import numpy as np

from cinchclock.benches.common import main, record, supply
from cinchclock.errors import MeasurementError
from cinchclock.clock import settling
from cinchclock.waveform import crossings, first_crossover, first_edge_after, first_pulse_after, full_swing_edges, high_pulses

# Settled frequency: mean over the record's last window; the record runs 600 ns after release at
# the bottom of the range, and at VDD to 12 ns after READY, 170 to 240 ns after release
SETTLED_WINDOW = {"low": 200e-9, "high": 50e-9}
CORE = ["v(pd)", "v(xdut.clk_int)", "v(xdut.xcore.p1)", "v(xdut.xcore.n1)"]


def release(time, pd, vdd) -> float:
    """The one PD fall of a record."""
    falls = crossings(time, pd, vdd / 2, "falling")
    if falls.size != 1:
        raise MeasurementError(f"expected one PD release, found {falls.size}")
    return float(falls[0])


def settled_clock(name, table, vdd):
    """The record's release, clk_int's rising full-swing edges and their settling after it."""
    released = release(table.scale, table["v(pd)"], vdd)
    edges = full_swing_edges(table.scale, table["v(xdut.clk_int)"], vdd, "rising")
    return released, edges, settling(edges[edges > released], released, SETTLED_WINDOW[name])


def wake(name, table, vdd):
    """First full-swing edge and settling of clk_int after the record's release."""
    time = table.scale
    released, edges, settle = settled_clock(name, table, vdd)
    crossover = first_crossover(time, table["v(xdut.xcore.p1)"], table["v(xdut.xcore.n1)"], released)
    first = first_edge_after(time, table["v(xdut.clk_int)"], vdd, released, not_before=crossover)
    pairs = [(f"first_edge_{name}_ns", (first - released) * 1e9), (f"settle_{name}_ns", settle.settle_time * 1e9),
             (f"f_settled_{name}_ghz", settle.settled_frequency * 1e-9)]
    pairs += [("first_edge_ns", (first - released) * 1e9), ("settle_ns", settle.settle_time * 1e9)]
    return pairs, released, edges


def measure():
    vdd = supply()

    # VCTRL at 0.3 V, then at VDD
    low = record("wake_low.txt", required=CORE)
    high = record("wake_high.txt", required=CORE + ["v(clk_out)", "v(ready)"])
    pairs, _, _ = wake("low", low, vdd)
    more, released, edges = wake("high", high, vdd)
    pairs += more

    # READY and the first CLK_OUT pulse after it, at VDD
    time = high.scale
    ready = crossings(time, high["v(ready)"], vdd / 2, "rising")
    ready = ready[ready > released]
    if ready.size == 0:
        raise MeasurementError("READY did not rise after the release at VDD")
    pulse = first_pulse_after(high_pulses(time, high["v(clk_out)"], vdd), float(ready[0]))
    periods = np.diff(edges[edges > ready[0]])[:8]
    if periods.size == 0:
        raise MeasurementError("clk_int has no whole cycle after READY")
    pairs += [("ready_ns", (ready[0] - released) * 1e9), ("first_pulse_ps", pulse.width * 1e12),
              ("first_pulse_pct", pulse.width / float(np.mean(periods)) * 100)]
    return pairs


if __name__ == "__main__":
    main(measure)
