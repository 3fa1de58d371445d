"""Power-down: supply current and the last CLK_OUT pulse."""

import numpy as np

from cinchclock.benches.common import first_crossing, main, record, say, supply
from cinchclock.errors import MeasurementError
from cinchclock.waveform import high_pulses, runts, window_average

CURRENT_WINDOW = (110e-9, 130e-9)


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(ready)", "v(pd)", "v(hold)", "i(vdd)"])
    time = table.scale
    ready = first_crossing(time, table["v(ready)"], vdd / 2, "rising")
    entry = first_crossing(time, table["v(pd)"], vdd / 2, "rising", after=ready)

    # Compare the last CLK_OUT pulse with the ones before PD rose
    pulses = high_pulses(time, table["v(clk_out)"], vdd)
    before = [pulse.width for pulse in pulses if ready < pulse.start < entry]
    last = pulses[-1]
    if len(before) < 5 or last.start < ready:
        raise MeasurementError("too few CLK_OUT pulses between READY and power-down")
    stray = [runt for runt in runts(time, table["v(clk_out)"], vdd) if runt.start > entry]

    figures = {
        "last_pulse_pct": last.width / float(np.median(before[-10:])) * 100,
        "last_pulse_ps": last.width * 1e12,
        "last_pulse_after_pd_ps": (last.start - entry) * 1e12,
        "runts_after_pd": float(len(stray)),
    }

    # Read the supply at least 100 ns after PD rose, in the runs that hold that long
    hold = float(table["v(hold)"][0])
    if hold < CURRENT_WINDOW[1]:
        say(f"pd: the run holds {hold * 1e9:.0f} ns after PD, so the supply current is not read")
        return figures
    current = -window_average(time, table["i(vdd)"], entry + CURRENT_WINDOW[0], entry + CURRENT_WINDOW[1])
    return {"idd_ua": current * 1e6, **figures}


if __name__ == "__main__":
    main(measure)
