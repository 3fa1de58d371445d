"""Span: CLK_OUT frequency at VCTRL = VDD and at 0.3 V."""

from cinchclock.benches.common import first_crossing, main, record, supply
from cinchclock.clock import clock_figures
from cinchclock.waveform import high_pulses


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk_out)", "v(ready)", "v(vctrl)"])
    time = table.scale

    # Find READY and the VCTRL step
    ready = first_crossing(time, table["v(ready)"], vdd / 2, "rising")
    step = first_crossing(time, table["v(vctrl)"], vdd - 0.05, "falling", after=ready)

    # Measure both ends of the range
    high = clock_figures(time, table["v(clk_out)"], vdd, ready + 10e-9, step, minimum_cycles=12, multiple=3)
    low = clock_figures(time, table["v(clk_out)"], vdd, step + 70e-9, time[-1], minimum_cycles=12, multiple=3)

    # Check the narrowest CLK_OUT pulse at the top of the range
    pulses = [pulse.width for pulse in high_pulses(time, table["v(clk_out)"], vdd)
              if ready + 10e-9 <= pulse.start <= step]

    return {
        "f_high_ghz": high.frequency * 1e-9,
        "f_low_ghz": low.frequency * 1e-9,
        "ready_ns": ready * 1e9,
        "high_pulse_min_ps": min(pulses) * 1e12,
    }


if __name__ == "__main__":
    main(measure)
