"""Sinc2 decimation of the incremental modulator's bitstream."""

import numpy as np

MU_NOMINAL = 0.450
T_NOMINAL_K = 298.15
K1 = 0.25
K2 = 0.5


def double_sum(sel):
    """Return the running double sum of the applied selections, as the logic forms it."""
    bits = np.asarray(sel, dtype=np.int64)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("sel must be a non-empty sequence of bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("sel holds a value other than 0 or 1")
    return int(np.sum(np.cumsum(bits)))


def terms(cycles):
    """Return the number of terms M in the double sum of a conversion of `cycles` cycles."""
    if cycles < 1:
        raise ValueError("a conversion has at least one cycle")
    return cycles * (cycles + 1) // 2


def mu_from_data(data, cycles):
    """Return mu read from the decimator's output alone."""
    return data / terms(cycles)


def mu_with_residue(data, cycles, y1, y2, vref, k1=K1, k2=K2):
    """Return mu with the integrators' final residue added.

    y1 and y2 are the differential integrator outputs at the end of the last phi2.
    The term y2 + k2*y1 is the second integrator's state one step on, which closes
    the double sum that the decimator holds.
    """
    if vref <= 0:
        raise ValueError("vref must be positive")
    return (data + (y2 + k2 * y1) / (k1 * k2 * vref)) / terms(cycles)


def reading_c(mu, mu_nominal=MU_NOMINAL):
    """Return the untrimmed reading in degC."""
    return T_NOMINAL_K * mu / mu_nominal - 273.15
