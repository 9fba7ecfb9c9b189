"""Measurements on ngspice results for the NICAF benches."""
from .checks import MeasureError
from .figures import print_figure, span_within, worst
from .fit import cross_fit, even_fit
from .netlist import net_capacitance, spice_number, subcircuits
from .noise import integrate_noise_vrms
from .response import (attenuation_db, biquad_pole, butterworth_db, cutoff_hz, dc_gain_db, gain_at_db,
                       passband_error_db, phase_margin_deg)
from .waveform import (harmonic_dbc, intercept_dbv, intermod_dbc, line_amplitudes, settle_error_pct,
                       settle_time, two_tone_spectrum)
from .wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "read_wrdata",
    "cutoff_hz",
    "gain_at_db",
    "dc_gain_db",
    "attenuation_db",
    "butterworth_db",
    "passband_error_db",
    "harmonic_dbc",
    "intermod_dbc",
    "two_tone_spectrum",
    "line_amplitudes",
    "intercept_dbv",
    "settle_error_pct",
    "settle_time",
    "phase_margin_deg",
    "biquad_pole",
    "integrate_noise_vrms",
    "net_capacitance",
    "spice_number",
    "subcircuits",
    "cross_fit",
    "even_fit",
    "worst",
    "span_within",
    "print_figure",
]
