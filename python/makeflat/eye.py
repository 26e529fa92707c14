"""Crossings, sampling and the inner vertical eye of a differential waveform."""

import numpy as np


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def inner_eye(values, labels):
    """Lowest sample of the ones less the highest sample of the zeros (negative when closed)."""
    values = np.asarray(values, dtype=float)
    labels = np.asarray(labels).astype(bool)
    if len(values) != len(labels):
        raise ValueError("one label is needed for each sample")
    if not labels.any() or labels.all():
        raise ValueError("the eye needs both ones and zeros")
    return float(values[labels].min() - values[~labels].max())


def worst_eye(halves):
    """Inner eye of each (values, labels) pair and the smallest of them."""
    eyes = [inner_eye(values, labels) for values, labels in halves]
    return min(eyes), eyes
