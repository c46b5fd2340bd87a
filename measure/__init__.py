"""Measurements on ngspice results: raw-file reader, frequency response and spectra."""

from .raw import RawError, Plot, read_raw
from .response import MeasureError, worst, f3db, passband_deviation, least_rejection, gain_at
from .spectrum import tone_amplitudes, thd

__all__ = [
    "RawError", "Plot", "read_raw",
    "MeasureError", "worst", "f3db", "passband_deviation", "least_rejection", "gain_at",
    "tone_amplitudes", "thd",
]
