"""Output path offset after the sum."""

import numpy as np

from cinchclock.benches.common import main, record, supply, say
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings

COLUMNS = ["v(clk_int)", "v(a)", "v(b)", "i(vsum5)", "i(vdump5)", "v(t1p)", "v(t3p)"]
# Cell 1's input is high, so its I0 is in dump, on the rising decision edge
EDGES = {"rise": True, "fall": False}
FIT_WINDOW = 0.03
MINIMUM_FIT_POINTS = 5



def single_crossing(scale, signal, level, what) -> float:
    found = crossings(scale, signal, level, "either")
    if found.size != 1:
        raise MeasurementError(f"{what} changes sign {found.size} times in the sweep, not once")
    return float(found[0])


def sweep_offsets(table, vdd, cell_one_in_dump) -> dict:
    """Offsets of one sweep of cell 5 through its switching point."""
    sweep = table.scale
    held = float(np.mean(table["v(t1p)"] - table["v(t3p)"]))
    if (held > 0) != cell_one_in_dump or held == 0:
        raise MeasurementError(f"{table.path.name}: cells 1 and 3 are not held as the file's name says")

    # Extra current in sum beyond cell 5's halfway point
    extra = 0.5 * (table["i(vsum5)"] - table["i(vdump5)"])
    if not (extra.min() < 0 < extra.max()):
        raise MeasurementError(f"{table.path.name}: cell 5's share does not pass its halfway point")
    decision = table["v(a)"] - table["v(b)"]

    # Where clk_int and the decision signal change sign
    flip = single_crossing(sweep, table["v(clk_int)"], 0.5 * vdd, "clk_int")
    zero = single_crossing(sweep, decision, 0.0, "a - b")
    halfway = single_crossing(sweep, extra, 0.0, "cell 5's share")

    # Decision signal against the sum current near the flip
    near = np.abs(decision) <= FIT_WINDOW
    if near.sum() < MINIMUM_FIT_POINTS:
        raise MeasurementError(f"{table.path.name}: {near.sum()} points within {FIT_WINDOW} V of a = b")
    slope = float(np.polyfit(extra[near], decision[near], 1)[0])

    def at(point, signal):
        return float(np.interp(point, sweep, signal))

    balanced = at(halfway, decision)
    return {
        "offset_ua": 1e6 * at(flip, extra),
        "offset_mv": 1e3 * (at(flip, decision) - balanced),
        "amp_offset_ua": 1e6 * at(zero, extra),
        "amp_offset_mv": -1e3 * balanced,
        "transimpedance_kohm": -1e-3 * slope,
    }


def worst(first: dict, second: dict, name: str) -> dict:
    return first if abs(first[name]) >= abs(second[name]) else second


def measure() -> dict:
    vdd = supply()
    found = {}
    for edge, cell_one_in_dump in EDGES.items():
        say(f"path_offset: reading the sweep of the {edge} edge")
        table = record(f"path_offset_{edge}.txt", required=COLUMNS)
        found[edge] = sweep_offsets(table, vdd, cell_one_in_dump)

    figures = {}
    for edge in EDGES:
        for name in ("offset_mv", "offset_ua", "amp_offset_mv"):
            figures[name.replace("offset", f"offset_{edge}", 1)] = found[edge][name]
    path = worst(found["rise"], found["fall"], "offset_mv")
    amplifier = worst(found["rise"], found["fall"], "amp_offset_mv")
    figures |= {
        "offset_mv": path["offset_mv"],
        "offset_ua": path["offset_ua"],
        "amp_offset_mv": amplifier["amp_offset_mv"],
        "amp_offset_ua": amplifier["amp_offset_ua"],
        "transimpedance_kohm": 0.5 * (found["rise"]["transimpedance_kohm"] + found["fall"]["transimpedance_kohm"]),
    }
    return figures


if __name__ == "__main__":
    main(measure)
