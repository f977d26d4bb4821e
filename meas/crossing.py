"""Level crossings of a sampled waveform"""

import numpy as np


def crossings(time, signal, level, rising_only=False):
    """Times at which signal crosses level, interpolated between samples.

    level may be a number or an array on the same time points.
    """
    level = np.broadcast_to(np.asarray(level, dtype=float), np.shape(signal))
    above = signal > level
    if rising_only:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0 = signal[index] - level[index]
    v1 = signal[index + 1] - level[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)
