"""Crossing probe: the output path's figures over the last 40 ns of a release at VCTRL = VDD."""

import numpy as np

from cinchclock.benches.common import main, record, supply
from cinchclock.clock import clock_figures

WINDOW = 40e-9


def measure() -> dict:
    vdd = supply()
    names = ["v(xdut.clk_int)", "v(xdut.a)", "v(xdut.b)", "v(xdut.sum)", "v(xdut.ref)",
             "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.rep)", "v(xdut.xd.lp)", "v(xdut.xd.ln)"]
    table = record("wave.txt", required=names)
    time = table.scale
    start = time[-1] - WINDOW
    late = time >= start

    # Clock at the end of the run
    clock = clock_figures(time, table["v(xdut.clk_int)"], vdd, start, time[-1], minimum_cycles=10)

    # Decision signal, sum against 1.5 I0, and the bias nodes
    decision = table["v(xdut.a)"][late] - table["v(xdut.b)"][late]
    summed = table["v(xdut.sum)"][late] - table["v(xdut.ref)"][late]
    filters = table["v(xdut.xd.lp)"][late] - table["v(xdut.xd.ln)"][late]
    return {
        "f_int_ghz": clock.frequency * 1e-9,
        "duty_int_pct": 100 * float(np.mean(clock.duty_cycles)),
        "decision_pp_mv": 1e3 * float(np.ptp(decision)),
        "sum_pp_mv": 1e3 * float(np.ptp(summed)),
        "swing_mv": 1e3 * (vdd - float(np.mean(table["v(xdut.rep)"][late]))),
        "vbp_v": float(np.mean(table["v(xdut.vbp)"][late])),
        "vbn_v": float(np.mean(table["v(xdut.vbn)"][late])),
        "duty_loop_mv": 1e3 * float(np.mean(filters)),
    }


if __name__ == "__main__":
    main(measure)
