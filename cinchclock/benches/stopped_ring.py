"""Stopped ring: clk_int edges after release with the ring's tail current off."""

from cinchclock.benches.common import first_crossing, main, record, supply
from cinchclock.waveform import full_swing_edges

WATCH = 1e-6


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(pd)", "v(clk_int)", "v(xcore.p1)", "v(xcore.n1)"])
    time = table.scale
    release = first_crossing(time, table["v(pd)"], vdd / 2, "falling")

    # Count full-swing clk_int edges in the watch, or up to the end of a run stopped early
    rising = full_swing_edges(time, table["v(clk_int)"], vdd, "rising")
    rising = rising[(rising > release) & (rising <= release + WATCH)]
    watched = min(float(time[-1]) - release, WATCH)
    tap = table["v(xcore.p1)"] - table["v(xcore.n1)"]
    late = time > release + 0.5 * watched
    figures = {
        "clk_int_edges": float(rising.size),
        "watched_ns": watched * 1e9,
        "ring_tap_pp_mv": float(tap[late].max() - tap[late].min()) * 1e3,
    }
    if rising.size:
        figures["first_edge_ns"] = (float(rising[0]) - release) * 1e9
    return figures


if __name__ == "__main__":
    main(measure)
