"""Testbench script tests."""

import io
import math
from functools import lru_cache

import numpy as np
import pytest

from cinchclock.benches import common, duty, function, jitter, linearity, pd, span, stability, startup, supply, wake
from cinchclock.errors import MeasurementError
from waveform_shapes import digital_wave

NS = 1e-9
PS = 1e-12
STEP = 5 * PS
RAMP = 30 * PS
CYCLE_LIMIT = 2000


# Record helpers

def grid(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def logic(time, edges, vdd, start_high=False):
    """Rail-to-rail trace toggling at each edge, with RAMP transitions."""
    corners, levels = digital_wave(list(edges), vdd, RAMP, time[-1], start_high)
    return np.interp(time, corners, levels)


def differential(time, edges, swing, start_high=True):
    """Ring tap difference between +swing and -swing, toggling at each edge."""
    return logic(time, edges, 2 * swing, start_high) - swing


def stepped(time, initial, changes):
    """Bench DC source altered at each moment, so it moves between two samples."""
    values = np.full(time.size, float(initial))
    for moment, value in changes:
        values[time > moment + 0.5 * STEP] = value
    return values


def pulse_train(rises, widths):
    edges = []
    for rise, width in zip(rises, widths, strict=True):
        edges += [rise, rise + width]
    return edges


def settling_clock(start, final_period, amount, ratio, stop):
    """Rising edges whose cycle n runs at final frequency times (1 - amount * ratio**n)."""
    rises = [start]
    for cycle in range(CYCLE_LIMIT):
        period = final_period / (1 - amount * ratio**cycle)
        if rises[-1] + period > stop:
            return np.array(rises)
        rises.append(rises[-1] + period)
    raise AssertionError("settling clock did not reach its stop time")


def half_duty(rises):
    """Edges of a 50% clock on the given rising edges, the last pulse as wide as the one before."""
    rises = np.asarray(rises)
    periods = np.diff(rises)
    return pulse_train(rises, 0.5 * np.append(periods, periods[-1]))


def table_text(time, columns, scale="time"):
    """wrdata text as ngspice writes it with wr_singlescale and wr_vecnames."""
    names, data = [scale], [time]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    body = io.StringIO()
    np.savetxt(body, np.column_stack(data), fmt="% .8e", delimiter=" ", newline=" \n")
    return "".join(f" {name:<15}" for name in names) + "\n" + body.getvalue()


def use_run(folder, monkeypatch, files, vdd=None):
    for name, text in files.items():
        (folder / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", f"{vdd}")


def check(figures, name, expected, rel=1e-5):
    pairs = list(figures.items()) if isinstance(figures, dict) else list(figures)
    found = [float(value) for key, value in pairs if key == name]
    wanted = expected if isinstance(expected, list) else [expected]
    print(f"  {name} = {found} (expected {wanted})")
    assert found == pytest.approx(wanted, rel=rel), name


# Span and function records

@lru_cache(maxsize=None)
def span_files(vdd, ring_division=None, ring_parked=False):
    time = grid(152 * NS)

    # Gate CLK_OUT until READY at 4.2 ns and step VCTRL at 40 ns
    ready = logic(time, [4.2 * NS], vdd)
    control = logic(time, [40 * NS], vdd - 0.3, start_high=True) + 0.3
    power_down = logic(time, [1 * NS], vdd, start_high=True)

    # Run 0.8 ns cycles, then 1.6 ns from 42 ns and 2.5 ns from 100 ns
    rises, widths = [5.0 * NS], []
    for _ in range(CYCLE_LIMIT):
        start = rises[-1]
        period = 0.8 * NS if start < 42 * NS else 1.6 * NS if start < 100 * NS else 2.5 * NS
        if start + period > time[-1] - 0.5 * NS:
            break
        widths.append(0.5 * period)
        rises.append(start + period)
    rises.pop()

    # Narrow one pulse before the measured span and one inside it
    widths[3] = 200 * PS
    widths[20] = 280 * PS
    edges = pulse_train(rises, widths)
    columns = {
        "v(clk_out)": logic(time, edges, vdd),
        "v(ready)": ready,
        "v(vctrl)": control,
        "v(pd)": power_down,
        "v(xdut.clk_int)": logic(time, np.array(edges) - 0.2 * NS, vdd),
    }

    # Place a ring rise on every third or second CLK_OUT rise
    if ring_division:
        ring_rises = np.array(rises[::ring_division]) + 0.1 * NS
        ring_rises = ring_rises[ring_rises < time[-1] - 4 * NS]
        difference = differential(time, half_duty(ring_rises), 0.3, start_high=False)
        if ring_parked:
            difference = np.full(time.size, 0.3)
        columns["v(xdut.xcore.p1)"] = 0.6 * vdd + 0.5 * difference
        columns["v(xdut.xcore.n1)"] = 0.6 * vdd - 0.5 * difference
    return {"wave.txt": table_text(time, columns)}


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_span(tmp_path, monkeypatch, vdd):
    use_run(tmp_path, monkeypatch, span_files(vdd), vdd)
    figures = span.measure()
    print(f"span at {vdd} V:")
    check(figures, "f_high_ghz", 1.25)
    check(figures, "f_low_ghz", 0.4)
    check(figures, "ready_ns", 4.2)
    check(figures, "high_pulse_min_ps", 280.0)


@pytest.mark.parametrize("vdd, division", [(1.2, 3), (1.08, 3), (1.2, 2)])
def test_function_ratio(tmp_path, monkeypatch, vdd, division):
    use_run(tmp_path, monkeypatch, span_files(vdd, division), vdd)
    figures = function.measure()
    print(f"function at {vdd} V, ring at 1/{division} of CLK_OUT:")
    check(figures, "ratio", [float(division)] * 2, rel=1e-3)
    check(figures, "ratio_high", float(division), rel=1e-3)
    check(figures, "ratio_low", float(division), rel=1e-3)
    check(figures, "f_high_ghz", 1.25)
    check(figures, "f_low_ghz", 0.4)


# Duty and supply records

PHASE_PATTERN = (2 / 3, -1 / 3, -1 / 3)


@lru_cache(maxsize=None)
def duty_files(vdd, first_duty, second_duty, scale=1.0, spread=(0.0, 0.0), jitter=0.0):
    """Duty record: a window at VDD (0.8 ns cycles), then windows at scale times 1.0 and 0.5 GHz.

    The cycles at VDD and at 1.0 GHz repeat a three-cycle pattern whose longest and shortest
    periods differ by the given spread of the mean period; jitter adds that share of the period
    to every other cycle.
    """
    time = grid(88 * NS)
    marker = stepped(time, 0, [(4 * NS, 3), (14 * NS, 0), (24 * NS, 1), (48 * NS, 0), (64 * NS, 2)])

    # Run 0.8 ns cycles to 16 ns, 1 ns to 52 ns, then 2 ns
    rises = [2.3 * NS]
    for cycle in range(CYCLE_LIMIT):
        start = rises[-1]
        if start < 16 * NS:
            base, amount = 0.8 * NS, spread[0]
        elif start < 52 * NS:
            base, amount = NS / scale, spread[1]
        else:
            base, amount = 2 * NS / scale, 0.0
        period = base * (1 + amount * PHASE_PATTERN[cycle % 3] + jitter * (cycle % 2))
        if start + period > time[-1]:
            break
        rises.append(start + period)
    rises = np.array(rises)

    # Hold 30% except in the first nine cycles of each target window, one of them at its own duty
    duties = np.full(rises.size, 0.3)
    for opening, special in ((24 * NS, first_duty), (64 * NS, second_duty)):
        judged = np.flatnonzero(rises >= opening + 1 * NS)[:9]
        duties[judged] = 0.5
        duties[judged[3]] = special
    periods = np.diff(rises)
    edges = pulse_train(rises[:-1], duties[:-1] * periods)
    clock = logic(time, edges, vdd)

    # Scale the combiner step by window (200 mV at VDD, 80 mV, then 120 mV)
    step = stepped(time, 0.3, [(4 * NS, 0.2), (14 * NS, 0.3), (24 * NS, 0.08), (48 * NS, 0.3), (64 * NS, 0.12)])
    columns = {
        "v(clk_out)": clock,
        "v(window)": marker,
        "v(xdut.sum)": 0.55 + step * clock / vdd,
    }
    return {"wave.txt": table_text(time, columns)}


@pytest.mark.parametrize("vdd, first_duty, second_duty", [(1.2, 0.45, 0.55), (1.08, 0.55, 0.45)])
def test_duty(tmp_path, monkeypatch, vdd, first_duty, second_duty):
    use_run(tmp_path, monkeypatch, duty_files(vdd, first_duty, second_duty), vdd)
    figures = duty.measure()
    print(f"duty at {vdd} V, {first_duty:.0%} cycle at 1.0 GHz, {second_duty:.0%} at 0.5 GHz:")
    check(figures, "duty_min_pct", 45.0)
    check(figures, "duty_max_pct", 55.0)
    check(figures, "duty_1ghz_min_pct", min(first_duty, 0.5) * 100)
    check(figures, "duty_1ghz_max_pct", max(first_duty, 0.5) * 100)
    check(figures, "duty_500mhz_min_pct", min(second_duty, 0.5) * 100)
    check(figures, "duty_500mhz_max_pct", max(second_duty, 0.5) * 100)
    check(figures, "f_1ghz_ghz", 1.0)
    check(figures, "f_500mhz_ghz", 0.5)
    check(figures, "sum_step_vdd_mv", 200.0)
    check(figures, "sum_step_1ghz_mv", 80.0)
    check(figures, "sum_step_500mhz_mv", 120.0)
    check(figures, "f_vdd_ghz", 1.25)


@pytest.mark.parametrize("spread", [(0.012, 0.004), (0.003, 0.025)])
def test_duty_phase_spread(tmp_path, monkeypatch, spread):
    use_run(tmp_path, monkeypatch, duty_files(1.2, 0.5, 0.5, spread=spread), 1.2)
    figures = duty.measure()
    print(f"duty with phase spreads of {spread[0]:.1%} at VDD and {spread[1]:.1%} at 1.0 GHz:")
    check(figures, "phase_spread_vdd_pct", spread[0] * 100, rel=1e-3)
    check(figures, "phase_spread_1ghz_pct", spread[1] * 100, rel=1e-3)
    check(figures, "phase_spread_pct", max(spread) * 100, rel=1e-3)
    check(figures, "f_vdd_ghz", 1.25, rel=1e-3)
    check(figures, "f_1ghz_ghz", 1.0, rel=1e-3)


def test_duty_phase_spread_needs_steady_cycles(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, duty_files(1.2, 0.5, 0.5, spread=(0.01, 0.01), jitter=0.02), 1.2)
    print("duty with every other cycle 2% long: expecting a measurement error")
    with pytest.raises(MeasurementError, match="resolves only"):
        duty.measure()


@pytest.mark.parametrize("scale", [0.985, 1.015])
def test_duty_search_miss_fails(tmp_path, monkeypatch, scale):
    use_run(tmp_path, monkeypatch, duty_files(1.2, 0.5, 0.5, scale), 1.2)
    print(f"duty with both windows {scale - 1:+.1%} off target: expecting a measurement error")
    with pytest.raises(MeasurementError, match="off its target"):
        duty.measure()


@pytest.mark.parametrize("scale", [0.993, 1.007])
def test_duty_search_within_tolerance(tmp_path, monkeypatch, scale):
    use_run(tmp_path, monkeypatch, duty_files(1.2, 0.5, 0.5, scale), 1.2)
    figures = duty.measure()
    print(f"duty with both windows {scale - 1:+.1%} off target:")
    check(figures, "f_1ghz_ghz", scale)
    check(figures, "f_500mhz_ghz", 0.5 * scale)


@lru_cache(maxsize=None)
def supply_files(vdd, pushing=0.25, scale=1.0):
    """Supply record at scale times 1.0 GHz whose clock moves by pushing (per volt) once VDD steps up 5% at 36 ns."""
    time = grid(64 * NS)
    rises = list(np.arange(34) * NS / scale + 2.3 * NS)
    stepped_period = NS / scale / (1 + pushing * 0.05 * vdd)
    while rises[-1] + stepped_period < time[-1]:
        rises.append(rises[-1] + stepped_period)
    edges = half_duty(np.array(rises))
    clock = logic(time, edges, vdd)

    # Draw 1.85 mA in the window plus clock ripple, a start spike and 3.2 mA outside
    current = stepped(time, 3.2e-3, [(10 * NS, 1.85e-3), (34 * NS, 3.2e-3)])
    current += 0.6e-3 * (clock / vdd - 0.5)
    current[(time >= 10.2 * NS) & (time <= 10.6 * NS)] += 8e-3
    columns = {
        "v(clk_out)": clock,
        "v(ready)": logic(time, [1.5 * NS], vdd),
        "v(vctrl)": stepped(time, vdd, [(6 * NS, 0.62 * vdd)]),
        "v(window)": stepped(time, 0, [(10 * NS, 1), (34 * NS, 0), (40 * NS, 3), (62 * NS, 0)]),
        "v(xdut.clk_int)": logic(time, np.array(edges) - 0.15 * NS, vdd),
        "i(vdd)": -current,
    }
    return {"wave.txt": table_text(time, columns)}


@pytest.mark.parametrize("vdd", [1.08, 1.2])
def test_supply(tmp_path, monkeypatch, vdd):
    use_run(tmp_path, monkeypatch, supply_files(vdd), vdd)
    figures = supply.measure()
    print(f"supply at {vdd} V:")
    check(figures, "idd_ma", 1.85)
    check(figures, "f_ghz", 1.0)
    check(figures, "pushing_pct_per_v", 25.0, rel=2e-3)


@pytest.mark.parametrize("pushing", [-0.4, 0.1])
def test_supply_pushing_sign_and_size(tmp_path, monkeypatch, pushing):
    use_run(tmp_path, monkeypatch, supply_files(1.2, pushing), 1.2)
    figures = supply.measure()
    print(f"supply with {pushing:.0%}/V of pushing:")
    check(figures, "pushing_pct_per_v", pushing * 100, rel=2e-3)


@pytest.mark.parametrize("scale", [0.985, 1.015])
def test_supply_search_miss_fails(tmp_path, monkeypatch, scale):
    use_run(tmp_path, monkeypatch, supply_files(1.2, scale=scale), 1.2)
    print(f"supply with the window {scale - 1:+.1%} off 1.0 GHz: expecting a measurement error")
    with pytest.raises(MeasurementError, match="off its target"):
        supply.measure()


# Wake, power-down and start-up records

LOW_WAKE = dict(release=2.0, glitch=0.3, glitch_width=0.2, crossover=0.8, first=1.5,
                period=2.0, amount=0.4, ratio=0.5, stop=258.0)
HIGH_WAKE = dict(release=5.0, glitch=0.2, glitch_width=0.15, crossover=0.6, first=1.1,
                 period=1.0, amount=0.3, ratio=0.6, stop=84.0)


def hand_settle_ns(wake_case):
    """First edge plus the cycles whose frequency is more than 2% off the final one."""
    cycles = 0
    while wake_case["amount"] * wake_case["ratio"] ** cycles > 0.02:
        cycles += 1
    periods = [wake_case["period"] / (1 - wake_case["amount"] * wake_case["ratio"] ** n) for n in range(cycles)]
    return wake_case["first"] + sum(periods)


def wake_clock(wake_case, stop=None, drift=0.0):
    """Glitch edge before the ring crossover, then a clock settling towards its final period.

    With drift, each period after the settling also shrinks by that share of the period per 100 ns.
    """
    release = wake_case["release"] * NS
    glitch = release + wake_case["glitch"] * NS
    rises = settling_clock(release + wake_case["first"] * NS, wake_case["period"] * NS,
                           wake_case["amount"], wake_case["ratio"], (stop or wake_case["stop"]) * NS)
    if drift:
        periods = np.diff(rises) * (1 - drift * (rises[1:] - rises[0]) / (100 * NS))
        rises = rises[0] + np.concatenate([[0.0], np.cumsum(periods)])
    return [glitch, glitch + wake_case["glitch_width"] * NS], half_duty(rises)


def wake_record(wake_case, vdd, stop_clock=None, drift=0.0):
    """Time, the ring's crossover after release, and the PD and clk_int traces of one wake."""
    time = grid((wake_case["stop"] + 1) * NS)
    glitch, edges = wake_clock(wake_case, stop_clock, drift)

    # Park the ring with P1 above N1 and cross over once after release
    toggles = [(wake_case["release"] + wake_case["crossover"]) * NS] + [edge - 0.2 * NS for edge in edges]
    difference = differential(time, toggles, 0.35)
    columns = {
        "v(pd)": logic(time, [wake_case["release"] * NS], vdd, start_high=True),
        "v(xdut.clk_int)": logic(time, glitch + edges, vdd),
        "v(xdut.xcore.p1)": 0.6 * vdd + 0.5 * difference,
        "v(xdut.xcore.n1)": 0.6 * vdd - 0.5 * difference,
    }
    return time, columns


@lru_cache(maxsize=None)
def wake_files(vdd, stop_clock_at_ready=False, low_drift=0.0):
    low_time, low = wake_record(LOW_WAKE, vdd, drift=low_drift)
    high_time, high = wake_record(HIGH_WAKE, vdd, 35.5 if stop_clock_at_ready else None)

    # Raise READY 30 ns after the release at VDD, with the first CLK_OUT pulse cut to 370 ps
    high_output = pulse_train([35.4 * NS] + list(np.arange(36.4, 83, 1.0) * NS), [370 * PS] + [500 * PS] * 47)
    high = {"v(clk_out)": logic(high_time, high_output, vdd), "v(ready)": logic(high_time, [35 * NS], vdd), **high}
    return {"wake_low.txt": table_text(low_time, low), "wake_high.txt": table_text(high_time, high)}


def test_wake(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, wake_files(vdd), vdd)
    figures = wake.measure()
    settle_low, settle_high = hand_settle_ns(LOW_WAKE), hand_settle_ns(HIGH_WAKE)
    print(f"wake at {vdd} V, hand settle times {settle_low:.4f} and {settle_high:.4f} ns:")
    check(figures, "first_edge_ns", [1.5, 1.1])
    check(figures, "first_edge_low_ns", 1.5)
    check(figures, "first_edge_high_ns", 1.1)
    check(figures, "settle_ns", [settle_low, settle_high])
    check(figures, "settle_low_ns", settle_low)
    check(figures, "settle_high_ns", settle_high)
    check(figures, "f_settled_low_ghz", 0.5, rel=1e-4)
    check(figures, "f_settled_high_ghz", 1.0, rel=1e-4)
    check(figures, "ready_ns", 30.0)
    check(figures, "first_pulse_ps", 370.0)
    check(figures, "first_pulse_pct", 37.0, rel=1e-4)


def test_wake_still_drifting_at_the_floor_fails_the_run(tmp_path, monkeypatch, capsys):
    # Periods shrink 1% per 100 ns, so the halves of the last 200 ns differ by about 1%
    use_run(tmp_path, monkeypatch, wake_files(1.2, low_drift=0.01), 1.2)
    print("wake at the floor with the frequency still rising at the end of the record: expecting exit 1")
    with pytest.raises(SystemExit) as stopped:
        common.main(wake.measure)
    assert stopped.value.code == 1
    assert "still moves" in capsys.readouterr().err


@lru_cache(maxsize=None)
def pd_files(vdd, hold=135 * NS):
    entry = 20.1 * NS
    time = grid(entry + min(hold, 140 * NS) + 2 * NS)

    # Clip the last pulse after PD and add a runt on each side of it
    rises = list(np.arange(3.4, 19.5, 1.0) * NS) + [20.4 * NS]
    clock = logic(time, pulse_train(rises, [500 * PS] * 17 + [350 * PS]), vdd)
    for start in (9.1 * NS, 22.0 * NS):
        clock += np.interp(time, start + np.array([0, 30, 100, 130]) * PS, [0, 0.3 * vdd, 0.3 * vdd, 0], 0, 0)

    # Fall from 2.5 mA to 6 uA by 100 ns after PD, then to 2 uA by 140 ns
    current = np.interp(time, entry + np.array([0, 5, 100, 140]) * NS, [2.5e-3, 20e-6, 6e-6, 2e-6])
    columns = {
        "v(clk_out)": clock,
        "v(ready)": logic(time, [3 * NS], vdd),
        "v(pd)": logic(time, [1 * NS, entry], vdd, start_high=True),
        "v(hold)": np.full(time.size, hold),
        "i(vdd)": -current,
        "v(xdut.clk_int)": logic(time, half_duty(np.arange(2.3, 20.4, 1.0) * NS), vdd),
    }
    return {"wave.txt": table_text(time, columns)}


def test_pd(tmp_path, monkeypatch):
    vdd = 1.08
    use_run(tmp_path, monkeypatch, pd_files(vdd), vdd)
    figures = pd.measure()
    print(f"pd at {vdd} V:")
    check(figures, "idd_ua", 4.0)
    check(figures, "last_pulse_pct", 70.0)
    check(figures, "last_pulse_ps", 350.0)
    check(figures, "last_pulse_after_pd_ps", 300.0)
    check(figures, "runts_after_pd", 1.0)


def test_pd_short_hold_reads_no_current(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, pd_files(vdd, hold=40 * NS), vdd)
    figures = pd.measure()
    print(f"pd at {vdd} V, held 40 ns after PD: {sorted(figures)}")
    assert "idd_ua" not in figures
    check(figures, "last_pulse_pct", 70.0)
    check(figures, "runts_after_pd", 1.0)


STARTUP = dict(release=2.0, glitch=0.3, glitch_width=0.2, crossover=0.8, first=1.5,
               period=0.95, amount=0.4, ratio=0.75, stop=91.5)


@lru_cache(maxsize=None)
def startup_files(vdd):
    time = grid(92 * NS)
    glitch, edges = wake_clock(STARTUP)
    toggles = [(STARTUP["release"] + STARTUP["crossover"]) * NS] + [edge - 0.2 * NS for edge in edges]
    difference = differential(time, toggles, 0.35)
    columns = {
        "v(pd)": logic(time, [2 * NS], vdd, start_high=True),
        "v(xdut.clk_int)": logic(time, glitch + edges, vdd),
        "v(xdut.xcore.p1)": 0.6 * vdd + 0.5 * difference,
        "v(xdut.xcore.n1)": 0.6 * vdd - 0.5 * difference,
    }
    return {"wave.txt": table_text(time, columns)}


def test_startup(tmp_path, monkeypatch):
    vdd = 1.08
    use_run(tmp_path, monkeypatch, startup_files(vdd), vdd)
    figures = startup.measure()
    print(f"startup at {vdd} V:")
    check(figures, "f_ghz", 1 / 0.95)
    check(figures, "first_edge_ns", 1.5)


# Linearity record

POINTS = 9
CONTROL_STEP = 0.08
CURVATURE = 390.625e6


def sweep_frequency(control):
    """1 GHz/V through 0.75 GHz at 0.72 V, plus a parabola that bends the band by 5 MHz."""
    offset = control - 0.72
    return 0.75e9 + 1.0e9 * offset + CURVATURE * offset**2


@lru_cache(maxsize=None)
def linearity_files(vdd):
    time = grid((2 + 20 * POINTS) * NS)
    starts = [(2 + 20 * point) * NS for point in range(POINTS)]
    levels = 0.40 + CONTROL_STEP * np.arange(POINTS)

    # Step the marker and VCTRL together, VCTRL through the 1 ns bench filter
    marker = stepped(time, 0, [(start, point + 1) for point, start in enumerate(starts)])
    control = np.full(time.size, levels[0])
    for point in range(1, POINTS):
        later = time > starts[point] + 0.5 * STEP
        control[later] = levels[point] - CONTROL_STEP * np.exp(-(time[later] - starts[point]) / NS)

    # Time each clk_int cycle from VCTRL at its start
    rises = [2.3 * NS]
    for _ in range(CYCLE_LIMIT):
        period = 1 / sweep_frequency(np.interp(rises[-1], time, control))
        if rises[-1] + 2 * period > time[-1]:
            break
        rises.append(rises[-1] + period)
    columns = {
        "v(vctrl)": control,
        "v(window)": marker,
        "v(xdut.clk_int)": logic(time, half_duty(rises), vdd),
    }
    return {"wave.txt": table_text(time, columns)}


def test_linearity(tmp_path, monkeypatch):
    vdd = 1.2
    use_run(tmp_path, monkeypatch, linearity_files(vdd), vdd)
    figures = linearity.measure()

    # Fit of c u**2 on five points at u = 0, +-h, +-2h is flat, off by 2 c h**2 at the ends
    deviation = 2 * CURVATURE * CONTROL_STEP**2
    print(f"linearity at {vdd} V, hand deviation {deviation / 1e6:.3f} MHz of the 500 MHz span:")
    check(figures, "linearity_pct", 100 * deviation / 0.5e9, rel=1e-3)
    check(figures, "gain_ghz_per_v", 1.0, rel=1e-4)
    check(figures, "points", 9.0)
    check(figures, "band_points", 5.0)


# Stability records

AC_FREQUENCY = 1e4 * 10 ** (np.arange(253) / 40)
LOOPS = {
    "45 deg": dict(first_pole=30e3, second_pole=40e6, crossover=40e6),
    "60 deg": dict(first_pole=50e3, second_pole=150e6, crossover=150e6 / math.sqrt(3)),
}


def two_pole(loop, frequency):
    """Return ratio with its DC gain set so that |T| = 1 at the chosen crossover."""
    gain = math.hypot(1, loop["crossover"] / loop["first_pole"]) * math.hypot(1, loop["crossover"] / loop["second_pole"])
    return gain / ((1 + 1j * frequency / loop["first_pole"]) * (1 + 1j * frequency / loop["second_pole"]))


def hand_margin(loop):
    return 180 - math.degrees(math.atan(loop["crossover"] / loop["first_pole"])
                              + math.atan(loop["crossover"] / loop["second_pole"]))


def stability_files(floor, top):
    return {
        f"loop_{name}.txt": table_text(AC_FREQUENCY, {"loop": two_pole(LOOPS[case], AC_FREQUENCY)}, "frequency")
        for name, case in (("floor", floor), ("top", top))
    }


@pytest.mark.parametrize("floor, top", [("45 deg", "60 deg"), ("60 deg", "45 deg")])
def test_stability(tmp_path, monkeypatch, floor, top):
    use_run(tmp_path, monkeypatch, stability_files(floor, top))
    figures = stability.measure()
    print(f"stability, floor {floor}, top {top}:")
    margins = []
    for name, case in (("floor", floor), ("top", top)):
        loop = LOOPS[case]
        margins.append(hand_margin(loop))
        check(figures, f"pm_{name}_deg", margins[-1], rel=1e-3)
        check(figures, f"ugf_{name}_mhz", loop["crossover"] * 1e-6, rel=1e-3)
        check(figures, f"dc_gain_{name}_db", 20 * math.log10(abs(two_pole(loop, AC_FREQUENCY[0]))), rel=1e-6)
    check(figures, "pm_deg", margins, rel=1e-3)


# Jitter record

RING_FREQUENCY = 1e9 / 3
RING_SWING = 0.45
CELL_NOISE = 310e-6
RUN_LOG = """\
Circuit: cinchclock period-jitter estimate

vctrl_1ghz_v = 8.12000e-01
ring_frequency_hz = 3.33333e+08
No. of Data Rows : 153
onoise_total = {noise}
inoise_total = 1.27000e-03
"""


@lru_cache(maxsize=None)
def jitter_files():
    time = grid(30 * NS)

    # Grow the ring from 0.2 to 0.45 V at a zero crossing, 18 ns before the end
    swing = np.where(time < 12 * NS, 0.2, RING_SWING)
    ring = swing * np.sin(2 * np.pi * RING_FREQUENCY * time)
    return {"wave.txt": table_text(time, {"v(ring)": ring}), "run.log": RUN_LOG.format(noise=f"{CELL_NOISE:.6e}")}


def test_jitter(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, jitter_files())
    figures = jitter.measure()
    slope = 2 * np.pi * RING_FREQUENCY * RING_SWING
    print(f"jitter, ring slope {slope * 1e-9:.5f} V/ns, cell noise {CELL_NOISE * 1e6:.0f} uV:")
    check(figures, "ring_slope_v_per_ns", slope * 1e-9, rel=1e-3)
    check(figures, "cell_noise_uv", 310.0)
    check(figures, "period_jitter_ps", 2 * CELL_NOISE / slope * 1e12, rel=1e-3)


# Bad input

SCRIPTS = {
    "span": (span, lambda: span_files(1.2), 1.2),
    "function": (function, lambda: span_files(1.2, 3), 1.2),
    "duty": (duty, lambda: duty_files(1.2, 0.45, 0.55), 1.2),
    "supply": (supply, lambda: supply_files(1.08), 1.08),
    "wake": (wake, lambda: wake_files(1.2), 1.2),
    "pd": (pd, lambda: pd_files(1.08), 1.08),
    "startup": (startup, lambda: startup_files(1.08), 1.08),
    "linearity": (linearity, lambda: linearity_files(1.2), 1.2),
    "stability": (stability, lambda: stability_files("45 deg", "60 deg"), None),
    "jitter": (jitter, jitter_files, None),
}


def spoil(text, case):
    lines = text.splitlines(keepends=True)
    if case == "header only":
        return lines[0]
    if case == "non-numeric value":
        tokens = lines[3].split()
        tokens[1] = "1.2000000O-01"
        lines[3] = " " + "  ".join(tokens) + " \n"
        return "".join(lines)
    raise ValueError(case)


BAD_TABLES = [
    pytest.param(script, name, case, id=f"{script}-{name}-{case}")
    for script in SCRIPTS
    for name in {"stability": ["loop_floor.txt", "loop_top.txt"], "wake": ["wake_low.txt", "wake_high.txt"]}.get(script, ["wave.txt"])
    for case in ("missing", "non-numeric value", "header only")
]
BAD_LOGS = [
    pytest.param("jitter", "run.log", "no onoise_total", id="jitter-run.log-no-onoise_total"),
    pytest.param("jitter", "run.log", "missing", id="jitter-run.log-missing"),
    pytest.param("jitter", "run.log", "non-numeric value", id="jitter-run.log-non-numeric"),
]


@pytest.mark.parametrize("script, name, case", BAD_TABLES + BAD_LOGS)
def test_bad_input_fails_the_run(tmp_path, monkeypatch, capsys, script, name, case):
    module, build, vdd = SCRIPTS[script]
    files = dict(build())
    if case == "missing":
        del files[name]
    elif case == "no onoise_total":
        files[name] = files[name].replace("onoise_total", "onoise_spectrum")
    elif name == "run.log":
        files[name] = RUN_LOG.format(noise="3.1e-04V")
    else:
        files[name] = spoil(files[name], case)
    use_run(tmp_path, monkeypatch, files, vdd)

    # Call measure directly, then through main
    with pytest.raises(MeasurementError) as raised:
        module.measure()
    with pytest.raises(SystemExit) as stopped:
        common.main(module.measure)
    output = capsys.readouterr()
    print(f"{script}, {name} {case}: exit {stopped.value.code}, {raised.value}")
    assert stopped.value.code == 1
    assert output.out == ""
    assert output.err.startswith("measurement failed:")


def test_function_stopped_ring_fails_the_run(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, span_files(1.2, 3, ring_parked=True), 1.2)
    print("function with the ring parked: expecting exit 1")
    with pytest.raises(SystemExit) as stopped:
        common.main(function.measure)
    assert stopped.value.code == 1


@pytest.mark.filterwarnings("ignore:Mean of empty slice", "ignore:invalid value encountered")
def test_wake_clock_stopping_at_ready_fails_the_run(tmp_path, monkeypatch):
    use_run(tmp_path, monkeypatch, wake_files(1.2, stop_clock_at_ready=True), 1.2)
    print("wake with clk_int stopping at READY: expecting exit 1")
    with pytest.raises(SystemExit) as stopped:
        common.main(wake.measure)
    assert stopped.value.code == 1


# Shared steps

def test_main_prints_figures(capsys):
    common.main(lambda: {"f_ghz": 1.25, "ratio": 3})
    common.main(lambda: [("pm_deg", 45.5), ("pm_deg", 60.25)])
    lines = capsys.readouterr().out.splitlines()
    print(f"printed {lines}")
    assert lines == ["f_ghz = 1.25", "ratio = 3", "pm_deg = 45.5", "pm_deg = 60.25"]


def test_main_exits_on_measurement_error(capsys):
    def failing():
        raise MeasurementError("no rising crossing")

    with pytest.raises(SystemExit) as stopped:
        common.main(failing)
    error = capsys.readouterr().err
    print(f"exit {stopped.value.code}, stderr {error!r}")
    assert stopped.value.code == 1
    assert "no rising crossing" in error


def test_environment_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for step in (common.run_folder, common.supply, span.measure, stability.measure, jitter.measure):
        with pytest.raises(MeasurementError) as raised:
            step()
        print(f"{step.__module__}.{step.__name__}: {raised.value}")


def test_unreadable_supply_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    print("SIGNOFF_VDD=1.2V: expecting MeasurementError")
    with pytest.raises(MeasurementError):
        common.supply()


def test_crossing_and_step_helpers():
    time = grid(10 * NS)
    signal = logic(time, [2 * NS, 5 * NS, 8 * NS], 1.2)
    rise = common.first_crossing(time, signal, 0.6, "rising", after=3 * NS)
    fall = common.first_crossing(time, signal, 0.6, "falling")
    source = stepped(time, 0.55, [(4 * NS, 0.565), (7 * NS, 0.58)])
    moves = common.steps(time, source, 0.01)
    print(f"rise after 3 ns at {rise / NS:.4f} ns, first fall at {fall / NS:.4f} ns, steps at {moves / NS} ns")
    assert rise == pytest.approx(8 * NS, rel=1e-9)
    assert fall == pytest.approx(5 * NS, rel=1e-9)
    assert moves == pytest.approx([4.005 * NS, 7.005 * NS], rel=1e-9)
    with pytest.raises(MeasurementError):
        common.first_crossing(time, signal, 0.6, "rising", after=8.5 * NS)
