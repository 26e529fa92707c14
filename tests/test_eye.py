import numpy as np
import pytest

from makeflat import eye, spiceio

UI = 625e-12


def nrz(bits, high, low, isi):
    """Waveform at 32 points a UI whose samples at mid-UI are level + isi * previous symbol."""
    symbols = 2 * np.asarray(bits) - 1
    level = np.where(symbols > 0, high, low) + isi * np.concatenate([[0], symbols[:-1]])
    time = np.arange(len(bits) * 32) * UI / 32
    held = np.repeat(level, 32)
    # a ramp between bits keeps the mid-UI samples exact
    return time, np.convolve(held, np.ones(8) / 8, mode="same")


def test_inner_eye_of_known_levels():
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0] * 4)
    time, value = nrz(bits, 0.100, -0.080, 0.020)
    instants = (np.arange(1, len(bits) - 1) + 0.5) * UI
    samples = eye.sample(time, value, instants)
    labels = bits[1:-1]
    # worst one: 100 mV after a zero (-20 mV), worst zero: -80 mV after a one (+20 mV)
    assert eye.inner_eye(samples, labels) == pytest.approx(0.080 - (-0.060), abs=1e-6)


def test_swapped_labels_close_the_eye():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0] * 4)
    time, value = nrz(bits, 0.1, -0.1, 0.0)
    instants = (np.arange(len(bits)) + 0.5) * UI
    samples = eye.sample(time, value, instants)
    assert eye.inner_eye(samples, bits) == pytest.approx(0.2, abs=1e-6)
    assert eye.inner_eye(samples, 1 - bits) == pytest.approx(-0.2, abs=1e-6)


def test_worst_half_either_order():
    labels = np.array([1, 0, 1, 0])
    wide = (np.array([0.10, -0.10, 0.12, -0.11]), labels)
    narrow = (np.array([0.03, -0.02, 0.05, -0.04]), labels)
    assert eye.worst_eye([wide, narrow])[0] == pytest.approx(0.05)
    assert eye.worst_eye([narrow, wide])[0] == pytest.approx(0.05)
    assert eye.worst_eye([wide, narrow])[1] == pytest.approx([0.20, 0.05])


def test_eye_needs_both_levels():
    with pytest.raises(ValueError):
        eye.inner_eye([0.1, 0.2], [1, 1])


def test_crossings_rising_and_falling():
    time = np.linspace(0, 3.5e-9, 3501)
    value = np.sin(2 * np.pi * 0.5e9 * time)
    rising = eye.crossings(time, value, 0.0)
    falling = eye.crossings(time, value, 0.0, rising=False)
    assert rising == pytest.approx([2e-9], abs=1e-13)
    assert falling == pytest.approx([1e-9, 3e-9], abs=1e-13)


def test_sample_outside_waveform_fails():
    with pytest.raises(ValueError):
        eye.sample([0, 1e-9], [0, 1], [2e-9])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spiceio.RawFileError):
        spiceio.read_raw(tmp_path / "absent.raw")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\x00" * 40)
    with pytest.raises(spiceio.RawFileError):
        spiceio.read_raw(path)
    path.write_text("not a raw file at all\n")
    with pytest.raises(spiceio.RawFileError):
        spiceio.read_raw(path)


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    path = tmp_path / "good.raw"
    header = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.column_stack([time, value]).astype("<f8").tobytes())
    waves = spiceio.read_raw(path)
    assert waves["time"] == pytest.approx(time)
    assert waves["v(a)"] == pytest.approx(value)
