"""Known-answer tests of the step-ratio script."""

import numpy as np
import pytest

from cinchclock.benches import common, step_ratio
from cinchclock.errors import MeasurementError
from test_bench_scripts import NS, check, differential, grid, logic, pulse_train, stepped, table_text, use_run

EVENT_SPACING = 70 * NS
WINDOW_DELAY = 25 * NS
RING_GHZ = {"pd_pulse": 0.5, "vdd_to_mid": 0.25, "mid_to_low": 0.1, "low_to_mid": 0.25, "mid_to_vdd": 0.5}


def events():
    return [10 * NS + number * EVENT_SPACING for number in range(len(step_ratio.WINDOWS))]


def segment_rises(start, stop, periods):
    """Rising edges from start, with the periods repeated in turn until stop."""
    rises = [start]
    while rises[-1] + periods[len(rises) % len(periods)] < stop:
        rises.append(rises[-1] + periods[len(rises) % len(periods)])
    return rises


def step_files(vdd, ratios=None, phase_skew=0.0, stopped=None, unmarked=None):
    """Record with the ring and clk_int stepping at each event, and each window marked.

    ratios maps a window to clk_int's frequency over the ring's; phase_skew lengthens every third
    clk_int cycle by that share and shortens the other two, keeping three cycles to a ring period.
    """
    ratios = ratios or {}
    times = events()
    stop = times[-1] + EVENT_SPACING
    time = grid(stop)
    ring_toggles, clock_edges, marks = [], [], []

    # Step both clocks at each event
    for number, (name, onset) in enumerate(zip(step_ratio.WINDOWS, times), start=1):
        end = onset + EVENT_SPACING
        ring_period = 1 / (RING_GHZ[name] * 1e9)
        ring_toggles += list(np.arange(onset + 0.13 * NS, end - 0.1 * NS, ring_period / 2))
        if name != stopped:
            period = ring_period / ratios.get(name, 3.0)
            periods = [period * (1 - phase_skew), period * (1 - phase_skew), period * (1 + 2 * phase_skew)]
            rises = segment_rises(onset + 0.41 * NS, end - period, periods)
            clock_edges += pulse_train(rises, [0.5 * period] * len(rises))
        if name != unmarked:
            marks += [(onset + WINDOW_DELAY, number), (end - 0.2 * NS, 0)]

    tap = differential(time, ring_toggles, 0.12)
    columns = {
        "v(window)": stepped(time, 0, marks),
        "v(xdut.clk_int)": logic(time, clock_edges, vdd),
        "v(xdut.xcore.p1)": 0.6 * vdd + 0.5 * tap,
        "v(xdut.xcore.n1)": 0.6 * vdd - 0.5 * tap,
    }
    return {"wave.txt": table_text(time, columns)}


def check_small(figures, name, limit):
    found = dict(figures)[name]
    print(f"  {name} = {found} (expected under {limit})")
    assert abs(found) < limit, name


@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_clean_steps_read_three(tmp_path, monkeypatch, vdd):
    use_run(tmp_path, monkeypatch, step_files(vdd), vdd)
    figures = step_ratio.measure()
    print(f"clean steps at {vdd} V:")
    for name in step_ratio.WINDOWS:
        check(figures, f"ratio_{name}", 3.0, rel=1e-6)
        check(figures, f"f_ring_{name}_ghz", RING_GHZ[name], rel=1e-6)
        check(figures, f"f_clk_int_{name}_ghz", 3 * RING_GHZ[name], rel=1e-6)
    check_small(figures, "ratio_error_pct", 1e-4)


def test_three_unequal_phases_still_read_three(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, step_files(1.32, phase_skew=0.02), 1.32)
    figures = step_ratio.measure()
    print("every third clk_int cycle 4% long:")
    for name in step_ratio.WINDOWS:
        check(figures, f"ratio_{name}", 3.0, rel=1e-6)
    check_small(figures, "ratio_error_pct", 1e-4)


def test_fifth_of_the_output_is_caught(tmp_path, monkeypatch):
    ratio = 0.306 / 0.5
    use_run(tmp_path, monkeypatch, step_files(1.32, ratios={"pd_pulse": ratio, "mid_to_vdd": ratio}), 1.32)
    figures = step_ratio.measure()
    print("clk_int at a fifth of the output after the PD pulse and the last step:")
    check(figures, "ratio_pd_pulse", ratio, rel=1e-6)
    check(figures, "ratio_mid_to_vdd", ratio, rel=1e-6)
    check(figures, "f_clk_int_mid_to_vdd_ghz", 0.306, rel=1e-6)
    check(figures, "ratio_vdd_to_mid", 3.0, rel=1e-6)
    check(figures, "ratio_error_pct", (1 - ratio / 3) * 100, rel=1e-6)


def test_small_error_at_the_floor(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, step_files(1.08, ratios={"mid_to_low": 3.06}), 1.08)
    figures = step_ratio.measure()
    print("clk_int 2% fast at 0.3 V:")
    check(figures, "ratio_mid_to_low", 3.06, rel=1e-6)
    check(figures, "ratio_error_pct", 2.0, rel=1e-5)


@pytest.mark.parametrize("case", ["clock stopped", "ring stopped", "window missing", "column missing"])
def test_unreadable_window_fails_the_run(tmp_path, monkeypatch, capsys, case):
    vdd = 1.2
    if case == "clock stopped":
        files = step_files(vdd, stopped="mid_to_low")
    elif case == "window missing":
        files = step_files(vdd, unmarked="mid_to_vdd")
    else:
        files = step_files(vdd)
    if case == "ring stopped":
        text = files["wave.txt"]
        lines = text.splitlines(keepends=True)
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[4] = row[3]
        files = {"wave.txt": lines[0] + "".join(" " + " ".join(row) + " \n" for row in rows)}
    if case == "column missing":
        lines = files["wave.txt"].splitlines(keepends=True)
        files = {"wave.txt": "".join(" " + " ".join(line.split()[:-1]) + " \n" for line in lines)}
    use_run(tmp_path, monkeypatch, files, vdd)

    # Call measure directly, then through main
    with pytest.raises(MeasurementError) as raised:
        step_ratio.measure()
    with pytest.raises(SystemExit) as stopped:
        common.main(step_ratio.measure)
    output = capsys.readouterr()
    print(f"{case}: exit {stopped.value.code}, {raised.value}")
    assert stopped.value.code == 1
    assert output.out == ""
    assert "measurement failed:" in output.err
