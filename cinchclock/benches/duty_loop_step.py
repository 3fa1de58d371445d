"""Duty loop step: how clk_int's duty cycle recovers from an offset step at 900 ns.

The duty of each clk_int cycle is smoothed over 8 cycles. Before the step it is the loop's
settled duty; just after the step the offset moves it by the open-loop step; the loop then
pulls it back to a final value. The overshoot is the largest excursion past the final value,
as a share of the open-loop step, and the loop gain is the open-loop step over what is left.
"""

import numpy as np

from cinchclock.benches.common import main, record, supply
from cinchclock.clock import clock_figures
from cinchclock.errors import MeasurementError

STEP = 900e-9
SMOOTH = 8


def measure() -> dict:
    vdd = supply()
    table = record("wave.txt", required=["v(clk)"])
    time = table.scale
    clock = clock_figures(time, table["v(clk)"], vdd, 60e-9, time[-1], minimum_cycles=200)
    starts = clock.rising_edges[:-1]
    duty = np.convolve(clock.duty_cycles, np.ones(SMOOTH) / SMOOTH, mode="valid") * 100
    mid = starts[SMOOTH - 1:]

    # Settled duty before the step and at the end
    before = duty[(mid > STEP - 40e-9) & (mid < STEP)]
    final = duty[mid > time[-1] - 50e-9]
    if before.size < 10 or final.size < 10:
        raise MeasurementError("too few cycles before the step or at the end")
    d_before, d_final = float(np.mean(before)), float(np.mean(final))

    # Open-loop step: the largest move in the first 5 ns after the step
    after = mid > STEP + SMOOTH * 1e-9
    early = duty[after & (mid < STEP + SMOOTH * 1e-9 + 5e-9)]
    if early.size == 0:
        raise MeasurementError("no cycles just after the step")
    kick = float(early[np.argmax(np.abs(early - d_before))]) - d_before
    if abs(kick) < 0.2:
        raise MeasurementError(f"the step moved the duty by only {kick:.3f} points")

    # Overshoot past the final value, on the side opposite to the kick
    late = duty[after] - d_final
    past = -np.sign(kick) * late
    overshoot = max(float(past.max()), 0.0) / abs(kick) * 100
    overshoot = round(overshoot, 2)  # below a hundredth of a per cent is the smoothing's noise

    # Settling: last cycle further than a tenth of the kick from the final value
    outside = mid[after][np.abs(late) > 0.1 * abs(kick)]
    settle = (float(outside[-1]) - STEP) if outside.size else 0.0
    residual = d_final - d_before
    return {
        "duty_before_pct": d_before,
        "duty_final_pct": d_final,
        "kick_points": kick,
        "overshoot_pct": overshoot,
        "settle_ns": settle * 1e9,
        "loop_gain": abs(kick) / max(abs(residual), 1e-3) - 1,
    }


if __name__ == "__main__":
    main(measure)
