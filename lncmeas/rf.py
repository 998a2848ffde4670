"""Port match and noise figure."""

from collections import namedtuple

import numpy as np

from .common import MeasurementError, db_power

Worst = namedtuple("Worst", "value freq")

BOLTZMANN = 1.380649e-23
T0 = 290.0


def s11_from_voltage(v_port, v_emf):
    """Return S11 = 2 V_port / V_emf - 1 of a port driven by EMF V_emf through a resistance Z0.

    Both are complex AC voltages at the same frequencies. The formula
    needs the source resistance to equal the reference impedance Z0.
    """
    v_port = np.asarray(v_port, dtype=complex)
    v_emf = np.asarray(v_emf, dtype=complex)
    if v_port.shape != v_emf.shape:
        raise MeasurementError("port and EMF voltages differ in length")
    if np.any(v_emf == 0):
        raise MeasurementError("source EMF is zero")
    return 2.0 * v_port / v_emf - 1.0


def s11_from_impedance(impedance, z0=50.0):
    """Return S11 = (Z - Z0) / (Z + Z0)."""
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - z0) / (impedance + z0)


def s11_db(v_port, v_emf):
    """Return 20 log10 |S11| from port voltage and source EMF (see s11_from_voltage)."""
    magnitude = np.abs(s11_from_voltage(v_port, v_emf))
    if np.any(magnitude == 0):
        raise MeasurementError("S11 is exactly zero, so it has no value in dB")
    return 20.0 * np.log10(magnitude)


def worst_in_band(freq, values, low, high):
    """Return Worst(value, freq): the largest value with low <= freq <= high, and where it lies.

    Raises MeasurementError when no point lies in the band or a value in
    it is not finite. For S11 in dB the largest value is the worst.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape or freq.ndim != 1:
        raise MeasurementError("frequency and values differ in shape")
    inside = np.flatnonzero((freq >= low) & (freq <= high))
    if not inside.size:
        raise MeasurementError(f"no point between {low:.6g} and {high:.6g} Hz")
    if not np.all(np.isfinite(values[inside])):
        raise MeasurementError("a value in the band is not finite")
    worst = inside[np.argmax(values[inside])]
    return Worst(float(values[worst]), float(freq[worst]))


def thermal_noise_sq(resistance, kelvin=T0):
    """Return the open-circuit noise density 4 k T R of a resistor, in V^2/Hz."""
    return 4.0 * BOLTZMANN * float(kelvin) * float(resistance)


def nf_db(onoise_total_sq, source_noise_sq):
    """Return the noise figure 10 log10(total / source) in dB.

    onoise_total_sq is the total output noise density from .noise
    (V^2/Hz) and source_noise_sq the share of it that comes from the port
    resistor alone. The port resistor must be held at 290 K (temp=16.85 on
    the instance), because ngspice otherwise gives it the corner's
    temperature and a hot corner reads low. Raises MeasurementError when
    the source share is not positive or exceeds the total.
    """
    total, source = float(onoise_total_sq), float(source_noise_sq)
    if not (np.isfinite(total) and np.isfinite(source)) or not source > 0:
        raise MeasurementError(f"source noise {source} is not a positive number")
    if total < source:
        raise MeasurementError(f"total noise {total:.4g} is less than the source's share {source:.4g}")
    return db_power(total / source)


def noise_shares(densities):
    """Return ({device: V^2/Hz}, total V^2/Hz) from one frequency of an ngspice .noise plot.

    densities maps each vector name of the plot to its value in V/sqrt(Hz)
    at that frequency. ngspice names a device's total onoise_DEVICE or
    onoise.DEVICE and each of its generators DEVICE_PART or DEVICE.PART,
    so a name that extends another by '_' or '.' is a generator and is
    left out. The squares of the totals must add up to onoise_spectrum
    squared within 1 %, which catches a plot whose devices were misread.
    """
    if "onoise_spectrum" not in densities:
        raise MeasurementError("the noise plot has no onoise_spectrum")
    total = float(densities["onoise_spectrum"]) ** 2
    names = sorted(name for name in densities if name.startswith(("onoise_", "onoise."))
                   and name != "onoise_spectrum")
    if not names:
        raise MeasurementError("the noise plot has no device contributions (give .noise a points-per-summary)")
    prefixes = set(names)
    shares = {}
    for name in names:
        generator = any(name[:cut] in prefixes for cut in range(len(name)) if name[cut] in "_.")
        if not generator:
            shares[name[len("onoise_"):]] = float(densities[name]) ** 2
    if not np.isfinite(total) or not total > 0:
        raise MeasurementError(f"total output noise {total} is not a positive number")
    if abs(sum(shares.values()) - total) > 0.01 * total:
        raise MeasurementError(f"device shares add up to {sum(shares.values()):.4g} V^2/Hz, "
                               f"not the total {total:.4g} V^2/Hz")
    return shares, total


def dsb_nf_db(lna_excess, if_side_ratio):
    """Return the converter's DSB noise figure estimate in dB.

    lna_excess is F - 1 of the front end (balun and LNA) at the RF, and
    if_side_ratio the IF-side noise (loads, followers, bias) over the
    source's, both at the IF output with the switches parked. Commutation
    by a square wave brings each RF sideband of the source down with
    (2/pi)^2, so the two sidebands give 8/pi^2 of the parked gain. The
    front end's own noise is taken as white over the LO harmonics, so
    it comes down with the whole parked gain, and the IF side is not
    converted at all:

        F_DSB = 1 + (pi^2 / 8) (lna_excess + if_side_ratio)
    """
    lna_excess, if_side_ratio = float(lna_excess), float(if_side_ratio)
    if not (np.isfinite(lna_excess) and np.isfinite(if_side_ratio)) or lna_excess < 0 or if_side_ratio < 0:
        raise MeasurementError(f"noise ratios {lna_excess}, {if_side_ratio} are not both non-negative")
    return db_power(1.0 + np.pi ** 2 / 8.0 * (lna_excess + if_side_ratio))
