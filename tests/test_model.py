"""Known-answer tests of the VCO model and its bench helpers."""

import numpy as np
import pytest

from cinchclock import model as vco
from cinchclock.benches import model as bench
from cinchclock.errors import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "model"

LAW = vco.ControlLaw(
    floor_a=7.6e-6, gain_a_per_v2=6.0e-4, threshold_v=0.48, smoothing_v=0.12,
    theta_per_v=1.0, clamp_a=7.7e-5, clamp_order=30.0,
)
RING = vco.Ring(node_capacitance_f=50e-15, shape=0.5, gm_coefficient=0.045)
SWING = vco.Swing(0.244, 184.0)


def test_control_law_comes_back_from_its_own_curve():
    vctrl = np.linspace(0.0, 1.2, 121)
    current = LAW.current(vctrl)
    fitted = vco.fit_control_law(vctrl, current)
    assert np.max(np.abs(fitted.current(vctrl) / current - 1)) < 2e-3
    assert fitted.floor_a == pytest.approx(LAW.floor_a, rel=0.01)
    assert fitted.floor_a + fitted.clamp_a == pytest.approx(LAW.floor_a + LAW.clamp_a, rel=0.01)


def test_control_law_rejects_garbled_transfers():
    vctrl = np.linspace(0.0, 1.2, 121)
    current = LAW.current(vctrl)
    with pytest.raises(MeasurementError):
        vco.fit_control_law(vctrl[::-1], current)
    broken = current.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        vco.fit_control_law(vctrl, broken)
    with pytest.raises(MeasurementError):
        vco.fit_control_law(vctrl[:10], current[:10])
    with pytest.raises(MeasurementError):
        vco.fit_control_law(vctrl, np.full_like(vctrl, 1e-5))


def test_ring_comes_back_from_its_own_points():
    current = np.array([8e-6, 20e-6, 38e-6, 61e-6, 84e-6])
    swing = SWING.volts(current)
    frequency_ring = 1.0 / (12 * RING.delay(current, swing))
    fitted = vco.fit_ring(current, swing, frequency_ring, RING.node_capacitance_f)
    assert fitted.shape == pytest.approx(RING.shape, rel=1e-6)
    assert fitted.gm_coefficient == pytest.approx(RING.gm_coefficient, rel=1e-6)


def test_ring_fit_rejects_missing_points():
    with pytest.raises(MeasurementError):
        vco.fit_ring([8e-6, 34e-6], [0.25, 0.25], [8e7, 2.3e8], 50e-15)
    with pytest.raises(MeasurementError):
        vco.fit_ring([8e-6, 34e-6, 60e-6], [0.25, 0.25, np.nan], [8e7, 2.3e8, 3.5e8], 50e-15)
    with pytest.raises(MeasurementError):
        vco.fit_ring([8e-6, 34e-6, 60e-6], [0.25, 0.25, 0.25], [8e7, 2.3e8, 3.5e8], 0.0)
    # a delay that falls with less current gives a negative shape factor
    with pytest.raises(MeasurementError):
        vco.fit_ring([8e-6, 34e-6, 60e-6], [0.25, 0.25, 0.25], [3.5e8, 2.3e8, 8e7], 50e-15)


def test_output_is_a_quarter_of_the_inverse_stage_delay():
    model = vco.Model(1.2, LAW, SWING, RING)
    current = LAW.current(1.0)
    assert model.frequency(1.0) == pytest.approx(1.0 / (4 * RING.delay(current, SWING.volts(current))))
    # a node capacitance twice as large halves the output
    heavier = vco.Model(1.2, LAW, SWING, vco.Ring(100e-15, 0.5, 0.045))
    assert heavier.frequency(1.0) == pytest.approx(0.5 * model.frequency(1.0))


def test_control_for_inverts_the_frequency():
    model = vco.Model(1.2, LAW, SWING, RING)
    target = 0.5 * (model.frequency(0.3) + model.frequency(1.2))
    assert model.frequency(model.control_for(target)) == pytest.approx(target, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.control_for(10 * model.frequency(1.2))


def test_pushing_follows_the_control_current():
    model = vco.Model(1.2, LAW, SWING, RING)
    target = model.frequency(0.8)
    # 1% more current at every VCTRL, with the swing held
    stronger = vco.ControlLaw(LAW.floor_a * 1.01, LAW.gain_a_per_v2 * 1.01, LAW.threshold_v, LAW.smoothing_v,
                              LAW.theta_per_v, LAW.clamp_a * 1.01, LAW.clamp_order, LAW.exponent)
    raised = model.at_supply(1.26, stronger)
    current = LAW.current(model.control_for(target))
    before = RING.delay(current, SWING.volts(current))
    after = RING.delay(1.01 * current, SWING.volts(1.01 * current))
    expected = 100 * (before / after - 1) / 0.06
    assert vco.pushing_percent_per_v(model, raised, target) == pytest.approx(expected, rel=1e-3)
    # more current runs faster, but by less than its own share
    assert 0 < expected < 100 * 0.01 / 0.06


def test_largest_error_picks_the_worst_in_either_order():
    measured = np.array([1.0e9, 0.5e9, 0.3e9])
    assert vco.largest_error_percent(measured * [1.01, 0.97, 1.02], measured) == pytest.approx(3.0)
    assert vco.largest_error_percent(measured * [0.97, 1.01, 1.02], measured) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        vco.largest_error_percent([1.0], [0.0])
    with pytest.raises(MeasurementError):
        vco.largest_error_percent([], [])


def test_duty_jitter_and_spread_known_answers():
    # 3 mV over 1 V/ns at 1 GHz: one Gm edge moves 3 ps, a half period two of them
    assert vco.duty_sigma_percent(1e9, 3e-3, 1e9) == pytest.approx(100 * 1e9 * np.sqrt(2) * 3e-12)
    assert vco.period_jitter_s(1e-3, 1e9) == pytest.approx(2e-12)
    assert vco.pelgrom_sigma(3.9e-9, 4e-6, 1e-6) == pytest.approx(1.95e-3)
    assert vco.frequency_sigma_fraction(0.5, [0.02], 0.06) == pytest.approx(0.5 * np.sqrt(4e-4 + 6e-4))
    with pytest.raises(MeasurementError):
        vco.duty_sigma_percent(1e9, 3e-3, 0.0)


def test_ring_wiring_splits_the_complement():
    netlist = (CASES / "cells.spice").read_text()
    wiring, coupling = bench.ring_wiring(netlist)
    # p1 10 fF to VSS, n1 12 fF to VSS and 1.5 fF to dump, the rest 13 to 16 fF
    assert wiring == pytest.approx((10 + 13.5 + 13 * 8 + 14 + 16) * 1e-15 / 12)
    assert coupling == pytest.approx(2 * 2e-15 / 12)


def test_ring_wiring_needs_an_extracted_core():
    netlist = (CASES / "cells.spice").read_text()
    with pytest.raises(MeasurementError):
        bench.ring_wiring(netlist.replace("Cw12 p6p vss 14e-15", ""))
    with pytest.raises(MeasurementError):
        bench.ring_wiring(netlist.replace("vco_core", "other_core"))


def test_device_sizes_and_numbers():
    netlist = (CASES / "cells.spice").read_text()
    assert bench.device(netlist, "gm_cell", "XM1") == ("nmos", pytest.approx(12e-6), pytest.approx(0.5e-6))
    assert bench.device(netlist, "gm_cell", "XMl1")[0] == "pmos"
    with pytest.raises(MeasurementError):
        bench.device(netlist, "gm_cell", "XM9")
    assert bench.spice_number("2.5u") == pytest.approx(2.5e-6)
    with pytest.raises(MeasurementError):
        bench.spice_number("2.5 u")


def test_echoed_lines_need_every_point():
    log = "\n".join(f"cell_noise {level} 6e-4" for level in (0.3, 0.5, 0.6, 0.8, 1.2))
    assert len(bench.echoed(log, "cell_noise")) == 5
    with pytest.raises(MeasurementError):
        bench.echoed("\n".join(log.splitlines()[:4]), "cell_noise")
    with pytest.raises(MeasurementError):
        bench.echoed(log.replace("6e-4", "nan(ind)", 1), "cell_noise")


def write_ring(folder, name, stop):
    """A 0.1 GHz ring of 0.4 V peak to peak, released from its park at 1 ns."""
    time = np.arange(0, stop, 20e-12)
    ring = np.where(time < 1e-9, 0.0, 0.2 * np.sin(2 * np.pi * 1e8 * (time - 1e-9)))
    lines = [" time v(xcore.p1) v(xcore.n1) i(vcell) v(rep)"]
    for row in zip(time, 1 + ring / 2, 1 - ring / 2, np.full_like(time, 2e-5), np.full_like(time, 0.95)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    (folder / f"ring_{name}").write_text("\n".join(lines) + "\n")


def test_ring_point_reads_a_known_ring(tmp_path):
    write_ring(tmp_path, "0.5", 60e-9)
    point = bench.ring_point(tmp_path, "0.5", 0.5, 1.2)
    assert point["ring_hz"] == pytest.approx(1.0e8, rel=1e-4)
    assert point["amplitude_v"] == pytest.approx(0.4, rel=1e-3)
    # a sine of 0.4 V peak to peak crosses zero at 2 pi f times 0.2 V
    assert point["slope_v_per_s"] == pytest.approx(2 * np.pi * 1e8 * 0.2, rel=1e-3)
    assert point["swing_v"] == pytest.approx(0.25)


def test_ring_point_fails_on_a_short_or_missing_record(tmp_path):
    write_ring(tmp_path, "0.6", 25e-9)
    with pytest.raises(MeasurementError):
        bench.ring_point(tmp_path, "0.6", 0.6, 1.2)
    with pytest.raises(MeasurementError):
        bench.ring_point(tmp_path, "0.7", 0.7, 1.2)


def test_ring_supply_coefficient_adds_to_the_pushing():
    ring = vco.Ring(50e-15, 0.5, 0.045, supply_coefficient_per_v=0.2, reference_supply_v=1.2)
    model = vco.Model(1.2, LAW, SWING, ring)
    raised = model.at_supply(1.26, LAW)
    target = model.frequency(0.8)
    # same vtoi and replica, so only the ring's own 20%/V remains
    assert vco.pushing_percent_per_v(model, raised, target) == pytest.approx(20.0, rel=1e-6)
    assert raised.frequency(0.8) == pytest.approx(model.frequency(0.8) * 1.012)
