"""Supply ramp under PD: no CLK_OUT edge or runt before READY, and READY after the whole count.

Below the operating supply no logic level is defined, and CLK_OUT, like every node, sits near
half of the rising VDD. Edges and runts are therefore counted from the moment VDD first reaches
90% of its final value (1.08 V at typical, the specification's lowest supply). The highest
CLK_OUT level before then is printed as a share of the final VDD, so the ramp is not hidden.
"""

from cinchclock.benches.common import first_crossing, main, record, supply
from cinchclock.waveform import crossings, full_swing_edges, runts


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(ready)", "v(pd)", "v(vdd)", "v(xdut.clk_int)"])
    time = table.scale
    valid = first_crossing(time, table["v(vdd)"], 0.9 * vdd, "rising")
    release = first_crossing(time, table["v(pd)"], vdd / 2, "falling", after=50e-9)
    ready = first_crossing(time, table["v(ready)"], vdd / 2, "rising")

    # CLK_OUT before READY: any rising crossing of mid-supply, and any runt
    early = crossings(time, table["v(clk_out)"], vdd / 2, "rising")
    early = early[(early > valid) & (early < ready)]
    stray = [runt for runt in runts(time, table["v(clk_out)"], vdd) if valid < runt.start < ready]
    ramp_peak = float(table["v(clk_out)"][time < valid].max())

    # clk_int cycles from release to READY
    edges = full_swing_edges(time, table["v(xdut.clk_int)"], vdd, "rising")
    cycles = edges[(edges > release) & (edges < ready)].size
    return {
        "clk_out_edges_before_ready": float(early.size),
        "runts_before_ready": float(len(stray)),
        "ready_cycles": float(cycles),
        "ready_ns": (ready - release) * 1e9,
        "supply_valid_ns": valid * 1e9,
        "clk_out_ramp_peak_pct": 100 * ramp_peak / vdd,
    }


if __name__ == "__main__":
    main(measure)
