"""Known-answer tests of the output phase script."""

import numpy as np
import pytest

from cinchclock.benches import phases
from cinchclock.errors import MeasurementError
from test_bench_scripts import NS, check, grid, logic, pulse_train, table_text, use_run


def phase_files(vdd, periods, stop=130 * NS, last=None):
    """clk_int after a release at 10 ns, its cycles taking the given periods in turn up to last."""
    time = grid(stop)
    release = 10 * NS
    rises = [release + 0.3 * NS]
    while rises[-1] < (last or stop) - 2 * NS:
        rises.append(rises[-1] + periods[(len(rises) - 1) % len(periods)])
    widths = [0.5 * periods[index % len(periods)] for index in range(len(rises))]
    columns = {
        "v(pd)": logic(time, [release], vdd, start_high=True),
        "v(xdut.clk_int)": logic(time, pulse_train(rises, widths), vdd),
    }
    return {"wave.txt": table_text(time, columns)}


def test_phases_equal(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, phase_files(vdd, [0.75 * NS]), vdd)
    figures = phases.measure()
    check(figures, "f_ghz", 1 / 0.75, rel=1e-3)
    check(figures, "spread_pct", 0.0)


def test_phases_one_slow(tmp_path, monkeypatch):
    vdd = 1.32
    use_run(tmp_path, monkeypatch, phase_files(vdd, [0.64 * NS, 0.64 * NS, 0.68 * NS]), vdd)
    figures = dict(phases.measure())
    found = sorted(figures[f"f_phase{index}_ghz"] for index in range(3))
    assert found == pytest.approx([1 / 0.68, 1 / 0.64, 1 / 0.64], rel=1e-3)
    check(figures, "f_ghz", 3 / 1.96, rel=1e-3)
    check(figures, "spread_pct", 0.04 / (1.96 / 3) * 100, rel=1e-3)


def test_phases_stopped_clock_fails(tmp_path, monkeypatch):
    vdd = 1.08
    use_run(tmp_path, monkeypatch, phase_files(vdd, [0.75 * NS], last=60 * NS), vdd)
    with pytest.raises(MeasurementError):
        phases.measure()


def test_phases_short_record_fails(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, phase_files(vdd, [0.75 * NS], stop=115 * NS), vdd)
    with pytest.raises(MeasurementError):
        phases.measure()
