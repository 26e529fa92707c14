"""PRBS generators and the alignment of a received stream with the sent one."""

import numpy as np

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    """Fibonacci LFSR for x^7 + x^6 + 1 or x^15 + x^14 + 1, returning the feedback bits."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial")
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("an all-zero seed never leaves zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def align(received, sent):
    """Best global offset and polarity of received against sent.

    received[i] is compared with sent[i + offset] for every offset that keeps the whole
    stream inside sent. Returns (offset, inverted, errors) of the alignment with the fewest
    errors over both polarities.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    length = len(received)
    if length == 0 or len(sent) < length:
        raise ValueError(f"cannot align {length} received bits against {len(sent)} sent")
    best = None
    for offset in range(len(sent) - length + 1):
        mismatches = int(np.count_nonzero(received != sent[offset:offset + length]))
        for inverted, errors in ((False, mismatches), (True, length - mismatches)):
            if best is None or errors < best[2]:
                best = (offset, inverted, errors)
    return best
