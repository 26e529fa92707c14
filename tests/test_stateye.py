import itertools
import math

import numpy as np
import pytest
from scipy.integrate import trapezoid
from scipy.optimize import brentq
from scipy.stats import norm

from makeflat import stateye

UI = stateye.UI
JITTER = 8e-12
TOLERANCE_UI = 0.002


# test pulses

def raised_cosine(time_ui, amplitude=0.2, centre=3.0, half_width=0.45):
    """A pulse shorter than one UI, so no phase of it carries ISI."""
    x = (np.asarray(time_ui, dtype=float) - centre) / half_width
    return np.where(np.abs(x) < 1, amplitude * np.cos(np.pi * x / 2) ** 2, 0.0)


def sampled(shape, length_ui=8, samples_per_ui=stateye.SAMPLES_PER_UI):
    return shape(np.arange(length_ui * samples_per_ui) / samples_per_ui)


def direct_margin(shape, noise_rms, offset=stateye.OFFSET, jitter=JITTER, centre=3.0, half_width=0.45):
    """Margin of an ISI-free pulse by direct integration over the jitter, independent of stateye."""
    def static(time_ui):
        level = shape(time_ui)
        return 0.5 * (norm.sf((level - offset) / noise_rms) + norm.sf((level + offset) / noise_rms))

    spread = np.linspace(-9, 9, 8001)

    def excess(time_ui):
        rate = trapezoid(static(time_ui + spread * jitter / UI) * norm.pdf(spread), spread)
        return math.log10(max(rate, 1e-300)) + 12

    return (brentq(excess, centre, centre + half_width) - brentq(excess, centre - half_width, centre))


# noise

def test_single_pole_noise_known_answer():
    gain, pole = 0.8, 2e9
    noise = stateye.noise_at_slicer(lambda f: gain / np.abs(1 + 1j * f / pole), pole / 1e4, pole * 1e4)
    assert noise.rms == pytest.approx(2e-3 * gain, rel=0.01)
    assert noise.bandwidth == pytest.approx(pole * math.pi / 2, rel=0.01)
    assert noise.peak_gain == pytest.approx(gain, rel=1e-6)


def test_two_pole_noise_bandwidth():
    pole = 1e9
    noise = stateye.noise_at_slicer(lambda f: 1 / np.abs(1 + 1j * f / pole) ** 2, pole / 1e4, pole * 1e4)
    assert noise.bandwidth == pytest.approx(pole * math.pi / 4, rel=0.01)


def test_noise_band_that_ends_too_early_fails():
    with pytest.raises(stateye.StatEyeError, match="rolled off"):
        stateye.noise_at_slicer(lambda f: 1 / np.abs(1 + 1j * f / 1e9), 1e5, 2e9)


def front_end():
    ctle = np.tile([-0.5, 300e6, 1.2e9, 5e9], (stateye.CODES, 1))
    ctle[0] = [-0.5, 2e9, 2e9, 5e9]
    return stateye.FrontEnd(ctle, (2.0, 2.5e9, 0.4), (1.2, 3e9, 0.5))


def test_front_end_noise_is_input_noise_times_peak_gain():
    frequency = np.logspace(6, 11, 200001)
    jf = 1j * frequency
    direct = np.abs(-0.5 * (1 + jf / 300e6) / ((1 + jf / 1.2e9) * (1 + jf / 5e9))
                    * 2.0 / (1 + jf / 2.5e9) * 1.2 / (1 + jf / 3e9)).max()
    noise = front_end().noise(3)
    assert direct > 1.5 * 0.5 * 2.0 * 1.2
    assert noise.peak_gain == pytest.approx(direct, rel=1e-4)
    assert noise.rms == pytest.approx(2e-3 * direct, rel=0.01)
    flat = front_end().noise(0)
    assert flat.peak_gain == pytest.approx(1.2, rel=1e-4)


# eye

def test_rectangular_eye_margin_is_set_by_jitter():
    samples = 256
    width = 0.75
    pulse = np.zeros(8 * samples)
    pulse[2 * samples:2 * samples + int(width * samples)] = 0.3
    eye = stateye.statistical_eye(pulse, 0.0, samples_per_ui=samples, points_per_ui=samples)
    # outside the eye half the bits err, so each edge sits where Q(x / jitter) = 2e-12
    expected = width - 2 * JITTER * norm.isf(2e-12) / UI
    assert expected == pytest.approx(0.5725, abs=1e-4)
    assert eye.margin_ui == pytest.approx(expected, abs=TOLERANCE_UI)
    assert eye.best_phase_ui == pytest.approx(2 + width / 2, abs=2 / samples)
    assert eye.eye_height == pytest.approx(0.6, abs=1e-5)
    doubled = stateye.statistical_eye(pulse, 0.0, jitter_rms=2 * JITTER, samples_per_ui=samples,
                                      points_per_ui=samples)
    assert doubled.margin_ui == pytest.approx(width - 4 * JITTER * norm.isf(2e-12) / UI, abs=TOLERANCE_UI)


def test_noisy_eye_matches_direct_integration_and_tells_a_factor_of_two():
    noise = front_end().noise(3).rms
    pulse = sampled(raised_cosine)
    reference = direct_margin(raised_cosine, noise)
    assert 0.3 < reference < 0.6
    assert stateye.statistical_eye(pulse, noise).margin_ui == pytest.approx(reference, abs=TOLERANCE_UI)
    for wrong in (noise / 2, noise * 2):
        assert abs(stateye.statistical_eye(pulse, wrong).margin_ui - reference) > 10 * TOLERANCE_UI


def test_isi_grid_matches_enumeration_near_1e_12():
    cursors = np.random.default_rng(7).uniform(-0.04, 0.04, 10)
    exact = np.array([np.dot(signs, cursors) for signs in itertools.product((1, -1), repeat=10)])
    weights = np.full(exact.size, 1 / exact.size)
    main, noise = 0.3, 3e-3

    def exact_rate(threshold):
        return stateye.error_rate(main, exact, weights, noise, threshold)

    threshold = brentq(lambda u: math.log10(exact_rate(u)) + 12, 0.0, main)
    values, probabilities = stateye.isi_distribution(cursors)
    assert probabilities.sum() == pytest.approx(1.0, abs=1e-12)
    grid = stateye.error_rate(main, values, probabilities, noise, threshold)
    assert grid == pytest.approx(1e-12, rel=0.1)


@pytest.mark.parametrize("baseline, worse", [(5e-3, -12e-3), (-5e-3, 12e-3)])
def test_worse_offset_is_kept_in_either_order(baseline, worse):
    pulse = sampled(raised_cosine)
    noise = 3e-3
    alone = {offset: stateye.statistical_eye(pulse, noise, offsets=(offset,), baseline=baseline).margin_ui
             for offset in (12e-3, -12e-3)}
    assert alone[worse] < alone[-worse] - 10 * TOLERANCE_UI
    for order in ((12e-3, -12e-3), (-12e-3, 12e-3)):
        eye = stateye.statistical_eye(pulse, noise, offsets=order, baseline=baseline)
        assert eye.margin_ui == pytest.approx(alone[worse], abs=1e-9)
        assert eye.worst_offset == worse


def test_offset_sign_alone_does_not_matter_without_a_baseline():
    pulse = sampled(raised_cosine)
    plus = stateye.statistical_eye(pulse, 3e-3, offsets=(12e-3,))
    minus = stateye.statistical_eye(pulse, 3e-3, offsets=(-12e-3,))
    assert plus.margin_ui == pytest.approx(minus.margin_ui, abs=1e-9)


def test_tap_of_the_wrong_sign_shrinks_the_margin():
    post = 0.05

    def shape(time_ui):
        flat = np.clip((time_ui - 3.4) / 0.2, 0, 1) * np.clip((4.6 - time_ui) / 0.2, 0, 1)
        return raised_cosine(time_ui) + post * flat

    pulse = sampled(shape)
    margins = [stateye.statistical_eye(pulse, 3e-3, tap=tap).margin_ui for tap in (post, 0.0, -post)]
    assert margins[0] > margins[1] + 0.02 > margins[2] + 0.04


def test_closed_eye_has_no_margin():
    eye = stateye.statistical_eye(sampled(raised_cosine), 0.05)
    assert eye.margin_ui == 0.0
    assert eye.eye_height == 0.0


def test_bad_eye_inputs_fail():
    pulse = sampled(raised_cosine)
    with pytest.raises(stateye.StatEyeError, match="positive main cursor"):
        stateye.statistical_eye(-pulse, 1e-3)
    with pytest.raises(stateye.StatEyeError, match="64 phases"):
        stateye.statistical_eye(pulse, 1e-3, points_per_ui=32)
    with pytest.raises(stateye.StatEyeError, match="finite"):
        stateye.statistical_eye(np.where(pulse > 0.1, np.nan, pulse), 1e-3)


# files

GARBLED_ROW = "1.0e-10 0.1 abc"


def write_pulses(path, header=True, step=UI / 16, garble=None):
    time = np.arange(8 * 16) * step
    lines = ["# summer output for a +1 bit"]
    if header:
        lines.append("time code2 code5")
    for index, moment in enumerate(time):
        lines.append(f"{moment:.6e} {raised_cosine(moment / UI):.6e} {raised_cosine(moment / UI, 0.25):.6e}")
    if garble is not None:
        lines[garble] = GARBLED_ROW
    path.write_text("\n".join(lines) + "\n")
    return path


def write_parameters(path, drop=None, ctle_numbers=None):
    rows = [[1.0, 2e9, 2e9, 5e9]] + [[1.0, 300e6, 1.2e9, 5e9]] * 7
    numbers = ctle_numbers or [8] + [value for row in rows for value in row]
    records = {
        "corner_index": "1",
        "vdd": "1.71",
        "ctle": " ".join(f"{value:g}" for value in numbers),
        "gain": "2.0 2.5e9 0.4",
        "summer": "1.2 3e9 0.5",
        "tap": "2 0.0 0.001",
    }
    lines = ["# model parameters at ss_hot"] + [f"{key} {value}" for key, value in records.items() if key != drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pulse_file_with_and_without_header(tmp_path):
    time, pulses = stateye.read_pulses(write_pulses(tmp_path / "named.txt"))
    assert sorted(pulses) == [2, 5]
    assert time[1] == pytest.approx(UI / 16)
    assert pulses[5].max() == pytest.approx(0.25, rel=1e-3)
    _, pulses = stateye.read_pulses(write_pulses(tmp_path / "plain.txt", header=False))
    assert sorted(pulses) == [0, 1]


def test_bad_pulse_files_fail(tmp_path):
    with pytest.raises(stateye.StatEyeError, match="no such pulse file"):
        stateye.read_pulses(tmp_path / "none.txt")
    with pytest.raises(stateye.StatEyeError, match="line 10"):
        stateye.read_pulses(write_pulses(tmp_path / "garbled.txt", garble=9))
    with pytest.raises(stateye.StatEyeError, match="UI/16"):
        stateye.read_pulses(write_pulses(tmp_path / "step.txt", step=UI / 8))
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(write_pulses(tmp_path / "base.txt").read_text() + "1 2\n")
    with pytest.raises(stateye.StatEyeError, match="columns"):
        stateye.read_pulses(ragged)


def test_parameter_file(tmp_path):
    front = stateye.read_front_end(write_parameters(tmp_path / "params_ss_hot.txt"))
    assert front.magnitude(0.0, 4) == pytest.approx(2.4)
    assert front.noise(4).rms == pytest.approx(2e-3 * front.noise(4).peak_gain, rel=1e-9)


@pytest.mark.parametrize("drop", ["ctle", "gain", "summer"])
def test_parameter_file_without_a_record_fails(tmp_path, drop):
    with pytest.raises(stateye.StatEyeError, match=f"no record {drop}"):
        stateye.read_front_end(write_parameters(tmp_path / "params.txt", drop=drop))


def test_bad_parameter_files_fail(tmp_path):
    with pytest.raises(stateye.StatEyeError, match="no such parameter file"):
        stateye.read_front_end(tmp_path / "none.txt")
    short = [8] + [1.0, 300e6, 1.2e9, 5e9] * 7
    with pytest.raises(stateye.StatEyeError, match="need 32 numbers"):
        stateye.read_front_end(write_parameters(tmp_path / "short.txt", ctle_numbers=short))
    garbled = write_parameters(tmp_path / "garbled.txt")
    garbled.write_text(garbled.read_text().replace("2.0 2.5e9", "2.0 2.5e9x"))
    with pytest.raises(stateye.StatEyeError, match="gain"):
        stateye.read_front_end(garbled)


def test_command_prints_the_margin_and_plots(tmp_path, capsys):
    pulses = write_pulses(tmp_path / "pulses.txt")
    parameters = write_parameters(tmp_path / "params.txt")
    plot = tmp_path / "bathtub.png"
    assert stateye.main([str(pulses), str(parameters), "--code", "5", "--plot", str(plot)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 0.3 < float(figures["margin_ui"]) < 0.7
    peak = stateye.read_front_end(parameters).noise(5).peak_gain
    assert float(figures["noise_mv"]) == pytest.approx(2 * peak, rel=1e-3)
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert stateye.main([str(pulses), str(parameters), "--code", "3"]) != 0
    assert "no pulse for CTLE code 3" in capsys.readouterr().err
    assert stateye.main([str(tmp_path / "none.txt"), str(parameters), "--code", "5"]) != 0
