# ==============================================================================
# __init__.py  Measurements on cachet-track simulation results
# ==============================================================================

from .checks import MeasureError
from .feedthrough import feedthrough_db, tone_amplitude
from .held import edge_times, held_samples, hold_windows
from .linearity import static_hd3_dbc
from .noise import (cmim_coefficients, hold_capacitance, integrated_rms, ktc_input_rms, spice_number,
                    total_input_noise_uvrms)
from .runlog import echoed_value
from .spectrum import coherent_spectrum, sfdr_db, tone_bin
from .step import settling_error_pct
from .stimulus import applied_error_pct, check_applied
from .trim import TrimResult, search_gain_code, search_offset_code
from .vce import DeviceExtremes, Extreme, TerminalExtreme, device_extremes, largest_terminal_voltage
from .wrdata import read_wrdata, require

__all__ = [
    "DeviceExtremes",
    "Extreme",
    "MeasureError",
    "TerminalExtreme",
    "TrimResult",
    "applied_error_pct",
    "cmim_coefficients",
    "check_applied",
    "coherent_spectrum",
    "device_extremes",
    "feedthrough_db",
    "echoed_value",
    "edge_times",
    "held_samples",
    "hold_capacitance",
    "hold_windows",
    "integrated_rms",
    "ktc_input_rms",
    "largest_terminal_voltage",
    "read_wrdata",
    "require",
    "search_gain_code",
    "search_offset_code",
    "settling_error_pct",
    "spice_number",
    "sfdr_db",
    "static_hd3_dbc",
    "tone_amplitude",
    "tone_bin",
    "total_input_noise_uvrms",
]
