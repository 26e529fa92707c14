import numpy as np
import pytest

from makeflat import lane, prbs, replay

WORD = lane.WORD_PERIOD


def lane_lines(path, bits, skew, change=2.7e-9, flip=None):
    """Line file in which byte k is read at instant k + 1 and changes change after instant k,
    clk100 toggles skew after each instant, and byte flip is inverted."""
    data = np.asarray(bits).reshape(-1, 8).copy()
    if flip is not None:
        data[flip] ^= 1
    events = []
    for k, byte in enumerate(data):
        instant = (k + 1) * WORD
        events.append((instant + skew, k % 2, None))
        events.append((instant + change - WORD, None, byte))
    digital = []
    clock, current = 0, np.zeros(8, dtype=int)
    for moment, level, byte in sorted(events, key=lambda event: event[0]):
        if level is not None:
            clock = level
        if byte is not None:
            current = byte
        text = "".join(str(current[7 - bit]) for bit in range(8))
        digital.append(f"{moment * 1e12:.3f} {clock} {text}")
    source = path.parent / (path.stem + "_digital.txt")
    source.write_text("\n".join(digital) + "\n")
    return replay.synthesise(source, path)


def test_words_after_reset_are_all_compared(tmp_path):
    sent = prbs.prbs7(16 * 40)
    lines = lane_lines(tmp_path / "lines.txt", sent, -90e-12)
    result = replay.replay(lines, sent, tmp_path / "replay")
    assert result["errors"] == 0
    # 39 falling clk100 edges, the first five before the first word loaded after reset
    assert result["words"] == 34


def test_flipped_byte_counts_its_bits(tmp_path):
    sent = prbs.prbs7(16 * 40)
    lines = lane_lines(tmp_path / "lines.txt", sent, -90e-12, flip=20)
    result = replay.replay(lines, sent, tmp_path / "replay")
    assert result["errors"] == 8


# clk100 rises at the instant of byte 15 and falls at that of byte 16
@pytest.mark.parametrize("opening_byte, first_byte", [(15, 16), (16, 16)])
@pytest.mark.parametrize("skew", [-300e-12, 300e-12])
def test_replay_starts_inside_the_window(tmp_path, skew, opening_byte, first_byte):
    sent = prbs.prbs7(16 * 40)
    lines = lane_lines(tmp_path / "lines.txt", sent, skew)
    opening = (opening_byte + 1) * WORD
    result = replay.replay(lines, sent, tmp_path / "replay", start=lane.replay_start(opening))
    assert result["errors"] == 0
    assert result["offset"] % 127 == 8 * first_byte % 127
