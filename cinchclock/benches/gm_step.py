"""Gm cell output steps at the top frequency."""

import numpy as np

from cinchclock.benches.common import main, record, supply, say
from cinchclock.errors import MeasurementError
from cinchclock.waveform import crossings

WINDOW = 20e-9
CELLS = {1: ("v(xcore.p1)", "v(xcore.n1)"), 3: ("v(xcore.n3)", "v(xcore.p3)"), 5: ("v(xcore.p5)", "v(xcore.n5)")}
MINIMUM_TRANSITIONS = 4



def transitions(time, summed):
    """Crossings of the sum through its mean, each with its direction (+1 where the voltage rises)."""
    middle = float(np.mean(summed))
    rises = crossings(time, summed, middle, "rising")
    falls = crossings(time, summed, middle, "falling")
    moments = np.concatenate([rises, falls])
    directions = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(moments)
    moments, directions = moments[order], directions[order]
    if moments.size < 3 * len(CELLS):
        raise MeasurementError(f"the sum crosses its mean {moments.size} times in the window, too few to read")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasurementError("the sum crosses its mean twice in one direction, so its levels cannot be paired")
    return moments, directions


def steps(time, summed, moments, directions):
    """Voltage step of every inner transition, from the extreme before it to the extreme after it."""
    found = []
    for index in range(1, moments.size - 1):
        before = summed[(time > moments[index - 1]) & (time < moments[index])]
        after = summed[(time > moments[index]) & (time < moments[index + 1])]
        if before.size == 0 or after.size == 0:
            raise MeasurementError(f"no sample between the transitions near {moments[index]:.6g} s")
        if directions[index] > 0:
            found.append(after.max() - before.min())
        else:
            found.append(before.max() - after.min())
    return np.array(found)


def owners(time, inputs, moments, directions):
    """The cell behind each transition, and its delay.

    A cell's sum voltage rises when its input rises, so each transition belongs to the cell whose
    input crossed zero last, in the same direction, before it.
    """
    cells, delays = [], []
    edges = {
        +1: {cell: crossings(time, signal, 0.0, "rising") for cell, signal in inputs.items()},
        -1: {cell: crossings(time, signal, 0.0, "falling") for cell, signal in inputs.items()},
    }
    for moment, direction in zip(moments, directions):
        latest = {}
        for cell, times in edges[direction].items():
            earlier = times[times < moment]
            if earlier.size:
                latest[cell] = earlier[-1]
        if len(latest) < len(inputs):
            cells.append(0)
            delays.append(np.nan)
            continue
        cell = max(latest, key=latest.get)
        cells.append(cell)
        delays.append(moment - latest[cell])
    return np.array(cells), np.array(delays)


def measure() -> dict:
    vdd = supply()
    names = ["v(sum)", "v(dump)", "v(load_top)", "i(vload)"] + [name for pair in CELLS.values() for name in pair]
    table = record("gm_step.txt", required=names)
    time = table.scale
    if time[-1] - time[0] < 2 * WINDOW:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, shorter than twice the {WINDOW:.3g} s window")
    late = time >= time[-1] - WINDOW
    time = time[late]
    summed, dumped = table["v(sum)"][late], table["v(dump)"][late]

    # Derive the summing load and I0
    say("gm_step: deriving I0 and the summing load")
    one_unit = (2 * vdd - float(np.mean(summed)) - float(np.mean(dumped))) / 3
    current = float(np.mean(np.abs(table["i(vload)"])))
    if not one_unit > 0 or not current > 0:
        raise MeasurementError(f"no current in the summing loads (I0 R = {one_unit:.4g} V, probe {current:.4g} A)")
    load = float(np.mean(table["v(load_top)"])) / current

    # Pair transitions with their cells
    say("gm_step: pairing the sum's transitions with the Gm cells")
    inputs = {cell: table[positive][late] - table[negative][late] for cell, (positive, negative) in CELLS.items()}
    moments, directions = transitions(time, summed)
    cells, delays = owners(time, inputs, moments, directions)
    shares = steps(time, summed, moments, directions) / one_unit
    cells, delays = cells[1:-1], delays[1:-1]

    # Check the order 1, 3, 5
    known = cells > 0
    sequence = cells[known]
    if sequence.size < MINIMUM_TRANSITIONS * len(CELLS):
        raise MeasurementError(f"{sequence.size} transitions could be paired with a cell, too few")
    expected = {1: 3, 3: 5, 5: 1}
    if any(expected[first] != second for first, second in zip(sequence[:-1], sequence[1:])):
        raise MeasurementError(f"the transitions do not come from cells 1, 3 and 5 in turn: {sequence.tolist()}")

    # Ring figures
    ring_rises = crossings(time, inputs[1], 0.0, "rising")
    if ring_rises.size < 3:
        raise MeasurementError("fewer than three ring periods in the window")
    ring_frequency = (ring_rises.size - 1) / (ring_rises[-1] - ring_rises[0])
    amplitudes = [0.5 * float(np.ptp(inputs[cell])) for cell in CELLS]

    figures = {}
    for cell in CELLS:
        mine = known & (cells == cell)
        figures[f"gm{cell}_step_pct"] = 100 * float(np.mean(shares[mine]))
    figures["gm_step_min_pct"] = min(figures[f"gm{cell}_step_pct"] for cell in CELLS)
    for cell in CELLS:
        mine = known & (cells == cell)
        if np.ptp(delays[mine]) > 0.5 / (3 * ring_frequency):
            raise MeasurementError(f"cell {cell}'s delay spreads over {np.ptp(delays[mine]):.3g} s, so the pairing is unsure")
        figures[f"gm{cell}_delay_ps"] = 1e12 * float(np.mean(delays[mine]))
    figures |= {
        "ring_amp_mv": 1e3 * min(amplitudes),
        "f_ring_ghz": ring_frequency * 1e-9,
        "f_out_ghz": 3 * ring_frequency * 1e-9,
        "i0_r_mv": 1e3 * one_unit,
        "sum_load_ohm": load,
        "i0_ua": 1e6 * one_unit / load,
    }
    return figures


if __name__ == "__main__":
    main(measure)
