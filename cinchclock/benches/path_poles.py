"""Output path poles and edge rates after the sum."""

import numpy as np

from cinchclock.benches.common import main, record, say
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings

TOP_FREQUENCY = 1.53e9
TRANSIENT_WINDOW = 6e-9
LOW = 0.2
HIGH = 0.8
MINIMUM_EDGES = 3

# Each small-signal node against the node or difference that drives its stage
STAGES = {
    "a": ("v(a)", "sum-dump"),
    "b": ("v(b)", "sum-dump"),
    "o1n": ("v(xi.o1n)", "a-b"),
    "o1p": ("v(xi.o1p)", "a-b"),
    "ndn": ("v(xi.ndn)", "o1n"),
    "ndp": ("v(xi.ndp)", "o1p"),
    "y": ("v(xi.y)", "o1p-o1n"),
    "yb": ("v(xi.yb)", "o1n-o1p"),
    "y1": ("v(xi.y1)", "o1p-o1n"),
    "y1b": ("v(xi.y1b)", "o1n-o1p"),
}
AC_COLUMNS = ["v(sum)", "v(dump)", "v(a)", "v(b)", "v(xi.o1n)", "v(xi.o1p)", "v(xi.ndn)", "v(xi.ndp)",
              "v(xi.y)", "v(xi.yb)", "v(xi.y1)", "v(xi.y1b)"]

# Large-signal nodes in the transient, from the decision signal to clk_int
EDGES = {
    "ab": ("v(a)", "v(b)"),
    "o1": ("v(xi.o1p)", "v(xi.o1n)"),
    "y": ("v(xi.y)", None),
    "y1": ("v(xi.y1)", None),
    "y2": ("v(xi.y2)", None),
    "y3": ("v(xi.y3)", None),
    "y4": ("v(xi.y4)", None),
    "clk_int": ("v(clk_int)", None),
}



def corner_frequency(frequency, transfer) -> float:
    """First frequency at which a transfer has fallen 3 dB under its value at the lowest frequency."""
    magnitude = np.abs(transfer)
    if not magnitude[0] > 0:
        raise MeasurementError("a transfer is zero at the lowest frequency")
    below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2))
    if below.size == 0:
        raise MeasurementError(f"a transfer stays within 3 dB up to {frequency[-1]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise MeasurementError("a transfer falls at the first frequency")

    # Interpolate on a log scale
    level = np.log(magnitude[0] / np.sqrt(2))
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    position = (level - low) / (high - low)
    return float(np.exp(np.log(frequency[index - 1]) + position * np.log(frequency[index] / frequency[index - 1])))


def drivers(table) -> dict:
    o1 = table["v(xi.o1p)"] - table["v(xi.o1n)"]
    return {
        "sum-dump": table["v(sum)"] - table["v(dump)"],
        "a-b": table["v(a)"] - table["v(b)"],
        "o1p-o1n": o1,
        "o1n-o1p": -o1,
        "o1n": table["v(xi.o1n)"],
        "o1p": table["v(xi.o1p)"],
    }


def rise_time(time, signal) -> float:
    """Median 20-80% rise time of the signal's rising edges, on its own swing."""
    bottom, top = float(signal.min()), float(signal.max())
    if not top - bottom > 0:
        raise MeasurementError("a node does not move in the transient")
    low = crossings(time, signal, bottom + LOW * (top - bottom), "rising")
    high = crossings(time, signal, bottom + HIGH * (top - bottom), "rising")
    rises = []
    for start in low:
        later = high[high > start]
        if later.size:
            rises.append(later[0] - start)
    if len(rises) < MINIMUM_EDGES:
        raise MeasurementError(f"{len(rises)} rising edge(s) in the window, at least {MINIMUM_EDGES} needed")
    return float(np.median(rises))


def measure() -> dict:
    figures = {}

    # Poles at the switching point
    say("path_poles: reading the AC transfers")
    table = record("path_poles_ac.txt", required=AC_COLUMNS)
    frequency = table.scale
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    inputs = drivers(table)
    figures["sum_pole_ghz"] = corner_frequency(frequency, inputs["sum-dump"]) * 1e-9
    poles = {}
    for node, (column, driver) in STAGES.items():
        poles[node] = corner_frequency(frequency, table[column] / inputs[driver]) * 1e-9
        figures[f"pole_{node}_ghz"] = poles[node]
    figures["lowest_pole_ghz"] = min(poles.values())
    figures["path_bw_ghz"] = corner_frequency(frequency, table["v(xi.y1)"]) * 1e-9

    # Edge rates at the top frequency
    say("path_poles: reading the edges at the top frequency")
    columns = [name for pair in EDGES.values() for name in pair if name]
    wave = record("path_poles_tran.txt", required=columns)
    time = wave.scale
    if time[-1] - time[0] < 2 * TRANSIENT_WINDOW:
        raise MeasurementError(f"the transient ends at {time[-1]:.4g} s, shorter than twice the window")
    late = time >= time[-1] - TRANSIENT_WINDOW
    rises = {}
    for node, (positive, negative) in EDGES.items():
        signal = wave[positive][late] - (wave[negative][late] if negative else 0.0)
        rises[node] = rise_time(time[late], signal) * 1e12
        figures[f"rise_{node}_ps"] = rises[node]
    figures["slowest_rise_ps"] = max(rises.values())
    figures["rise_limit_ps"] = 1e12 / (3 * TOP_FREQUENCY)

    # The clock follows the decision signal
    clock = wave["v(clk_int)"][late]
    middle = 0.5 * (float(clock.min()) + float(clock.max()))
    edges = crossings(time[late], clock, middle, "rising")
    if edges.size < MINIMUM_EDGES:
        raise MeasurementError(f"clk_int has {edges.size} rising edge(s) in the window")
    figures["clk_ghz"] = (edges.size - 1) / (edges[-1] - edges[0]) * 1e-9
    decision = wave["v(a)"][late] - wave["v(b)"][late]
    figures["decision_pp_mv"] = 1e3 * float(np.ptp(decision))
    return figures


if __name__ == "__main__":
    main(measure)
