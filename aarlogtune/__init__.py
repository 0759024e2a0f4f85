"""Measurements and ngspice runs for the aarlogtune benches."""

from .logic import LogicLogError, LogicResult, parse_logic_log
from .measure import (FULL_SCALE_PEAK, BandPass, Intermodulation, MeasurementError, Product,
                      bandpass, dynamic_range_db, integrated_noise, intermodulation,
                      lowpass_lag, sample_at_edges)
from .rawfile import Plot, RawFile, RawFileError, read_raw
from .runner import (PROJECT_ROOT, Corner, SimulationError, log, print_figure, run_deck,
                     run_session)
from .search import CodeSearch, nearest_code

__all__ = [
    "FULL_SCALE_PEAK", "BandPass", "Intermodulation", "MeasurementError", "Product",
    "bandpass", "dynamic_range_db", "integrated_noise", "intermodulation", "lowpass_lag",
    "sample_at_edges",
    "Plot", "RawFile", "RawFileError", "read_raw",
    "PROJECT_ROOT", "Corner", "SimulationError", "log", "print_figure", "run_deck", "run_session",
    "CodeSearch", "nearest_code",
    "LogicLogError", "LogicResult", "parse_logic_log",
]
