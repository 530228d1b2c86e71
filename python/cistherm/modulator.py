"""Ideal discrete-time model of the charge-balancing modulator, cycle by cycle."""

import numpy as np

from .sinc2 import K1, K2


def convert(vptat, vref, cycles, k1=K1, k2=K2, offset=0.0, leak1=0.0, leak2=0.0):
    """Run one incremental conversion and return (sel, y1, y2).

    vptat is one value for the whole conversion or one value for each cycle. Cycle 0 starts from reset with sel forced to 0. In cycle k the first integrator
    adds k1*(vptat - sel*vref + offset/2) and the second adds k2 times the first's
    output of the previous cycle. The comparator reads 2*k2*y1 + y2 at the end of
    the cycle and sets the next cycle's sel. leak1 and leak2 are the shares of each
    integrator's state lost in a cycle through the OTA's finite gain.
    """
    inputs = np.broadcast_to(np.asarray(vptat, dtype=float), (cycles,))
    sel = np.zeros(cycles, dtype=np.int64)
    y1 = 0.0
    y2 = 0.0
    decision = 0
    for k in range(cycles):
        sel[k] = decision if k > 0 else 0
        y1_before = y1
        y1 = (1 - leak1) * y1 + k1 * (inputs[k] - sel[k] * vref + offset / 2)
        y2 = (1 - leak2) * y2 + k2 * y1_before
        decision = 1 if 2 * k2 * y1 + y2 > 0 else 0
    return sel, y1, y2
