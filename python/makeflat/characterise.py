"""Real-number model parameters of one corner, from transistor block simulations."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize, minimize_scalar

from makeflat import channel, ctle_fit, ngspice, spiceio

ROOT = ngspice.ROOT
DECKS = ROOT / "benches" / "model"
CELLS = ["rx_pad", "rx_term", "ctle", "gain_stage", "summer", "slicer", "bias"]
CHANNEL_CELLS = ["rx_pad", "rx_term", "ctle", "gain_stage", "bias"]
CHANNELS = tuple(name.removeprefix("chan_") for name in channel.CHANNELS)
FAMILY = tuple(name.removeprefix("chan_") for name in channel.FAMILY)
USER = "user"
CHANNEL_PORTS = ("tx_p", "tx_n", "rx_p", "rx_n")
SIDES = ("p", "n")
CORNER_INDEX = {"tt": 0, "ss_hot": 1, "ss_cold": 2, "ff_cold": 3}

UI = 625e-12
SAMPLES_PER_UI = 16
TX_EDGE = 60e-12
TAIL_LIMIT = 0.005
CTLE_CODES = 8
TAP_CODES = 128
TRIM_CODES = 64
LEVEL_CODES = 128

# measured thresholds after the zero codes, each kind's anchor first, then in the order that
# halves the gaps between measured codes
TRIM_CASES = (31, -31, 16, -16, 8, -8)
LEVEL_CASES = (127, 64, 32, 96, 16)
TRIM_SLOPE_GUESS = 2.2e-3
LEVEL_SLOPE_GUESS = 6e-3
# the slicer deck writes this threshold for a case not found over the whole range
FAILED_THRESHOLD = 10.0
MIRROR_TOLERANCE = 0.2e-3

# key, then its number of values, or ("count", table length) for a record that starts with a
# count (None for any length); the ctle record holds four values for each of its count
RECORDS = {
    "corner_index": 1, "vdd": 1, "samples_per_ui": 1,
    **{f"pulse_{loss}": ("count", None) for loss in CHANNELS},
    "ctle": ("count", CTLE_CODES), "ctle_delay": ("count", CTLE_CODES), "ctle_limit": 1,
    "ctle_exponent": 1, "ctle_range": 1,
    "gain": 3, "gain_exponent": 1, "gain_range": 1, "gain_low": 3, "gain_low_exponent": 1,
    "summer": 3, "summer_exponent": 1, "summer_range": 1,
    "tap": ("count", TAP_CODES), "slicer_offset": 1, "trim": ("count", TRIM_CODES),
    "level": ("count", LEVEL_CODES), "clock_to_q": 1,
}
INTEGER_KEYS = ("corner_index", "samples_per_ui")
PULSE_RECORDS = {"corner_index": 1, "samples_per_ui": 1, f"pulse_{USER}": ("count", None)}


class CharacterisationError(RuntimeError):
    pass


# pulse response

def source_spectrum(frequency, ui=UI, edge=TX_EDGE):
    """Spectrum (V s) of a +1 V pulse one UI long from t = 0 with linear edges."""
    frequency = np.asarray(frequency, dtype=float)
    return (ui * np.sinc(frequency * ui) * np.exp(-1j * np.pi * frequency * ui)
            * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * edge))


def pulse_response(frequency, gain, dc_gain, ui=UI, samples_per_ui=SAMPLES_PER_UI,
                   edge=TX_EDGE):
    """Pulse response sampled every UI/samples_per_ui from t = 0, by inverse FFT.

    The gain must be given at k df for k = 1 to N/2, which is N samples of a period N dt,
    and dc_gain stands in the bin at zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 16 or len(gain) != len(frequency):
        raise CharacterisationError("the response needs at least 16 frequencies, one gain each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise CharacterisationError("the response holds values that are not finite")
    step = frequency[0]
    grid = step * np.arange(1, len(frequency) + 1)
    if step <= 0 or not np.allclose(frequency, grid, rtol=1e-6, atol=0):
        raise CharacterisationError("the response is not on an even grid from its first step")
    points = 2 * len(frequency)
    sample = ui / samples_per_ui
    if abs(points * step * sample - 1) > 1e-6:
        raise CharacterisationError(
            f"a step of {step:g} Hz over {points} points does not give {sample:g} s samples")

    if not np.isfinite(dc_gain):
        raise CharacterisationError("the dc gain is not finite")
    spectrum = np.concatenate([[dc_gain], gain])
    spectrum = spectrum * source_spectrum(step * np.arange(points // 2 + 1), ui, edge)
    return np.fft.irfft(spectrum, points) / sample


def tail_fraction(pulse, samples_per_ui=SAMPLES_PER_UI):
    """Largest magnitude over the first 2 UI and the last 8 UI, over the peak."""
    pulse = np.asarray(pulse, dtype=float)
    peak = np.max(pulse)
    if peak <= 0:
        raise CharacterisationError("the pulse response has no positive peak")
    ends = np.concatenate([pulse[:2 * samples_per_ui], pulse[-8 * samples_per_ui:]])
    return float(np.max(np.abs(ends)) / peak)


# fits

def signed_dc_gain(gain):
    """Gain at the lowest frequency, with the sign of its real part."""
    return float(np.copysign(abs(gain[0]), gain[0].real))


def single_pole(frequency, gain):
    """Signed DC gain and the pole placed at the -3 dB point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    a0 = signed_dc_gain(np.asarray(gain))
    below = np.flatnonzero(magnitude < abs(a0) / np.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise CharacterisationError("the response does not fall by 3 dB inside the sweep")
    high = below[0]
    low = high - 1
    level = np.log(abs(a0) / np.sqrt(2))
    fraction = (level - np.log(magnitude[low])) / (np.log(magnitude[high]) - np.log(magnitude[low]))
    pole = np.exp(np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low])))
    return a0, float(pole)


def limiter_fit(x, y):
    """Fit y = L tanh(a x / L); return a, L and the largest error (V)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 8 or len(x) != len(y):
        raise CharacterisationError("a transfer sweep needs at least 8 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CharacterisationError("the transfer sweep holds values that are not finite")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise CharacterisationError("the transfer sweep's input is not monotonic")
    centre = np.argsort(np.abs(x))[:3]
    slope = np.polyfit(x[centre], y[centre], 1)[0]
    if slope == 0:
        raise CharacterisationError("the transfer sweep has no gain at zero")

    def model(parameters):
        gain, limit = parameters[0], np.exp(parameters[1])
        return limit * np.tanh(gain * x / limit)

    # a transfer that stays linear over its sweep gets ten times its largest output, which
    # compresses it by at most 0.3% within the sweep
    largest = np.max(np.abs(y))
    start = [slope, np.log(2 * largest)]
    result = least_squares(lambda parameters: model(parameters) - y, start,
                           bounds=([-np.inf, np.log(largest)], [np.inf, np.log(10 * largest)]))
    error = float(np.max(np.abs(model(result.x) - y)))
    return float(result.x[0]), float(np.exp(result.x[1])), error


# a stage's own sweep must end with an incremental gain, over the last tenth of each side, below
# this fraction of its ac gain, and its slope at zero must match the ac gain within the tolerance
SATURATION_SLOPE = 0.05
SLOPE_TOLERANCE = 0.03
END_FRACTION = 0.1
EXPONENT_BOUNDS = (0.5, 8.0)
# the code of the ctle in the dc deck
CTLE_SWEEP_CODE = 4


# limiter shape

def limiter(u, exponent):
    """sign(u) tanh(|u|^p)^(1/p): tanh at p = 1, a hard clip at 1 as p grows."""
    u = np.asarray(u, dtype=float)
    return np.sign(u) * np.tanh(np.abs(u) ** exponent) ** (1.0 / exponent)


def limiter_inverse(v, exponent):
    """The u of limiter(u, exponent) = v, for |v| < 1."""
    v = np.asarray(v, dtype=float)
    if np.any(np.abs(v) >= 1):
        raise CharacterisationError("a limiter cannot reach its own amplitude")
    return np.sign(v) * np.arctanh(np.abs(v) ** exponent) ** (1.0 / exponent)


def limited(x, a0, limit, exponent):
    """A stage's output L limiter(a0 x / L, p) for the input x."""
    return limit * limiter(a0 * np.asarray(x, dtype=float) / limit, exponent)


def check_transfer(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 8 or len(x) != len(y):
        raise CharacterisationError(f"{what} needs at least 8 points of input and output")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CharacterisationError(f"{what} holds values that are not finite")
    return x, y


def limiter_errors(x, y, a0, limit, exponent, reach):
    """Largest errors (V) of the limiter inside |x| <= reach and over the whole sweep."""
    error = np.abs(limited(x, a0, limit, exponent) - y)
    inside = np.abs(x) <= reach
    if np.count_nonzero(inside) < 3:
        raise CharacterisationError(f"a reach of {reach:g} V holds fewer than 3 points of the sweep")
    return float(np.max(error[inside])), float(np.max(error))


def stage_limiter(x, y, a0, reach):
    """Limit L and exponent p of a stage at its ac gain a0, by minimax over its sweep.

    Returns L, p and the largest errors (V) inside |x| <= reach and over the whole sweep.
    """
    x, y = check_transfer(x, y, "a stage's sweep")
    largest = np.max(np.abs(y))
    if largest == 0:
        raise CharacterisationError("a stage's sweep has no output")
    low, high = EXPONENT_BOUNDS

    def worst(parameters):
        limit, exponent = largest * np.exp(parameters[0]), np.clip(parameters[1], low, high)
        return np.max(np.abs(limited(x, a0, limit, exponent) - y))

    starts = [(np.log(scale), exponent) for scale in (1.0, 1.3) for exponent in (1.0, 2.0, 4.0)]
    best = min((minimize(worst, start, method="Nelder-Mead",
                         options={"xatol": 1e-7, "fatol": 1e-8, "maxiter": 4000})
                for start in starts), key=lambda result: result.fun)
    limit = float(largest * np.exp(best.x[0]))
    exponent = float(np.clip(best.x[1], low, high))
    return (limit, exponent) + limiter_errors(x, y, a0, limit, exponent, reach)


def exponent_fit(x, y, a0, limit):
    """Exponent p of a limiter with a given L at the gain a0, by minimax; p and its error (V)."""
    x, y = check_transfer(x, y, "a transfer sweep")
    centre = np.argsort(np.abs(x))[:3]
    if np.polyfit(x[centre], y[centre], 1)[0] * a0 <= 0:
        raise CharacterisationError(f"the transfer sweep's slope at zero differs in sign from {a0:g}")
    if not limit > np.max(np.abs(y)):
        raise CharacterisationError(f"a limit of {limit:g} V is not above the sweep's largest "
                                    f"output {np.max(np.abs(y)):g} V")

    def worst(exponent):
        return np.max(np.abs(limited(x, a0, limit, exponent) - y))

    grid = np.geomspace(*EXPONENT_BOUNDS, 200)
    best = int(np.argmin([worst(exponent) for exponent in grid]))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    exponent = float(minimize_scalar(worst, bounds=bounds, method="bounded").x)
    return exponent, float(worst(exponent))


def ctle_saturation(waves):
    """The ctle's saturated differential output, twice the drop across one load at rest.

    With the whole current of both tails steered into one load, that load drops twice its share
    at rest and the other none.
    """
    try:
        supply, common = (float(np.real(np.atleast_1d(waves[name])[0]))
                          for name in ("supply", "ctle_common"))
    except KeyError as name:
        raise CharacterisationError(f"the ctle's operating point holds no {name.args[0]}") from None
    if not (np.isfinite(supply) and np.isfinite(common)):
        raise CharacterisationError("the ctle's operating point holds values that are not finite")
    drop = supply - common
    if not 0 < drop < supply / 2:
        raise CharacterisationError(f"the ctle's loads drop {drop:g} V at rest from a {supply:g} V "
                                    "supply")
    return 2 * drop


def stage_sweep(waves, stage, a0, output="output"):
    """A stage's own dc sweep after its checks.

    Returns the input and the output vector named, the slope at zero, the larger end slope as a
    fraction of a0, and the common mode and differential resistance of the source that drove the
    stage.
    """
    try:
        x, y, common, resistance = (np.asarray(waves[name], dtype=float)
                                    for name in ("input", output, "common", "resistance"))
    except KeyError as name:
        raise CharacterisationError(f"the sweep of {stage} holds no {name.args[0]}") from None
    if len(x) < 16 or not len(x) == len(y) == len(common) == len(resistance):
        raise CharacterisationError(f"the sweep of {stage} needs at least 16 points of each vector")
    if not all(np.all(np.isfinite(vector)) for vector in (x, y, common, resistance)):
        raise CharacterisationError(f"the sweep of {stage} holds values that are not finite")
    if not np.all(np.diff(x) > 0):
        raise CharacterisationError(f"the input of {stage} does not rise through its sweep")
    if not (x[0] < 0 < x[-1] and abs(x[0] + x[-1]) <= 0.01 * x[-1]):
        raise CharacterisationError(f"the sweep of {stage} is not symmetric about zero")
    if np.min(resistance) <= 0 or np.ptp(resistance) > 1e-6 * np.max(resistance):
        raise CharacterisationError(f"the source resistance of {stage} is not one positive value")

    centre = np.argsort(np.abs(x))[:3]
    slope = float(np.polyfit(x[centre], y[centre], 1)[0])
    if abs(slope / a0 - 1) > SLOPE_TOLERANCE:
        raise CharacterisationError(f"the slope of {stage} at zero, {slope:.4g}, is not its ac "
                                    f"gain {a0:.4g}")

    span = END_FRACTION * x[-1]
    upper = np.flatnonzero(x >= x[-1] - span)[0]
    lower = np.flatnonzero(x <= x[0] + span)[-1]
    ends = ((y[-1] - y[upper]) / (x[-1] - x[upper]), (y[lower] - y[0]) / (x[lower] - x[0]))
    end_slope = max(end / a0 for end in ends)
    if end_slope > SATURATION_SLOPE or y[-1] * a0 <= 0 or y[0] * a0 >= 0:
        raise CharacterisationError(f"the sweep of {stage} ends before full saturation (end slope "
                                    f"{end_slope * 100:.1f}% of its ac gain)")
    return x, y, slope, float(end_slope), float(np.mean(common)), float(resistance[0])


def ctle_parameters(frequency, gain):
    """a0 (signed), fz, fp1 and fp2 of one code; a flat code gets fz = fp1 = its pole."""
    fit = ctle_fit.fit(np.asarray(frequency, dtype=float), np.asarray(gain))
    a0 = float(np.copysign(fit["a0"], np.asarray(gain)[0].real))
    if fit["fz"] is None:
        return a0, fit["fp2"], fit["fp2"], fit["fp2"], fit["error_db"]
    return a0, fit["fz"], fit["fp1"], fit["fp2"], fit["error_db"]


# the magnitude fit is minimum phase, while the ctle's higher poles and its input network
# delay its response by tens of ps beyond it, which moves the pulse peak by as much
DELAY_STEP = 0.5e-12


def family_weight(frequency, pulses, sample=UI / SAMPLES_PER_UI):
    """Energy density of the pulses at each frequency, every pulse scaled to unit energy."""
    frequency = np.asarray(frequency, dtype=float)
    if not pulses:
        raise CharacterisationError("the delay fit needs at least one pulse")
    weight = np.zeros(len(frequency))
    for pulse in pulses:
        pulse = np.asarray(pulse, dtype=float)
        if pulse.ndim != 1 or len(pulse) < 16 or not np.all(np.isfinite(pulse)):
            raise CharacterisationError("a pulse for the delay fit is short or not finite")
        energy = np.abs(np.fft.rfft(pulse)) ** 2
        grid = np.fft.rfftfreq(len(pulse), sample)
        weight += np.interp(frequency, grid, energy, right=0.0) / np.sum(energy)
    return weight


def ctle_delay(frequency, gain, fitted, weight, highest=ctle_fit.FIT_MAX_HZ):
    """Delay (s) that brings the fitted response closest to the measured one, and the rms phase
    error (degrees) that remains.

    The error is weighted by the signal's energy density up to the highest frequency, on the
    frequencies given, and the delay is searched from 0 to one UI.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain, fitted, weight = (np.asarray(value) for value in (gain, fitted, weight))
    if not len(frequency) == len(gain) == len(fitted) == len(weight):
        raise CharacterisationError("the delay fit needs one gain, fit and weight a frequency")
    if not all(np.all(np.isfinite(value)) for value in (frequency, gain, fitted, weight)):
        raise CharacterisationError("the delay fit holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise CharacterisationError("the delay fit's frequencies do not rise from above zero")
    if np.any(weight < 0):
        raise CharacterisationError("the delay fit has a negative weight")
    keep = frequency <= highest
    if np.count_nonzero(keep) < 10 or not np.any(weight[keep] > 0):
        raise CharacterisationError(f"the delay fit has fewer than 10 weighted points below {highest:g} Hz")
    frequency, gain, fitted, weight = frequency[keep], gain[keep], fitted[keep], weight[keep]

    # the ac points are log spaced, so each one counts for the band around it
    weight = weight * np.gradient(frequency)
    cross = weight * fitted * np.conj(gain)

    def error(delay):
        return float(np.sum(weight * np.abs(fitted * np.exp(-2j * np.pi * frequency * delay) - gain) ** 2))

    grid = np.arange(0.0, UI + DELAY_STEP, DELAY_STEP)
    scores = np.real(np.exp(-2j * np.pi * np.outer(grid, frequency)) @ cross)
    best = int(np.argmax(scores))
    if best == len(grid) - 1:
        raise CharacterisationError("the ctle's response lags its fit by a UI or more")
    if best == 0 and error(DELAY_STEP) >= error(0.0):
        delay = 0.0
    else:
        bounds = (grid[max(best - 1, 0)], grid[best + 1])
        delay = float(minimize_scalar(error, bounds=bounds, method="bounded",
                                      options={"xatol": 1e-16}).x)
    residual = np.angle(fitted * np.exp(-2j * np.pi * frequency * delay) / gain)
    spread = float(np.degrees(np.sqrt(np.sum(weight * residual ** 2) / np.sum(weight))))
    return delay, spread


# tables

def fill_table(codes, values, count):
    """Piecewise-linear table over codes 0..count-1 from the measured codes."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    if len(codes) < 2 or len(np.unique(codes)) != len(codes):
        raise CharacterisationError("a table needs two or more distinct measured codes")
    if codes[0] != 0 or codes[-1] != count - 1:
        raise CharacterisationError(f"the measured codes must include 0 and {count - 1}")
    if not np.all(np.isfinite(values)):
        raise CharacterisationError("a measured table value is not finite")
    return np.interp(np.arange(count), codes, values)


def trim_table(shifts):
    """64 threshold shifts indexed {sign, magnitude} from {signed code: shift}."""
    positive = {code: shift for code, shift in shifts.items() if code >= 0}
    negative = {-code: shift for code, shift in shifts.items() if code <= 0}
    half = TRIM_CODES // 2
    upper = fill_table(list(positive), list(positive.values()), half)
    lower = fill_table(list(negative), list(negative.values()), half)
    return np.concatenate([upper, lower])


def tap_table(codes, outputs, mirror_codes, mirror_outputs):
    """Tap table (V) from the summer output with the decision +1, at zero input.

    The summer output is lin(x) - tap * d, so tap[code] = out(code 0) - out(code). Codes 0
    to 63 are measured, and sign 1 is their mirror, checked at the mirror codes given.
    """
    half = TAP_CODES // 2
    codes = np.asarray(codes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    mirror_codes = np.asarray(mirror_codes, dtype=float)
    mirror_outputs = np.asarray(mirror_outputs, dtype=float)
    if len(codes) != half or not np.allclose(codes, np.arange(half), atol=1e-6):
        raise CharacterisationError("the tap sweep does not hold codes 0 to 63 in order")
    if len(mirror_codes) == 0 or len(mirror_codes) != len(mirror_outputs):
        raise CharacterisationError("the tap sweep holds no code of sign 1")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(mirror_outputs))):
        raise CharacterisationError("the tap sweep holds values that are not finite")
    positive = outputs[0] - outputs
    table = np.concatenate([positive, -positive])
    for code, output in zip(mirror_codes, mirror_outputs):
        index = int(round(code))
        if not half <= index < TAP_CODES or abs(code - index) > 1e-6:
            raise CharacterisationError(f"tap code {code:g} is not of sign 1")
        error = abs(outputs[0] - output - table[index])
        if error > MIRROR_TOLERANCE:
            raise CharacterisationError(f"tap code {index} is {error * 1e3:.2f} mV from the mirror "
                                        "of its magnitude")
    return table


# parameter file

def write_params(path, params, comments=(), records=RECORDS):
    """Write a parameter file: comment lines, then one record a key."""
    lines = [f"# {comment}" for comment in comments]
    for key, size in records.items():
        if key not in params:
            raise CharacterisationError(f"no value for {key}")
        values = np.asarray(params[key], dtype=float)
        if not np.all(np.isfinite(values)):
            raise CharacterisationError(f"{key} holds a value that is not finite")
        if key in INTEGER_KEYS:
            lines.append(f"{key} {int(values)}")
            continue
        if isinstance(size, tuple):
            count = values.shape[0] if values.ndim else 0
            shape = (count, 4) if key == "ctle" else (count,)
            if values.shape != shape or count == 0 or size[1] not in (None, count):
                raise CharacterisationError(f"{key} has shape {values.shape}, {size[1]} rows expected")
            fields = [str(count)] + [f"{value:.6e}" for value in values.reshape(-1)]
        else:
            values = np.atleast_1d(values)
            if values.shape != (size,):
                raise CharacterisationError(f"{key} has {values.size} values, {size} expected")
            fields = [f"{value:.6e}" for value in values]
        lines.append(" ".join([key] + fields))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, records=RECORDS, kind="parameter file"):
    """Read a parameter file back; fail on a missing, repeated, short or garbled record."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such {kind}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, fields = fields[0], fields[1:]
        where = f"{path}:{number}"
        if key in params:
            raise CharacterisationError(f"{where}: {key} given twice")
        if key not in records:
            raise CharacterisationError(f"{where}: unknown key {key}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{where}: {key} holds a field that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise CharacterisationError(f"{where}: {key} holds a value that is not finite")
        size = records[key]
        if not isinstance(size, tuple):
            if len(values) != size:
                raise CharacterisationError(f"{where}: {key} has {len(values)} values, {size} expected")
            params[key] = values[0] if size == 1 else np.array(values)
            continue
        if not values or values[0] != int(values[0]) or values[0] < 1:
            raise CharacterisationError(f"{where}: {key} does not start with its count")
        count = int(values[0])
        expected = size[1]
        if expected is not None and count != expected:
            raise CharacterisationError(f"{where}: {key} counts {count}, {expected} expected")
        width = 4 if key == "ctle" else 1
        if len(values) - 1 != count * width:
            raise CharacterisationError(
                f"{where}: {key} holds {len(values) - 1} values, {count * width} expected")
        table = np.array(values[1:])
        params[key] = table.reshape(count, 4) if key == "ctle" else table
    missing = [key for key in records if key not in params]
    if missing:
        raise CharacterisationError(f"{path}: missing {' '.join(missing)}")
    return params


def write_pulse(path, pulse, corner, comments=()):
    """A user's pulse file: comment lines, the corner, the sample rate and the pulse_user record."""
    if corner not in CORNER_INDEX:
        raise CharacterisationError(f"unknown corner {corner}")
    values = {"corner_index": CORNER_INDEX[corner], "samples_per_ui": SAMPLES_PER_UI,
              f"pulse_{USER}": pulse}
    write_params(path, values, comments, PULSE_RECORDS)


def read_pulse(path):
    """The corner name and the samples of a user's pulse file."""
    records = read_params(path, PULSE_RECORDS, "pulse file")
    if records["samples_per_ui"] != SAMPLES_PER_UI:
        raise CharacterisationError(f"{path}: samples_per_ui is {records['samples_per_ui']:g}, "
                                    f"{SAMPLES_PER_UI} expected")
    corners = [name for name, index in CORNER_INDEX.items() if index == records["corner_index"]]
    if not corners:
        raise CharacterisationError(f"{path}: corner_index {records['corner_index']:g} names no corner")
    return corners[0], records[f"pulse_{USER}"]


def user_pulse_path(run_dir, corner):
    return Path(run_dir) / f"pulse_{USER}_{corner}.txt"


# decks

def fill_deck(template, includes, **fields):
    """Deck text from a template: @includes@ and every other @name@ filled."""
    text = template.replace("@includes@", "\n".join(f".include {path}" for path in includes))
    for name, value in fields.items():
        marker = f"@{name}@"
        if marker not in text:
            raise CharacterisationError(f"the template has no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise CharacterisationError(f"the template leaves {' '.join(sorted(set(left)))} unfilled")
    return text


def channel_subckt(netlist):
    """Name of the one .subckt in a channel netlist whose ports are tx_p tx_n rx_p rx_n."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: no such channel netlist")
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    names, fitting = [], []
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)", text, re.I | re.M):
        ports = [token.lower() for token in match.group(2).split() if "=" not in token]
        names.append(match.group(1))
        if tuple(ports) == CHANNEL_PORTS:
            fitting.append(match.group(1))
    if len(fitting) != 1:
        found = ", ".join(names) if names else "none"
        raise CharacterisationError(
            f"{netlist}: {len(fitting)} subcircuits with the ports {' '.join(CHANNEL_PORTS)}, one "
            f"needed (subcircuits: {found})")
    return fitting[0]


def family_channels():
    """(suffix, subcircuit, netlist) of every channel that the parameter file carries."""
    members = [(loss, f"chan_{loss}", ROOT / "channel" / f"chan_{loss}.spice") for loss in CHANNELS]
    absent = [str(path) for _, _, path in members if not path.is_file()]
    if absent:
        raise CharacterisationError("no channel netlist " + " ".join(absent))
    return members


def user_channel(netlist, family=()):
    """(suffix, subcircuit, netlist) of a user's channel; its name must not hide a family member."""
    netlist = Path(netlist).resolve()
    subckt = channel_subckt(netlist)
    for _, name, path in family:
        if subckt.lower() == name.lower() and Path(path).resolve() != netlist:
            raise CharacterisationError(f"{netlist}: subcircuit {subckt} has the name of the family's "
                                        f"{path.name}")
    return USER, subckt, netlist


def receiver_deck(includes):
    """The receiver deck: one receiver input driven at rx_p, then at rx_n."""
    return fill_deck((DECKS / "receiver.sp").read_text(), includes)


def channel_deck(channels):
    """The passive deck with the bench transmitter and channel of each (suffix, subcircuit, netlist)."""
    # the channels hold no device of the kit, so the deck leaves out the header and the cells,
    # which each of its resets would read again
    block = (DECKS / "channel_block.sp").read_text()
    blocks = [fill_deck(block, [], name=suffix, subckt=subckt) for suffix, subckt, _ in channels]
    netlists = []
    for _, _, netlist in channels:
        if Path(netlist).resolve() not in netlists:
            netlists.append(Path(netlist).resolve())
    vectors = " ".join(f"v(rx_{side}_{suffix})" for suffix, _, _ in channels for side in SIDES)
    return fill_deck((DECKS / "channel.sp").read_text(), netlists, blocks="\n".join(blocks),
                     vectors=vectors)


def slicer_cases(trims=TRIM_CASES, levels=LEVEL_CASES):
    """Control lines that give the slicer deck its cases: kind, trim, level and code."""
    cases = [(0, 0, 0)] + [(1, trim, 0) for trim in trims] + [(2, 0, level) for level in levels]
    lines = [f"let cases = {len(cases)}",
             f"let guess[1] = {TRIM_SLOPE_GUESS:g}", f"let guess[2] = {LEVEL_SLOPE_GUESS:g}"]
    for name in ("case_kind", "case_trim", "case_level", "case_code"):
        lines.append(f"let {name} = vector(cases) * 0")
    for index, (kind, trim, level) in enumerate(cases):
        lines += [f"let case_kind[{index}] = {kind}", f"let case_trim[{index}] = {trim}",
                  f"let case_level[{index}] = {level}", f"let case_code[{index}] = {trim + level}"]
    return "\n".join(lines)


def thresholds(waves):
    """Trim and level thresholds ({code: V}, both holding code 0) from the slicer deck."""
    values = waves["threshold"]
    if np.any(values > FAILED_THRESHOLD / 2) or not np.all(np.isfinite(values)):
        raise CharacterisationError("a slicer threshold was not found over the whole range")
    trims, levels = {}, {}
    for kind, trim, level, value in zip(waves["case_kind"], waves["case_trim"],
                                        waves["case_level"], values):
        if kind in (0, 1):
            trims[int(round(trim))] = float(value)
        if kind in (0, 2):
            levels[int(round(level))] = float(value)
    return trims, levels


RECEIVER_RAWS = ["receiver_p.raw", "receiver_n.raw", "receiver_p_low.raw", "receiver_n_low.raw"]
CHANNEL_RAWS = ["channel_open.raw", "channel_p.raw", "channel_n.raw",
                "channel_open_low.raw", "channel_p_low.raw", "channel_n_low.raw"]


def channel_decks(includes, channels):
    """The receiver deck and the passive deck, as (name, text, raws)."""
    return [("receiver.sp", receiver_deck(includes), RECEIVER_RAWS),
            ("channel.sp", channel_deck(channels), CHANNEL_RAWS)]


def run_deck(run_dir, deck):
    """Run one (name, text, raws) in its own folder; return its raws and CPU seconds."""
    name, text, raws = deck
    folder = run_dir / Path(name).stem
    folder.mkdir(parents=True, exist_ok=True)
    return ngspice.run(folder, name, text, raws)


def run_decks(run_dir, includes, channels, jobs):
    """Run the five decks, at most jobs at once; return their raws and CPU seconds by deck."""
    read = lambda name: (DECKS / name).read_text()
    decks = [
        ("slicer.sp", fill_deck(read("slicer.sp"), includes, cases=slicer_cases()), ["slicer.raw"]),
        *channel_decks(includes, channels),
        ("frontend_ac.sp", fill_deck(read("frontend_ac.sp"), includes), ["frontend_ac.raw"]),
        ("frontend_dc.sp", fill_deck(read("frontend_dc.sp"), includes),
         ["transfer.raw", "tap_positive.raw", "tap_negative.raw", "ctle_rest.raw",
          "gain_alone.raw", "summer_alone.raw"]),
    ]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(deck[0], pool.submit(run_deck, run_dir, deck)) for deck in decks]
        results, cpu, failures = {}, {}, []
        for name, future in futures:
            try:
                raws, seconds = future.result()
            except (ngspice.SimulationError, spiceio.RawFileError, OSError) as failure:
                failures.append(str(failure))
                continue
            results[Path(name).stem] = raws
            cpu[Path(name).stem] = seconds
    if failures:
        raise CharacterisationError("; ".join(failures))
    return results, cpu


# characterisation

def deck_vector(raws, raw, name, frequency):
    """A vector of one raw file, whose frequencies must be those given."""
    if raw not in raws:
        raise CharacterisationError(f"no {raw}")
    waves = raws[raw]
    for key in ("frequency", name):
        if key not in waves:
            raise CharacterisationError(f"{raw} holds no {key}")
    own = np.real(np.asarray(waves["frequency"]))
    vector = np.asarray(waves[name], dtype=complex)
    if own.shape != frequency.shape or not np.allclose(own, frequency, rtol=1e-9, atol=0):
        raise CharacterisationError(f"{raw} is not on the frequencies of the receiver deck")
    if vector.shape != frequency.shape or not np.all(np.isfinite(vector)):
        raise CharacterisationError(f"{name} of {raw} is cut short or not finite")
    return vector


def receiver_matrices(raws, low=False):
    """Frequencies, the admittance Y_R into rx_p and rx_n and the transfer T_R to pad_p and pad_n.

    Both are (points, 2, 2), and column j holds the run driven at side j.
    """
    band = "_low" if low else ""
    first = f"receiver_p{band}.raw"
    if first not in raws or "frequency" not in raws[first]:
        raise CharacterisationError(f"no frequencies in {first}")
    frequency = np.real(np.asarray(raws[first]["frequency"]))
    admittance = np.empty((len(frequency), 2, 2), dtype=complex)
    transfer = np.empty_like(admittance)
    for j, drive in enumerate(SIDES):
        raw = f"receiver_{drive}{band}.raw"
        for i, side in enumerate(SIDES):
            # ngspice counts a source's current from its positive node through the source, so
            # the current into the receiver is its negative
            admittance[:, i, j] = -deck_vector(raws, raw, f"i(vrx_{side})", frequency)
            transfer[:, i, j] = deck_vector(raws, raw, f"v(pad_{side})", frequency)
    return frequency, admittance, transfer


def channel_matrices(raws, suffix, frequency, low=False):
    """The open-circuit voltage V_oc (points, 2) and source impedance Z_S (points, 2, 2) at rx."""
    band = "_low" if low else ""
    open_voltage = np.stack([deck_vector(raws, f"channel_open{band}.raw", f"v(rx_{side}_{suffix})",
                                         frequency) for side in SIDES], axis=-1)
    impedance = np.empty((len(frequency), 2, 2), dtype=complex)
    for j, drive in enumerate(SIDES):
        for i, side in enumerate(SIDES):
            impedance[:, i, j] = deck_vector(raws, f"channel_{drive}{band}.raw",
                                             f"v(rx_{side}_{suffix})", frequency)
    return open_voltage, impedance


def loaded_pads(open_voltage, impedance, admittance, transfer):
    """Pad voltages (points, 2) of a source V_oc, Z_S loaded by a receiver Y_R, T_R."""
    try:
        rx = np.linalg.solve(np.eye(2) + impedance @ admittance, open_voltage[..., None])
    except np.linalg.LinAlgError:
        raise CharacterisationError("the channel and the receiver form a singular loop") from None
    return (transfer @ rx)[..., 0]


def channel_response(results, suffix, low=False):
    """Frequencies and pad_{suffix}, v(pad_p) - v(pad_n), of a channel and the receiver input."""
    frequency, admittance, transfer = receiver_matrices(results["receiver"], low)
    open_voltage, impedance = channel_matrices(results["channel"], suffix, frequency, low)
    pads = loaded_pads(open_voltage, impedance, admittance, transfer)
    return frequency, pads[:, 0] - pads[:, 1]


def channel_pulse(results, suffix, figures):
    """One channel's pulse at the pads, with its peak and tail added to figures."""
    # the zero bin takes the gain at 1 MHz, below the skin effect's lowest corner, because
    # the coupling capacitors' 10 us time constant spreads their share far beyond the period
    frequency, gain = channel_response(results, suffix)
    _, low = channel_response(results, suffix, low=True)
    pulse = pulse_response(frequency, gain, signed_dc_gain(low))
    tail = tail_fraction(pulse)
    if tail >= TAIL_LIMIT:
        raise CharacterisationError(f"the {suffix} pulse has not decayed within its window "
                                    f"({tail * 100:.2f}% of the peak)")
    figures[f"pulse_peak_mv_{suffix}"] = np.max(pulse) * 1e3
    figures[f"pulse_peak_ns_{suffix}"] = np.argmax(pulse) * UI / SAMPLES_PER_UI * 1e9
    figures[f"pulse_tail_pct_{suffix}"] = tail * 100
    return pulse


def characterise(results, corner, vdd):
    """Parameters and printed figures from the decks' raw files."""
    params = {"corner_index": CORNER_INDEX[corner], "vdd": vdd, "samples_per_ui": SAMPLES_PER_UI}
    figures = {}

    # channels
    for loss in CHANNELS:
        params[f"pulse_{loss}"] = channel_pulse(results, loss, figures)

    # ctle codes, each delayed to its measured phase under the family's spectrum
    waves = results["frontend_ac"]["frontend_ac.raw"]
    frequency = np.real(waves["frequency"])
    weight = family_weight(frequency, [params[f"pulse_{loss}"] for loss in FAMILY])
    table, delays = [], []
    for code in range(CTLE_CODES):
        gain = waves[f"ctle_{code}"]
        a0, fz, fp1, fp2, error = ctle_parameters(frequency, gain)
        delay, spread = ctle_delay(frequency, gain, ctle_fit.response(frequency, a0, fz, fp1, fp2),
                                   weight)
        table.append((a0, fz, fp1, fp2))
        delays.append(delay)
        figures[f"ctle_a0_db_code{code}"] = 20 * np.log10(abs(a0))
        figures[f"ctle_boost_db_code{code}"] = ctle_fit.boost_db(frequency, gain)
        figures[f"ctle_fz_mhz_code{code}"] = fz / 1e6
        figures[f"ctle_fit_error_db_code{code}"] = error
        figures[f"ctle_delay_ps_code{code}"] = delay * 1e12
        figures[f"ctle_phase_error_deg_code{code}"] = spread
    params["ctle"] = np.array(table)
    params["ctle_delay"] = np.array(delays)

    # gain stage and summer, small signal
    gain_a0, gain_pole = single_pole(frequency, waves["gain_code4"])
    gain_low_a0, gain_low_pole = single_pole(frequency, waves["gain_low_code4"])
    summer_a0, summer_pole = single_pole(frequency, waves["summer_code4"])

    # transfers
    # the gain stage and the summer are each swept from its own source, since the pad cannot
    # drive them to saturation. the pad cannot saturate the ctle at dc either, because Rs
    # degenerates it there, so its limit comes from its operating point at rest and only its
    # exponent from the pad sweep.
    transfer = results["frontend_dc"]["transfer.raw"]
    pad, ctle_out = (np.real(np.asarray(transfer[name])) for name in ("pad", "ctle"))
    ctle_a0 = params["ctle"][CTLE_SWEEP_CODE][0]
    ctle_slope = limiter_fit(pad, ctle_out)[0]
    ctle_limit = ctle_saturation(results["frontend_dc"]["ctle_rest.raw"])
    ctle_exponent, ctle_error = exponent_fit(pad, ctle_out, ctle_a0, ctle_limit)
    params["ctle_limit"] = ctle_limit
    params["ctle_exponent"] = ctle_exponent
    params["ctle_range"] = float(np.max(np.abs(pad)))
    figures.update({
        "ctle_limit_mv": ctle_limit * 1e3, "ctle_exponent": ctle_exponent,
        "ctle_range_mv": params["ctle_range"] * 1e3, "ctle_dc_slope": ctle_slope,
        "ctle_limit_error_mv": ctle_error * 1e3,
    })
    # the two gain settings come from one sweep of one input pair, so they share gain_range
    stages = (("gain", "the gain stage", gain_a0, gain_pole, "ctle", "output"),
              ("gain_low", "the gain stage at low gain", gain_low_a0, gain_low_pole, "ctle",
               "output_low"),
              ("summer", "the summer", summer_a0, summer_pole, "gain", "output"))
    for name, stage, a0, pole, before, output in stages:
        block = name.removesuffix("_low")
        x, y, slope, end_slope, common, resistance = stage_sweep(
            results["frontend_dc"][f"{block}_alone.raw"], stage, a0, output)
        reach = float(np.max(np.abs(transfer[before])))
        limit, exponent, error_reach, error = stage_limiter(x, y, a0, reach)
        params[name] = [a0, pole, limit]
        params[f"{name}_exponent"] = exponent
        params[f"{block}_range"] = float(np.max(np.abs(x)))
        figures.update({
            f"{name}_db": 20 * np.log10(abs(a0)), f"{name}_a0": a0, f"{name}_fp_ghz": pole / 1e9,
            f"{name}_dc_slope": slope, f"{name}_limit_mv": limit * 1e3,
            f"{name}_exponent": exponent,
            f"{name}_limit_error_mv": error * 1e3, f"{name}_limit_error_pad_mv": error_reach * 1e3,
            f"{name}_pad_reach_mv": reach * 1e3, f"{name}_range_mv": params[f"{block}_range"] * 1e3,
            f"{name}_end_slope_pct": end_slope * 100, f"{name}_source_ohm": resistance,
            f"{name}_source_common_v": common,
        })

    figures["gain_low_step_db"] = 20 * np.log10(abs(gain_low_a0 / gain_a0))

    # the model clips each stage at its limit, which the next stage's sweep must cover
    for limit, stage, following in ((ctle_limit, "the ctle", "gain"),
                                    (params["gain"][2], "the gain stage", "summer"),
                                    (params["gain_low"][2], "the gain stage at low gain", "summer")):
        if limit >= params[f"{following}_range"]:
            raise CharacterisationError(
                f"{stage} saturates at {limit * 1e3:.0f} mV, beyond {following}_range "
                f"{params[f'{following}_range'] * 1e3:.0f} mV")

    # tap
    positive = results["frontend_dc"]["tap_positive.raw"]
    negative = results["frontend_dc"]["tap_negative.raw"]
    tap = tap_table(positive["code"], positive["summer"], negative["code"], negative["summer"])
    params["tap"] = tap
    figures.update({"tap_lsb_mv": tap[1] * 1e3, "tap_full_mv": tap[63] * 1e3,
                    "tap_neg_full_mv": -tap[127] * 1e3})

    # slicer
    waves = results["slicer"]["slicer.raw"]
    trims, levels = thresholds(waves)
    offset = trims[0]
    params["slicer_offset"] = offset
    params["trim"] = trim_table({code: value - offset for code, value in trims.items()})
    params["level"] = fill_table(list(levels), [value - offset for value in levels.values()],
                                 LEVEL_CODES)
    clock_to_q = float(waves["clock_to_q"][0])
    if not 0 < clock_to_q < UI:
        raise CharacterisationError(f"clock to output of {clock_to_q:g} s is not within a UI")
    params["clock_to_q"] = clock_to_q
    trim, level = params["trim"], params["level"]
    figures.update({
        "slicer_offset_mv": offset * 1e3, "trim_lsb_mv": (trim[31] - trim[63]) / 62 * 1e3,
        "trim_pos_mv": trim[31] * 1e3, "trim_neg_mv": -trim[63] * 1e3,
        "level_full_mv": level[127] * 1e3, "level_lsb_mv": level[127] / 127 * 1e3,
        "clock_to_q_ps": clock_to_q * 1e12,
    })
    return params, figures


def comments(corner, signoff):
    source = "the signoff netlist" if signoff else "the schematic netlists"
    trims = ", ".join(str(code) for code in sorted(TRIM_CASES + (0,)))
    levels = ", ".join(str(code) for code in sorted(LEVEL_CASES + (0,)))
    return [
        f"generated by makeflat.characterise at {corner} from {source}, do not edit",
        f"trim: thresholds measured by transient bisection at trim {trims} (signed codes), "
        "the others filled by piecewise-linear interpolation",
        f"level: thresholds measured by transient bisection at level {levels}, "
        "the others filled by piecewise-linear interpolation",
        "tap: codes 0 to 63 measured from dc operating points at zero input, codes 64 to 127 "
        "as their mirror, checked at 64, 85, 106 and 127",
    ]


def pulse_comments(corner, signoff, subckt, netlist):
    source = "the signoff netlist" if signoff else "the schematic netlists"
    return [
        f"generated by makeflat.characterise at {corner} from {source}, do not edit",
        f"pulse of {subckt} in {netlist}, at the receiver input, for a +1 bit of the bench "
        "transmitter, sampled at UI/16 from t = 0",
    ]


def write_user_pulse(results, run_dir, corner, signoff, channel, figures):
    _, subckt, netlist = channel
    pulse = channel_pulse(results, USER, figures)
    path = user_pulse_path(run_dir, corner)
    write_pulse(path, pulse, corner, pulse_comments(corner, signoff, subckt, netlist))
    read_pulse(path)
    return path


def prepare(run_dir, corner, signoff, cells):
    if corner not in CORNER_INDEX:
        raise CharacterisationError(f"unknown corner {corner}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    includes, vdd, missing = ngspice.netlist_includes(run_dir, cells, corner, signoff)
    if missing:
        raise CharacterisationError("no netlist for " + " ".join(missing))
    return run_dir, includes, vdd


def characterise_corner(run_dir, corner, signoff, jobs=3, netlist=None):
    """Run the decks at a corner in run_dir; return the parameter file, parameters and figures.

    A user's channel netlist, when given, joins the channel deck, and its pulse is written to
    user_pulse_path(run_dir, corner).
    """
    before = resource.getrusage(resource.RUSAGE_SELF)
    run_dir, includes, vdd = prepare(run_dir, corner, signoff, CELLS)
    channels = family_channels()
    user = user_channel(netlist, channels) if netlist is not None else None

    results, simulation_cpu = run_decks(run_dir, includes, channels + ([user] if user else []), jobs)
    params, figures = characterise(results, corner, vdd)
    path = run_dir / f"params_{corner}.txt"
    write_params(path, params, comments(corner, signoff))
    read_params(path)
    if user:
        write_user_pulse(results, run_dir, corner, signoff, user, figures)

    after = resource.getrusage(resource.RUSAGE_SELF)
    own = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for deck, seconds in simulation_cpu.items():
        figures[f"cpu_s_{deck}"] = seconds
    figures["cpu_s"] = sum(simulation_cpu.values()) + own
    return path, params, figures


def characterise_pulse(run_dir, corner, signoff, netlist):
    """The receiver and channel decks alone on a user's netlist; return the pulse file and figures."""
    before = resource.getrusage(resource.RUSAGE_SELF)
    run_dir, includes, _ = prepare(run_dir, corner, signoff, CHANNEL_CELLS)
    user = user_channel(netlist)
    results, simulation_cpu = {}, 0.0
    for deck in channel_decks(includes, [user]):
        raws, seconds = run_deck(run_dir, deck)
        results[Path(deck[0]).stem] = raws
        simulation_cpu += seconds
    figures = {}
    path = write_user_pulse(results, run_dir, corner, signoff, user, figures)
    after = resource.getrusage(resource.RUSAGE_SELF)
    own = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["cpu_s"] = simulation_cpu + own
    return path, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.characterise",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", type=Path, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3),
                        help="decks run at once")
    parser.add_argument("--channel", type=Path,
                        help="a user's channel netlist, whose pulse goes to pulse_user_CORNER.txt")
    parser.add_argument("--pulse-only", action="store_true",
                        help="run the receiver and channel decks alone, on the --channel netlist")
    options = parser.parse_args(argv)
    if options.pulse_only and options.channel is None:
        parser.error("--pulse-only needs --channel")

    signoff = ngspice.under_signoff()
    try:
        return _run(options, signoff)
    except (CharacterisationError, ngspice.SimulationError, spiceio.RawFileError,
            ctle_fit.ResponseError, KeyError, ValueError, OSError) as failure:
        print(f"characterisation failed: {failure}", file=sys.stderr)
        return 1


def _run(options, signoff):
    corner = os.environ["SIGNOFF_CORNER"] if signoff else options.corner
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if signoff else options.out
    if run_dir is None:
        run_dir = ROOT / "build" / "characterise" / corner
    if options.pulse_only:
        path, figures = characterise_pulse(run_dir, corner, signoff, options.channel)
    else:
        path, _, figures = characterise_corner(run_dir, corner, signoff, options.jobs, options.channel)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not options.pulse_only:
        print(f"parameters: {path}")
    if options.channel is not None:
        print(f"pulse: {user_pulse_path(Path(run_dir).resolve(), corner)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
