"""cinchclock measurements."""

from cinchclock.clock import ClockFigures, PhaseSpread, Settling, clock_figures, phase_spread, settling
from cinchclock.errors import MeasurementError
from cinchclock.linearity import Linearity, linearity
from cinchclock.report import format_figure, print_figures
from cinchclock.stability import LoopFigures, phase_margin
from cinchclock.waveform import (
    Pulse,
    Runt,
    checked_trace,
    crossings,
    first_crossover,
    first_edge_after,
    first_pulse_after,
    full_swing_edges,
    high_pulses,
    last_pulse_before,
    runts,
    window_average,
)
from cinchclock.wrdata import Table, read_wrdata

__all__ = [
    "ClockFigures",
    "Linearity",
    "LoopFigures",
    "MeasurementError",
    "PhaseSpread",
    "Pulse",
    "Runt",
    "Settling",
    "Table",
    "checked_trace",
    "clock_figures",
    "crossings",
    "first_crossover",
    "first_edge_after",
    "first_pulse_after",
    "format_figure",
    "full_swing_edges",
    "high_pulses",
    "last_pulse_before",
    "linearity",
    "phase_spread",
    "phase_margin",
    "print_figures",
    "read_wrdata",
    "runts",
    "settling",
    "window_average",
]
