"""Behavioural model of the cinchclock VCO.

The ring runs at one third of the output, and each of its twelve transitions
takes one stage delay, so

    f_out = 3 / (12 t_d)

The stage delay has a large-signal part, the time the tail current I_cont
takes to move the node capacitance C_node through the swing V_sw, times a
shape factor kappa, and a small-signal part, C_node over the pair's
transconductance, which grows as the root of the current:

    t_d = C_node (kappa V_sw / I_cont + 1 / (G sqrt(I_cont)))

The replica holds its own swing at a higher supply, but the ring's loads see
more gate drive there, because the replica OTA's gain is finite, and the
ring's drains sit higher. Beyond what its larger current gives, the ring
runs faster by s_ring per volt of supply:

    f_out(VDD) = f_out(VDD_0) (1 + s_ring (VDD - VDD_0))

The vtoi sets I_cont from VCTRL. Its control device follows a power law near
the square law, with mobility reduction, smoothed through threshold, over the
IREF floor, and the clamp limits the control current softly:

    v_ov   = s ln(1 + exp((VCTRL - V_T) / s))
    I_ctrl = k v_ov^alpha / (1 + theta v_ov)
    I_cont = I_floor + (I_ctrl^-m + I_clamp^-m)^(-1/m)

The replica loop holds its swing nearly constant, V_sw = V_sw0 + r_sw I_cont.

Every parameter comes from block simulations at one corner (see
cinchclock.benches.model), never from the whole macro, which only checks the
result.

Further figures follow from the same parameters:
- gain K = d f_out / d VCTRL, and the linearity of f_out over the middle of the
  span;
- supply pushing from the vtoi's transfer at 5% more supply and from s_ring,
  with the swing, kappa, C_node and G held;
- duty error: a limiting Gm cell switches where its input crosses its own
  offset, so each output edge moves by V_os / S_tap, where S_tap is the slope
  of the differential ring tap at its crossing. A half period spans two Gm
  cells, so sigma_duty = f_out sqrt(2) sigma_os / S_tap, with
  sigma_os = sqrt(2) A_VT / sqrt(W L) of the Gm input pair. The clock gate and
  buffer add a fixed skew, duty_skew = f_out (t_rise - t_fall);
- frequency spread over mismatch: I_cont moves with the threshold mismatch of
  the VCTRL device and the VBN diode, common to all cells, and of each ring
  tail, of which the ring averages six:
      (sigma_f / f)^2 = (d ln f / d ln I)^2 ((g_c sigma_c)^2 + (g_t sigma_d)^2
                        + (g_t sigma_t)^2 / 6)
  with g = d ln I / d V_GS of each device, each term taken together with the
  device's current-factor mismatch. The vtoi mirrors and the replica are left
  out;
- period jitter: each output period spans four ring transitions, each adding
  the cell's integrated output noise v_n over the ring's slope,
      sigma_T = sqrt(4) v_n / S_ring
  This is an estimate from .noise of one delay cell, since ngspice has no
  periodic noise analysis. It covers the ring only.
"""

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from cinchclock.errors import MeasurementError
from cinchclock.linearity import linearity

RING_STAGES = 6
OUTPUT_RATIO = 3
TRANSITIONS_PER_PERIOD = 4
CONTROL_LOW = 0.3


@dataclass(frozen=True)
class ControlLaw:
    """VCTRL to I_cont of the vtoi."""

    floor_a: float  # I_floor, A
    gain_a_per_v2: float  # k, A/V^alpha
    threshold_v: float  # V_T, V
    smoothing_v: float  # s, V
    theta_per_v: float  # theta, 1/V
    clamp_a: float  # I_clamp, A
    clamp_order: float  # m
    exponent: float = 2.0  # alpha

    def current(self, vctrl):
        """I_cont in A."""
        vctrl = np.asarray(vctrl, dtype=float)
        overdrive = self.smoothing_v * np.logaddexp(0.0, (vctrl - self.threshold_v) / self.smoothing_v)
        overdrive = np.maximum(overdrive, 1e-12)
        control = self.gain_a_per_v2 * overdrive**self.exponent / (1.0 + self.theta_per_v * overdrive)
        control = np.maximum(control, 1e-15)

        # Take the soft minimum in logarithms, since the powers overflow
        order = self.clamp_order
        limited = np.exp(-np.logaddexp(-order * np.log(control), -order * np.log(self.clamp_a)) / order)
        return self.floor_a + limited


@dataclass(frozen=True)
class Swing:
    """Replica swing against I_cont."""

    swing_v: float  # V_sw0, V
    slope_v_per_a: float  # r_sw, V/A

    def volts(self, current):
        return self.swing_v + self.slope_v_per_a * np.asarray(current, dtype=float)


@dataclass(frozen=True)
class Ring:
    """Stage delay against I_cont."""

    node_capacitance_f: float  # C_node, F
    shape: float  # kappa
    gm_coefficient: float  # G, A^0.5/V
    supply_coefficient_per_v: float = 0.0  # s_ring, 1/V
    reference_supply_v: float = 0.0  # VDD_0, V

    def delay(self, current, swing_v):
        current = np.asarray(current, dtype=float)
        return self.node_capacitance_f * (
            self.shape * swing_v / current + 1.0 / (self.gm_coefficient * np.sqrt(current))
        )


@dataclass(frozen=True)
class Model:
    """The whole VCO at one corner and supply."""

    supply_v: float
    law: ControlLaw
    swing: Swing
    ring: Ring

    def frequency(self, vctrl):
        """f_out in Hz."""
        current = self.law.current(vctrl)
        delay = self.ring.delay(current, self.swing.volts(current))
        supply = 1.0 + self.ring.supply_coefficient_per_v * (self.supply_v - self.ring.reference_supply_v)
        return supply * OUTPUT_RATIO / (2 * RING_STAGES * delay)

    def gain(self, vctrl, step: float = 1e-3):
        """K in Hz/V."""
        vctrl = np.asarray(vctrl, dtype=float)
        return (self.frequency(vctrl + step) - self.frequency(vctrl - step)) / (2 * step)

    def control_for(self, frequency_hz: float) -> float:
        """VCTRL that gives frequency_hz, by bisection over 0.3 V to VDD."""
        low, high = CONTROL_LOW, self.supply_v
        if not self.frequency(low) <= frequency_hz <= self.frequency(high):
            raise MeasurementError(
                f"{frequency_hz / 1e9:.3f} GHz lies outside the model's range "
                f"{self.frequency(low) / 1e9:.3f} to {self.frequency(high) / 1e9:.3f} GHz"
            )
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < frequency_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def linearity_percent(self, points: int = 400) -> float:
        """Deviation from the best-fit line over the middle 80% of the span."""
        vctrl = np.linspace(CONTROL_LOW, self.supply_v, points)
        frequency = self.frequency(vctrl)
        rising = np.concatenate([[True], np.diff(frequency) > 0])
        return linearity(vctrl[rising], frequency[rising]).deviation_percent

    def parameters(self) -> dict:
        return {"supply_v": self.supply_v, **asdict(self.law), **asdict(self.swing), **asdict(self.ring)}

    def at_supply(self, supply_v: float, law: ControlLaw) -> "Model":
        """The same ring and swing with the vtoi transfer of another supply."""
        return Model(supply_v, law, self.swing, self.ring)


def _checked(name: str, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    size = arrays[0].size
    for array in arrays:
        if array.ndim != 1 or array.size != size:
            raise MeasurementError(f"{name}: the columns are not 1-D and of equal length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: a value is not finite")
    return arrays


def fit_control_law(vctrl, current) -> ControlLaw:
    """Fit the vtoi law to a DC transfer, in relative error."""
    vctrl, current = _checked("vtoi transfer", vctrl, current)
    if vctrl.size < 20:
        raise MeasurementError(f"vtoi transfer: {vctrl.size} points, at least 20 needed")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("vtoi transfer: VCTRL does not increase")
    if np.any(current <= 0):
        raise MeasurementError("vtoi transfer: I_cont is not positive")

    # Start from the ends of the curve
    floor, top = float(current[0]), float(current[-1])
    if top < 2 * floor:
        raise MeasurementError("vtoi transfer: I_cont does not rise above twice its floor")
    half = vctrl[np.argmax(current > floor + 0.5 * (top - floor))]
    start = [np.log(floor), np.log(top / 0.1), half - 0.25, np.log(0.04), 0.5, np.log(top - floor), np.log(6.0), 0.0]

    # Keep the exponent between 1 and 3, where the powers stay finite
    def law(p):
        exponent = 2.0 + np.tanh(p[7])
        return ControlLaw(np.exp(p[0]), np.exp(p[1]), p[2], np.exp(p[3]), abs(p[4]), np.exp(p[5]), np.exp(p[6]), exponent)

    def residual(p):
        return np.log(law(p).current(vctrl) / current)

    result = least_squares(residual, start, method="lm", max_nfev=8000)
    if not result.success:
        raise MeasurementError(f"vtoi transfer: the fit did not converge ({result.message})")
    return law(result.x)


def fit_swing(current, swing) -> Swing:
    current, swing = _checked("replica swing", current, swing)
    if current.size < 2:
        raise MeasurementError("replica swing: fewer than two points")
    slope, offset = np.polyfit(current, swing, 1)
    return Swing(float(offset), float(slope))


def fit_ring(current, swing, frequency_ring, node_capacitance_f: float, supply_v: float = 0.0) -> Ring:
    """Fit kappa and G to ring points, with t_d = 1 / (12 f_ring)."""
    current, swing, frequency_ring = _checked("ring points", current, swing, frequency_ring)
    if current.size < 3:
        raise MeasurementError(f"ring points: {current.size}, at least three needed")
    if not node_capacitance_f > 0:
        raise MeasurementError("node capacitance is not positive")
    if np.any(frequency_ring <= 0) or np.any(current <= 0) or np.any(swing <= 0):
        raise MeasurementError("ring points: a current, swing or frequency is not positive")
    delay = 1.0 / (2 * RING_STAGES * frequency_ring)

    # Least squares in relative delay on the two parts
    parts = node_capacitance_f * np.column_stack([swing / current, 1.0 / np.sqrt(current)])
    (shape, inverse_gm), *_ = np.linalg.lstsq(parts / delay[:, None], np.ones_like(delay), rcond=None)
    if not (shape > 0 and inverse_gm > 0):
        raise MeasurementError(f"ring points give kappa {shape:.3g} and 1/G {inverse_gm:.3g}, not both positive")
    return Ring(node_capacitance_f, float(shape), float(1.0 / inverse_gm), 0.0, supply_v)


def pushing_percent_per_v(model: Model, raised: Model, frequency_hz: float = 1.0e9) -> float:
    """Output change per volt of VDD at the VCTRL that gives frequency_hz."""
    vctrl = model.control_for(frequency_hz)
    change = raised.frequency(vctrl) / model.frequency(vctrl) - 1.0
    return 100.0 * change / (raised.supply_v - model.supply_v)


def pelgrom_sigma(coefficient: float, width_m: float, length_m: float) -> float:
    """Threshold mismatch sigma of one device, V, from A_VT in V m."""
    if not (width_m > 0 and length_m > 0):
        raise MeasurementError("a device size is not positive")
    return coefficient / np.sqrt(width_m * length_m)


def duty_sigma_percent(frequency_hz: float, offset_sigma_v: float, tap_slope_v_per_s: float) -> float:
    """Sigma of one output cycle's duty from the offsets of the two Gm cells that set it."""
    if not tap_slope_v_per_s > 0:
        raise MeasurementError("the ring tap slope is not positive")
    return 100.0 * frequency_hz * np.sqrt(2.0) * offset_sigma_v / tap_slope_v_per_s


def frequency_sigma_fraction(
    current_exponent: float, common_terms, tail_term: float, stages: int = RING_STAGES
) -> float:
    """sigma_f / f from current mismatch terms, each g sigma_VT in relative current."""
    common = float(np.sum(np.square(common_terms)))
    return abs(current_exponent) * float(np.sqrt(common + tail_term**2 / stages))


def period_jitter_s(noise_v: float, ring_slope_v_per_s: float) -> float:
    """Period jitter, an estimate from .noise of one delay cell."""
    if not (noise_v > 0 and ring_slope_v_per_s > 0):
        raise MeasurementError("noise or ring slope is not positive")
    return np.sqrt(TRANSITIONS_PER_PERIOD) * noise_v / ring_slope_v_per_s


def largest_error_percent(model_hz, measured_hz) -> float:
    """Largest frequency error of the model against the transistors, in percent."""
    model_hz, measured_hz = _checked("comparison", model_hz, measured_hz)
    if model_hz.size == 0:
        raise MeasurementError("comparison: no points")
    if np.any(measured_hz <= 0):
        raise MeasurementError("comparison: a measured frequency is not positive")
    return float(np.max(np.abs(model_hz / measured_hz - 1.0)) * 100.0)
