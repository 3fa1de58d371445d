"""Known-answer tests of the output-path block bench scripts."""

import numpy as np
import pytest

from cinchclock.benches import gm_step, path_offset, path_poles
from cinchclock.errors import MeasurementError
from test_bench_scripts import NS, PS, check, table_text, use_run
from waveform_shapes import digital_wave

VDD = 1.2


# Gm steps

RING_PERIOD = 2.4 * NS
GM_DELAY = 0.3 * NS
ONE_UNIT = 0.28
LOAD = 1750.0
# Cell inputs cross zero rising at these shares of the ring period (cell 3's input is n3 - p3)
INPUT_PHASES = {1: 0.0, 3: 2 / 3, 5: 1 / 3}


def gm_step_files(shares, amplitudes, stop=40 * NS):
    time = np.arange(round(stop / (5 * PS)) + 1) * 5 * PS
    middle = VDD - 0.125
    columns, in_sum = {}, np.zeros(time.size)
    for cell in (1, 3, 5):
        phase = 2 * np.pi * (time / RING_PERIOD - INPUT_PHASES[cell])
        tap = amplitudes[cell] * np.sin(phase)
        late = amplitudes[cell] * np.sin(phase - 2 * np.pi * GM_DELAY / RING_PERIOD)
        positive, negative = ("n3", "p3") if cell == 3 else (f"p{cell}", f"n{cell}")
        columns[f"v(xcore.{positive})"] = middle + 0.5 * tap
        columns[f"v(xcore.{negative})"] = middle - 0.5 * tap

        # A rising input steers the cell's current out of sum
        in_sum += 0.5 - 0.5 * shares[cell] * np.tanh(late / 0.005)
    columns["v(sum)"] = VDD - ONE_UNIT * in_sum
    columns["v(dump)"] = VDD - ONE_UNIT * (3 - in_sum)
    columns["v(load_top)"] = np.full(time.size, 0.3)
    columns["i(vload)"] = np.full(time.size, -0.3 / LOAD)
    return {"gm_step.txt": table_text(time, columns)}


@pytest.mark.parametrize("shares, amplitudes, weakest, smallest", [
    ({1: 0.9, 3: 0.6, 5: 0.75}, {1: 0.2, 3: 0.22, 5: 0.18}, 60.0, 180.0),
    ({1: 0.55, 3: 0.8, 5: 0.95}, {1: 0.16, 3: 0.21, 5: 0.24}, 55.0, 160.0),
])
def test_gm_step(tmp_path, monkeypatch, shares, amplitudes, weakest, smallest):
    use_run(tmp_path, monkeypatch, gm_step_files(shares, amplitudes), VDD)
    figures = gm_step.measure()
    for cell, share in shares.items():
        check(figures, f"gm{cell}_step_pct", 100 * share, rel=5e-3)
        check(figures, f"gm{cell}_delay_ps", GM_DELAY / PS, rel=0.05)
    check(figures, "gm_step_min_pct", weakest, rel=5e-3)
    check(figures, "ring_amp_mv", smallest, rel=1e-3)
    check(figures, "f_ring_ghz", 1 / RING_PERIOD * 1e-9, rel=1e-3)
    check(figures, "f_out_ghz", 3 / RING_PERIOD * 1e-9, rel=1e-3)
    check(figures, "i0_r_mv", 1e3 * ONE_UNIT, rel=1e-3)
    check(figures, "sum_load_ohm", LOAD)
    check(figures, "i0_ua", 1e6 * ONE_UNIT / LOAD, rel=1e-3)


def test_gm_step_still_sum_fails(tmp_path, monkeypatch):
    files = gm_step_files({1: 0.0, 3: 0.0, 5: 0.0}, {1: 0.2, 3: 0.2, 5: 0.2})
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError):
        gm_step.measure()


def test_gm_step_short_run_fails(tmp_path, monkeypatch):
    files = gm_step_files({1: 0.9, 3: 0.6, 5: 0.75}, {1: 0.2, 3: 0.2, 5: 0.2}, stop=30 * NS)
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError, match="shorter"):
        gm_step.measure()


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_gm_step_bad_record_fails(tmp_path, monkeypatch, damage):
    text = gm_step_files({1: 0.9, 3: 0.6, 5: 0.75}, {1: 0.2, 3: 0.2, 5: 0.2})["gm_step.txt"]
    lines = text.split("\n")
    if damage == "garbled":
        lines[100] = lines[100].replace("e", "x", 1)
    elif damage == "column":
        lines[0] = lines[0].replace("v(xcore.p5)", "v(xcore.q5)")
    files = {} if damage == "missing" else {"gm_step.txt": "\n".join(lines)}
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError):
        gm_step.measure()


# Path poles

POLES = {"sum": 1.9, "a": 2.0, "b": 2.4, "o1n": 7.5, "o1p": 6.5, "ndn": 3.5, "ndp": 3.6,
         "y": 5.6, "yb": 5.2, "y1": 4.0, "y1b": 4.4}


def one_pole(frequency, gain, pole_ghz):
    return gain / (1 + 1j * frequency / (pole_ghz * 1e9))


def transfers(frequency, poles):
    summed = one_pole(frequency, 3000.0, poles["sum"])
    a = one_pole(frequency, 0.47, poles["a"]) * summed
    b = one_pole(frequency, -0.47, poles["b"]) * summed
    decision = a - b
    o1n = one_pole(frequency, -0.32, poles["o1n"]) * decision
    o1p = one_pole(frequency, 0.32, poles["o1p"]) * decision
    first = o1p - o1n
    return {
        "v(sum)": 0.5 * summed,
        "v(dump)": -0.5 * summed,
        "v(a)": a,
        "v(b)": b,
        "v(xi.o1n)": o1n,
        "v(xi.o1p)": o1p,
        "v(xi.ndn)": one_pole(frequency, 0.98, poles["ndn"]) * o1n,
        "v(xi.ndp)": one_pole(frequency, 0.98, poles["ndp"]) * o1p,
        "v(xi.y)": one_pole(frequency, 1.05, poles["y"]) * first,
        "v(xi.yb)": one_pole(frequency, 1.05, poles["yb"]) * -first,
        "v(xi.y1)": one_pole(frequency, 4.9, poles["y1"]) * first,
        "v(xi.y1b)": one_pole(frequency, 4.9, poles["y1b"]) * -first,
    }


def bandwidth(response, low=1e7, high=2e11):
    """-3 dB frequency of a falling response, by bisection on a log scale."""
    target = abs(response(np.array([low]))[0]) / np.sqrt(2)
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(response(np.array([middle]))[0]) > target else (low, middle)
    return middle


# Ramps of each large-signal node, and their differential partners
RAMPS = {"ab": 200, "o1": 180, "y": 120, "y1": 150, "y2": 230, "y3": 80, "y4": 60, "clk_int": 50}
TOP_PERIOD = 1 / 1.53e9


def edge_trace(time, ramp, swing, shift):
    edges = list(np.arange(0.2 * NS + shift, time[-1] - TOP_PERIOD, 0.5 * TOP_PERIOD))
    corners, levels = digital_wave(edges, swing, ramp * PS, time[-1])
    return np.interp(time, corners, levels)


def poles_files(poles, ramps):
    frequency = 10 ** np.arange(7, 11.3, 0.025)
    ac = table_text(frequency, transfers(frequency, poles), scale="frequency")
    time = np.arange(round(12 * NS / PS) + 1) * PS
    decision = edge_trace(time, ramps["ab"], 0.24, 0) - 0.12
    first = edge_trace(time, ramps["o1"], 0.07, 30 * PS) - 0.035
    columns = {
        "v(sum)": np.full(time.size, 0.8),
        "v(dump)": np.full(time.size, 0.8),
        "v(a)": 1.04 + 0.5 * decision,
        "v(b)": 1.04 - 0.5 * decision,
        "v(xi.o1n)": 1.0 - 0.5 * first,
        "v(xi.o1p)": 1.0 + 0.5 * first,
    }
    for shift, node in enumerate(["y", "y1", "y2", "y3", "y4", "clk_int"], start=2):
        name = "v(clk_int)" if node == "clk_int" else f"v(xi.{node})"
        columns[name] = edge_trace(time, ramps[node], VDD, shift * 30 * PS)
    return {"path_poles_ac.txt": ac, "path_poles_tran.txt": table_text(time, columns)}


@pytest.mark.parametrize("poles, ramps, lowest, slowest", [
    (POLES, RAMPS, 2.0, 230),
    (POLES | {"a": 3.0, "y1b": 1.6}, RAMPS | {"y2": 140, "o1": 260}, 1.6, 260),
])
def test_path_poles(tmp_path, monkeypatch, poles, ramps, lowest, slowest):
    use_run(tmp_path, monkeypatch, poles_files(poles, ramps), VDD)
    figures = path_poles.measure()
    check(figures, "sum_pole_ghz", poles["sum"], rel=1e-3)
    for node in path_poles.STAGES:
        check(figures, f"pole_{node}_ghz", poles[node], rel=1e-3)
    check(figures, "lowest_pole_ghz", lowest, rel=1e-3)
    expected = bandwidth(lambda frequency: transfers(frequency, poles)["v(xi.y1)"]) * 1e-9
    check(figures, "path_bw_ghz", expected, rel=1e-3)

    # A linear ramp spends 60% of its time between 20% and 80%
    for node, ramp in ramps.items():
        check(figures, f"rise_{node}_ps", 0.6 * ramp, rel=1e-3)
    check(figures, "slowest_rise_ps", 0.6 * slowest, rel=1e-3)
    check(figures, "rise_limit_ps", TOP_PERIOD / 3 / PS)
    check(figures, "clk_ghz", 1.53, rel=1e-4)
    check(figures, "decision_pp_mv", 240.0, rel=1e-6)


def test_path_poles_flat_transfer_fails(tmp_path, monkeypatch):
    files = poles_files(POLES | {"o1n": 1e4}, RAMPS)
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError, match="3 dB"):
        path_poles.measure()


@pytest.mark.parametrize("damage", ["no_ac", "no_transient", "garbled", "column"])
def test_path_poles_bad_record_fails(tmp_path, monkeypatch, damage):
    files = poles_files(POLES, RAMPS)
    if damage == "no_ac":
        del files["path_poles_ac.txt"]
    elif damage == "no_transient":
        del files["path_poles_tran.txt"]
    elif damage == "garbled":
        lines = files["path_poles_ac.txt"].split("\n")
        lines[20] = lines[20] + " 1.0"
        files["path_poles_ac.txt"] = "\n".join(lines)
    else:
        files["path_poles_tran.txt"] = files["path_poles_tran.txt"].replace("v(xi.y2)", "v(xi.z2)")
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError):
        path_poles.measure()


# Path offset

TRANSIMPEDANCE = 3310.0
UNIT = 150e-6


def offset_table(amplifier_offset, converter_threshold, cell_one_in_dump, flips=1):
    """A sweep of cell 5 with a - b = -Z (extra - amplifier_offset), clk_int low above the threshold."""
    sweep = np.arange(-1200, 1201) * 0.05e-3
    extra = -0.5 * UNIT * np.tanh(sweep / 0.02)
    decision = -TRANSIMPEDANCE * (extra - amplifier_offset)
    clock = 0.5 * VDD * (1 - np.tanh((decision - converter_threshold) / 5e-3))
    if flips != 1:
        clock = np.full(sweep.size, VDD)
    high, low = VDD, VDD - 0.25
    columns = {
        "v(clk_int)": clock,
        "v(a)": 1.04 + 0.5 * decision,
        "v(b)": 1.04 - 0.5 * decision,
        "i(vsum5)": 0.5 * UNIT + extra,
        "i(vdump5)": 0.5 * UNIT - extra,
        "v(t1p)": np.full(sweep.size, high if cell_one_in_dump else low),
        "v(t3p)": np.full(sweep.size, low if cell_one_in_dump else high),
    }
    return table_text(sweep, columns, scale="v-sweep")


def expected_offsets(amplifier_offset, converter_threshold):
    balanced = TRANSIMPEDANCE * amplifier_offset
    return {
        "offset_mv": 1e3 * (converter_threshold - balanced),
        "offset_ua": 1e6 * (amplifier_offset - converter_threshold / TRANSIMPEDANCE),
        "amp_offset_mv": -1e3 * balanced,
        "amp_offset_ua": 1e6 * amplifier_offset,
    }


FIRST = (2e-6, 10e-3)
SECOND = (-1e-6, -20e-3)


@pytest.mark.parametrize("rise, fall", [(FIRST, SECOND), (SECOND, FIRST)])
def test_path_offset(tmp_path, monkeypatch, rise, fall):
    files = {"path_offset_rise.txt": offset_table(*rise, True), "path_offset_fall.txt": offset_table(*fall, False)}
    use_run(tmp_path, monkeypatch, files, VDD)
    figures = path_offset.measure()
    wanted = {"rise": expected_offsets(*rise), "fall": expected_offsets(*fall)}
    for edge in ("rise", "fall"):
        check(figures, f"offset_{edge}_mv", wanted[edge]["offset_mv"], rel=1e-3)
        check(figures, f"offset_{edge}_ua", wanted[edge]["offset_ua"], rel=1e-3)
        check(figures, f"amp_offset_{edge}_mv", wanted[edge]["amp_offset_mv"], rel=1e-3)

    # The second set has the larger path offset and the first the larger amplifier offset
    path = wanted["rise"] if rise == SECOND else wanted["fall"]
    amplifier = wanted["rise"] if rise == FIRST else wanted["fall"]
    check(figures, "offset_mv", path["offset_mv"], rel=1e-3)
    check(figures, "offset_ua", path["offset_ua"], rel=1e-3)
    check(figures, "amp_offset_mv", amplifier["amp_offset_mv"], rel=1e-3)
    check(figures, "amp_offset_ua", amplifier["amp_offset_ua"], rel=1e-3)
    check(figures, "transimpedance_kohm", 1e-3 * TRANSIMPEDANCE, rel=1e-4)


def test_path_offset_known_signs(tmp_path, monkeypatch):
    files = {"path_offset_rise.txt": offset_table(2e-6, 10e-3, True),
             "path_offset_fall.txt": offset_table(2e-6, 10e-3, False)}
    use_run(tmp_path, monkeypatch, files, VDD)
    figures = path_offset.measure()
    check(figures, "offset_mv", 3.38, rel=1e-3)
    check(figures, "offset_ua", -1.0211, rel=1e-3)
    check(figures, "amp_offset_mv", -6.62, rel=1e-3)
    check(figures, "amp_offset_ua", 2.0, rel=1e-3)


def test_path_offset_clock_that_never_flips_fails(tmp_path, monkeypatch):
    files = {"path_offset_rise.txt": offset_table(*FIRST, True, flips=0),
             "path_offset_fall.txt": offset_table(*SECOND, False)}
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError, match="clk_int"):
        path_offset.measure()


def test_path_offset_swapped_cells_fail(tmp_path, monkeypatch):
    files = {"path_offset_rise.txt": offset_table(*FIRST, False),
             "path_offset_fall.txt": offset_table(*SECOND, True)}
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError, match="held"):
        path_offset.measure()


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_path_offset_bad_record_fails(tmp_path, monkeypatch, damage):
    fall = offset_table(*SECOND, False)
    if damage == "garbled":
        fall = fall.replace("\n", "\n 1.0 nan\n", 1)
    elif damage == "column":
        fall = fall.replace("i(vdump5)", "i(vdump6)")
    files = {"path_offset_rise.txt": offset_table(*FIRST, True)}
    if damage != "missing":
        files["path_offset_fall.txt"] = fall
    use_run(tmp_path, monkeypatch, files, VDD)
    with pytest.raises(MeasurementError):
        path_offset.measure()
