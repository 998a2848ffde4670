"""Measurements for the converter's benches."""

from .common import MeasurementError
from .linearity import Intercept, available_dbm, iip3
from .rf import Worst, dsb_nf_db, nf_db, noise_shares, s11_db, s11_from_impedance, s11_from_voltage, thermal_noise_sq, worst_in_band
from .settling import Settling, running_mean, settling_time
from .spectrum import Tone, tone
from .step import edges, overshoot, overshoot_against_reference
from .wrdata import read_wrdata

__all__ = [
    "Intercept", "MeasurementError", "Settling", "Tone", "Worst",
    "available_dbm", "edges", "iip3", "nf_db", "overshoot", "overshoot_against_reference",
    "read_wrdata", "running_mean", "s11_db", "s11_from_impedance", "s11_from_voltage",
    "settling_time", "thermal_noise_sq", "tone", "worst_in_band",
]
