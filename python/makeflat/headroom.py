"""Headroom of the error slicers' level DAC over the main cursor."""

import math

import numpy as np

LEVEL_CODES = 128

# a threshold or cursor above this many volts can only be a figure in millivolts
LARGEST_VOLTS = 2.0


class HeadroomError(ValueError):
    pass


def level_headroom(level_table_volts, h0_volts):
    """Level DAC full scale (code 127 less code 0) over the main cursor h0, both in volts."""
    if level_table_volts is None:
        raise HeadroomError("no level table")
    try:
        table = np.asarray(level_table_volts, dtype=float)
        h0 = float(h0_volts)
    except (TypeError, ValueError):
        raise HeadroomError("the level table and h0 must be numbers") from None
    if table.shape != (LEVEL_CODES,):
        raise HeadroomError(f"the level table holds {table.size} values, {LEVEL_CODES} needed")
    if not np.all(np.isfinite(table)):
        raise HeadroomError("the level table holds a value that is not finite")
    if not math.isfinite(h0) or h0 <= 0:
        raise HeadroomError(f"h0 must be positive, got {h0_volts}")
    if np.max(np.abs(table)) > LARGEST_VOLTS or h0 > LARGEST_VOLTS:
        raise HeadroomError("a level or h0 above 2 V is not in volts")

    steps = np.diff(table)
    if np.any(steps <= 0):
        code = int(np.flatnonzero(steps <= 0)[0])
        raise HeadroomError(f"the level table does not rise from code {code} to {code + 1}")
    return float((table[-1] - table[0]) / h0)
