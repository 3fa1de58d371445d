"""Period jitter at 1.0 GHz, estimated from the noise of one delay cell.

Each output period spans four stage transitions. Every transition is taken to add
an independent timing error equal to the cell's integrated output noise divided by
the slope of the differential ring signal at its zero crossing. This is an
estimate from .noise, since ngspice has no periodic noise analysis. It covers
the ring only: the noise of the Gm cells, current_amp, the converter, the duty
loop and the clock gate is left out.
"""

import math
import re

import numpy as np

from cinchclock.benches.common import main, record, run_folder
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings

TRANSITIONS = 4


def measure() -> dict:
    table = record("wave.txt", required=["v(ring)"])
    time, ring = table.scale, table["v(ring)"]
    log = run_folder() / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} not found")
    found = re.findall(r"(?m)^onoise_total\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise MeasurementError("run.log holds no onoise_total")
    try:
        noise = float(found[-1])
    except ValueError:
        raise MeasurementError(f"onoise_total is not a number: {found[-1]!r}") from None

    # Take the slope at the last zero crossings of the ring signal
    edges = crossings(time, ring, 0.0, "either")
    edges = edges[edges > time[-1] - 10e-9]
    if edges.size < 4:
        raise MeasurementError("fewer than four ring crossings in the last 10 ns")
    slope = np.gradient(ring, time)
    slopes = np.abs(np.interp(edges, time, slope))
    timing = noise / float(np.mean(slopes))
    return {
        "period_jitter_ps": math.sqrt(TRANSITIONS) * timing * 1e12,
        "cell_noise_uv": noise * 1e6,
        "ring_slope_v_per_ns": float(np.mean(slopes)) * 1e-9,
    }


if __name__ == "__main__":
    main(measure)
