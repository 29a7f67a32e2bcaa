"""Transformer-coupled tank of the Guitank core.

Equations 4.2, 4.6 and 4.7 of "Microwave and Millimeter-Wave Communication
Circuits in Silicon-Germanium BiCMOS Technologies", chapter 4, with the
lumped impedance of the same tank for the figures that the equations
approximate.
"""

import math

import numpy as np


def _check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def _check_coupling(k):
    if not (isinstance(k, (int, float)) and 0 < k < 1):
        raise ValueError(f"coupling k must lie between 0 and 1, got {k!r}")


def parallel_resistance(q_secondary, omega0, l_primary, k):
    """Equation 4.6: resistance seen at the primary, R = Qs w0 Lp k^2."""
    _check_positive(q_secondary=q_secondary, omega0=omega0, l_primary=l_primary)
    _check_coupling(k)
    return q_secondary * omega0 * l_primary * k**2


def effective_q(x, k, q_primary, q_secondary):
    """Equation 4.7, with X = Lp Cp / (Ls Cs)."""
    _check_positive(x=x, q_primary=q_primary, q_secondary=q_secondary)
    _check_coupling(k)
    return (1 + x**2 + 2 * k * x) / (x**2 / q_primary + 1 / q_secondary)


def resonances(l_primary, c_primary, l_secondary, c_secondary, k):
    """Equation 4.2: the two differential resonances (rad/s), lower first."""
    _check_positive(l_primary=l_primary, c_primary=c_primary,
                    l_secondary=l_secondary, c_secondary=c_secondary)
    _check_coupling(k)
    ratio = l_secondary * c_secondary / (l_primary * c_primary)
    root = math.sqrt(1 + ratio**2 + ratio * (4 * k**2 - 2))
    scale = 2 * l_secondary * c_secondary * (1 - k**2)
    return math.sqrt((1 + ratio - root) / scale), math.sqrt((1 + ratio + root) / scale)


def plain_tank(resistance, q, frequency):
    """Inductance and capacitance of a plain LC tank of that parallel resistance."""
    _check_positive(resistance=resistance, q=q, frequency=frequency)
    omega = 2 * math.pi * frequency
    inductance = resistance / (q * omega)
    return inductance, 1 / (omega**2 * inductance)


def coupled_tank(resistance, q_secondary, frequency, k):
    """Primary inductance and secondary capacitance of a 1:1 transformer tank."""
    _check_positive(resistance=resistance, q_secondary=q_secondary, frequency=frequency)
    _check_coupling(k)
    omega = 2 * math.pi * frequency
    inductance = resistance / (q_secondary * omega * k**2)
    return inductance, 1 / (omega**2 * inductance)


def impedance(frequency, l_primary, c_primary, l_secondary, c_secondary, k, q, q_frequency):
    """Differential impedance at the primary, and secondary over primary voltage.

    Each winding has a series loss resistance that gives quality factor q at
    q_frequency, as in the lumped transformer model of the circuit.
    """
    _check_positive(l_primary=l_primary, c_primary=c_primary, l_secondary=l_secondary,
                    c_secondary=c_secondary, q=q, q_frequency=q_frequency)
    _check_coupling(k)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_q = 2 * np.pi * q_frequency
    mutual = k * np.sqrt(l_primary * l_secondary)
    secondary_loop = omega_q * l_secondary / q + 1j * omega * l_secondary + 1 / (1j * omega * c_secondary)
    primary_branch = omega_q * l_primary / q + 1j * omega * l_primary + (omega * mutual) ** 2 / secondary_loop
    z = 1 / (1 / primary_branch + 1j * omega * c_primary)

    # secondary voltage from the primary current through the mutual inductance
    primary_current = z / primary_branch
    secondary_current = -1j * omega * mutual * primary_current / secondary_loop
    ratio = -secondary_current / (1j * omega * c_secondary) / z
    return z, ratio


def peaks(frequency, z):
    """Frequencies and magnitudes of the local maxima of |z| on a grid."""
    magnitude = np.abs(np.asarray(z))
    inner = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])
    index = np.nonzero(inner)[0] + 1
    return np.asarray(frequency)[index], magnitude[index], index
