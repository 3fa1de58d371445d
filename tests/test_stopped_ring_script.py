"""Known-answer tests of the stopped-ring script."""

import numpy as np
import pytest

from cinchclock.benches import stopped_ring
from cinchclock.errors import MeasurementError
from test_bench_scripts import NS, check, grid, logic, pulse_train, table_text, use_run


def stopped_files(vdd, clock_period=None, stop=1010 * NS, drop=None):
    time = grid(stop)
    columns = {"v(pd)": logic(time, [2 * NS], vdd, start_high=True)}

    # Toggle clk_int from 50 ns at the given period, or hold it low
    if clock_period:
        rises = np.arange(50 * NS, stop - clock_period, clock_period)
        columns["v(clk_int)"] = logic(time, pulse_train(rises, [0.5 * clock_period] * rises.size), vdd)
    else:
        columns["v(clk_int)"] = np.zeros(time.size)
    columns["v(xcore.p1)"] = np.full(time.size, vdd - 0.02)
    columns["v(xcore.n1)"] = np.full(time.size, vdd - 0.03)
    if drop:
        del columns[drop]
    return {"wave.txt": table_text(time, columns)}


def test_quiet_clock_has_no_edges(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, stopped_files(1.2), 1.2)
    figures = stopped_ring.measure()
    print("quiet clk_int:")
    check(figures, "clk_int_edges", 0.0)
    check(figures, "watched_ns", 1000.0, rel=1e-3)
    check(figures, "ring_tap_pp_mv", 0.0)
    assert "first_edge_ns" not in figures


@pytest.mark.parametrize("period, expected", [(5 * NS, 191.0), (20 * NS, 47.0)])
def test_free_running_clock_is_counted(tmp_path, monkeypatch, period, expected):
    use_run(tmp_path, monkeypatch, stopped_files(1.08, period), 1.08)
    figures = stopped_ring.measure()
    print(f"clk_int at {1 / period / 1e9:.3f} GHz:")
    check(figures, "clk_int_edges", expected)
    check(figures, "first_edge_ns", 48.0 + 0.5 * 0.03, rel=2e-3)


def test_run_stopped_early_reports_its_watch(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, stopped_files(1.2, 5 * NS, stop=302 * NS), 1.2)
    figures = stopped_ring.measure()
    print("run stopped at 302 ns:")
    check(figures, "watched_ns", 300.0, rel=1e-3)
    check(figures, "clk_int_edges", 50.0)


@pytest.mark.parametrize("column", ["v(clk_int)", "v(pd)"])
def test_missing_column_fails(tmp_path, monkeypatch, column):
    use_run(tmp_path, monkeypatch, stopped_files(1.2, drop=column), 1.2)
    with pytest.raises(MeasurementError):
        stopped_ring.measure()
