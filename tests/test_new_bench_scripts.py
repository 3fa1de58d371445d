"""Known-answer tests of the crossing probe, supply-ramp and duty-loop step scripts."""

import numpy as np
import pytest

from cinchclock.benches import crossing, duty_loop_step, supply_ramp
from cinchclock.errors import MeasurementError
from test_bench_scripts import NS, PS, check, grid, logic, pulse_train, table_text, use_run


def clock_edges(start, stop, period, duty):
    rises = np.arange(start, stop - period, period)
    return pulse_train(rises, [duty * period] * rises.size)


# Crossing probe

def crossing_files(vdd):
    time = grid(200 * NS)
    clock = logic(time, clock_edges(3 * NS, 200 * NS, 0.8 * NS, 0.5), vdd)
    ring = 0.05 * np.sin(2 * np.pi * time / (0.8 * NS))
    columns = {
        "v(xdut.clk_int)": clock,
        "v(xdut.a)": vdd - 0.15 + ring,
        "v(xdut.b)": vdd - 0.15 - ring,
        "v(xdut.sum)": vdd - 0.2 + 0.5 * ring,
        "v(xdut.ref)": np.full(time.size, vdd - 0.2),
        "v(xdut.vbn)": np.full(time.size, 0.6),
        "v(xdut.vbp)": np.full(time.size, 0.3),
        "v(xdut.rep)": np.full(time.size, vdd - 0.25),
        "v(xdut.xd.lp)": np.full(time.size, 0.61),
        "v(xdut.xd.ln)": np.full(time.size, 0.60),
    }
    return {"wave.txt": table_text(time, columns)}


def test_crossing(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, crossing_files(vdd), vdd)
    figures = crossing.measure()
    check(figures, "f_int_ghz", 1.25, rel=1e-3)
    check(figures, "duty_int_pct", 50.0, rel=1e-3)
    check(figures, "decision_pp_mv", 200.0, rel=2e-3)
    check(figures, "sum_pp_mv", 50.0, rel=2e-3)
    check(figures, "swing_mv", 250.0)
    check(figures, "duty_loop_mv", 10.0, rel=1e-3)


# Supply ramp

def ramp_files(vdd, early_edge=False):
    time = grid(400 * NS)
    release, ready = 100 * NS, 320 * NS
    clock_int = logic(time, clock_edges(103 * NS, 400 * NS, 0.8 * NS, 0.5), vdd)
    out_edges = clock_edges(ready + 1.6 * NS, 400 * NS, 0.8 * NS, 0.5)
    if early_edge:
        out_edges = [50 * NS, 50.4 * NS] + out_edges
    columns = {
        "v(clk_out)": logic(time, out_edges, vdd),
        "v(ready)": logic(time, [ready], vdd),
        "v(pd)": logic(time, [release], vdd, start_high=True),
        "v(vdd)": np.interp(time, [0, 40 * NS], [0, vdd]),
        "v(xdut.clk_int)": clock_int,
    }
    return {"wave.txt": table_text(time, columns)}


def test_supply_ramp_clean(tmp_path, monkeypatch):
    vdd = 1.08
    use_run(tmp_path, monkeypatch, ramp_files(vdd), vdd)
    figures = supply_ramp.measure()
    check(figures, "clk_out_edges_before_ready", 0.0)
    check(figures, "runts_before_ready", 0.0)
    check(figures, "ready_cycles", 272.0)
    check(figures, "ready_ns", 220.0, rel=1e-3)
    check(figures, "supply_valid_ns", 36.0, rel=1e-3)


def test_supply_ramp_early_edge_counts(tmp_path, monkeypatch):
    vdd = 1.08
    use_run(tmp_path, monkeypatch, ramp_files(vdd, early_edge=True), vdd)
    figures = supply_ramp.measure()
    check(figures, "clk_out_edges_before_ready", 1.0)


# Duty loop step

def step_files(vdd, kick, final, overshoot):
    """A 1 GHz clock at 50% whose duty jumps by kick at the bench's step and relaxes to final,
    swinging past it by overshoot (a share of the kick) on the way."""
    time = grid(duty_loop_step.STEP + 300 * NS)
    rises = np.arange(10, round(duty_loop_step.STEP / NS) + 299) * NS
    duty = np.full(rises.size, 50.0)
    after = rises >= duty_loop_step.STEP
    t = (rises[after] - duty_loop_step.STEP) / NS
    swing = (50 + kick - final) * np.exp(-t / 20) - overshoot * kick * np.exp(-((t - 80) / 15) ** 2)
    duty[after] = final + swing
    edges = pulse_train(rises, duty / 100 * NS)
    return {"wave.txt": table_text(time, {"v(clk)": logic(time, edges, vdd)})}


def test_duty_loop_step(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, step_files(vdd, kick=4.0, final=51.0, overshoot=0.3), vdd)
    figures = dict(duty_loop_step.measure())
    check(figures, "duty_before_pct", 50.0, rel=1e-3)
    check(figures, "duty_final_pct", 51.0, rel=1e-3)
    assert figures["kick_points"] == pytest.approx(4.0, abs=0.6)
    assert figures["overshoot_pct"] == pytest.approx(30.0, abs=6.0)
    assert figures["loop_gain"] == pytest.approx(3.0, abs=0.8)


def test_duty_loop_step_without_kick_fails(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, step_files(vdd, kick=0.0, final=50.0, overshoot=0.0), vdd)
    with pytest.raises(MeasurementError):
        duty_loop_step.measure()
