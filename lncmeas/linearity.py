"""Two-tone intercept."""

from collections import namedtuple

import numpy as np

from .common import MeasurementError

Intercept = namedtuple("Intercept", "iip3_dbm iip3_high_dbm slope")

SLOPE_RANGE = (2.5, 3.5)
MINIMUM_STEP_DB = 1.0


def iip3(powers_dbm, fundamental_dbm, im3_dbm):
    """Return Intercept(iip3_dbm, iip3_high_dbm, slope) from two input levels.

    Each argument holds two values, one for each level, in the same order.
    powers_dbm is the input power of one tone, and fundamental_dbm and
    im3_dbm are the output levels of a fundamental and of a third-order
    product, in any one dB unit, because only their difference is used.

        slope = (IM3_high - IM3_low) / (P_high - P_low)
        IIP3 = P + (P_fund - P_im3) / 2

    iip3_dbm is taken at the lower level, where compression disturbs it
    least, and iip3_high_dbm at the higher level for comparison. Raises
    MeasurementError unless the slope lies between 2.5 and 3.5, which shows
    that both products are third order and above the numerical floor, or
    when the levels are less than 1 dB apart.
    """
    levels = [np.asarray(values, dtype=float) for values in (powers_dbm, fundamental_dbm, im3_dbm)]
    if any(values.shape != (2,) for values in levels):
        raise MeasurementError("iip3 takes exactly two levels")
    if not all(np.all(np.isfinite(values)) for values in levels):
        raise MeasurementError("a level is not finite")

    # lower level first
    order = np.argsort(levels[0])
    power, fundamental, im3 = (values[order] for values in levels)
    step = power[1] - power[0]
    if step < MINIMUM_STEP_DB:
        raise MeasurementError(f"input levels are {step:.3g} dB apart, too close for a slope")

    # third-order slope
    slope = (im3[1] - im3[0]) / step
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise MeasurementError(f"IM3 slope {slope:.3f} dB/dB lies outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}")

    intercepts = power + (fundamental - im3) / 2.0
    return Intercept(float(intercepts[0]), float(intercepts[1]), float(slope))


def available_dbm(emf_amplitude, resistance=50.0):
    """Return the available power in dBm of a sine of peak EMF emf_amplitude behind resistance."""
    power = float(emf_amplitude) ** 2 / (8.0 * float(resistance))
    if not power > 0:
        raise MeasurementError("source amplitude is zero")
    return 10.0 * np.log10(power / 1e-3)
