"""Statistical eye and sampling-phase margin at the data-slicer input of the model."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar
from scipy.special import ndtr, ndtri

UI = 625e-12
SAMPLES_PER_UI = 16
POINTS_PER_UI = 128
MIN_POINTS_PER_UI = 64
INPUT_NOISE = 2e-3
OFFSET = 12e-3
JITTER = 8e-12
TARGET_BER = 1e-12
VOLTAGE_STEP = 50e-6
PHASE_WINDOW_UI = 1.0
JITTER_REACH = 8.0
SUBPHASES = 9
POINTS_PER_DECADE = 200
BAND_REACH = 1e4
BER_FLOOR = 1e-300

# ISI combinations less likely than this cannot move a BER of 1e-12
PROBABILITY_FLOOR = 1e-30

CODES = 8
PARAMETER_LENGTHS = {"gain": 3, "summer": 3}


class StatEyeError(ValueError):
    pass


# input files

def read_pulses(path, samples_per_ui=SAMPLES_PER_UI, ui=UI):
    """Time and one pulse column per CTLE code from a text table, as (time, {code: pulse})."""
    path = Path(path)
    if not path.is_file():
        raise StatEyeError(f"{path}: no such pulse file")
    header = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            tokens = text.replace(",", " ").split()
            try:
                rows.append([float(token) for token in tokens])
            except ValueError:
                if header is None and not rows:
                    header = tokens
                    continue
                raise StatEyeError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
            if len(tokens) != len(rows[0]):
                raise StatEyeError(f"{path}, line {number}: {len(tokens)} columns, the first row has "
                                   f"{len(rows[0])}")
    if len(rows) < 2 * samples_per_ui or len(rows[0]) < 2:
        raise StatEyeError(f"{path}: needs a time column, at least one pulse column and two UI of samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise StatEyeError(f"{path}: non-finite values")

    step = ui / samples_per_ui
    time = table[:, 0]
    expected = np.arange(len(time)) * step
    if np.max(np.abs(time - expected)) > 1e-3 * step:
        raise StatEyeError(f"{path}: time must start at 0 and advance by UI/{samples_per_ui} "
                           f"({step * 1e12:.4g} ps)")

    if header is None:
        codes = list(range(table.shape[1] - 1))
    else:
        if len(header) != table.shape[1]:
            raise StatEyeError(f"{path}: the header names {len(header)} columns, the table has {table.shape[1]}")
        codes = []
        for name in header[1:]:
            match = re.search(r"(\d+)$", name)
            if not match:
                raise StatEyeError(f"{path}: column {name!r} names no CTLE code")
            codes.append(int(match.group(1)))
    if len(set(codes)) != len(codes):
        raise StatEyeError(f"{path}: a CTLE code appears twice")
    return time, {code: table[:, index + 1] for index, code in enumerate(codes)}


def read_parameters(path, keys):
    """Numbers of the named records of a model parameter file, as {key: array}."""
    path = Path(path)
    if not path.is_file():
        raise StatEyeError(f"{path}: no such parameter file")
    records = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key, *tokens = text.split()
            try:
                values = np.array([float(token) for token in tokens])
            except ValueError:
                raise StatEyeError(f"{path}, line {number}: cannot read the record {key}") from None
            if key in records:
                raise StatEyeError(f"{path}, line {number}: second record {key}")
            if not np.all(np.isfinite(values)):
                raise StatEyeError(f"{path}, line {number}: non-finite value in {key}")
            records[key] = values
    missing = [key for key in keys if key not in records]
    if missing:
        raise StatEyeError(f"{path}: no record {', '.join(missing)}")
    return {key: records[key] for key in keys}


def ctle_table(values, source="ctle"):
    """The ctle record (a count, then a0, fz, fp1, fp2 per code) as an array of shape (count, 4)."""
    values = np.asarray(values, dtype=float)
    if values.size < 1 or values[0] != round(values[0]) or values[0] < 1:
        raise StatEyeError(f"{source}: the record must start with the number of codes")
    count = int(values[0])
    if values.size != 1 + 4 * count:
        raise StatEyeError(f"{source}: {count} codes need {4 * count} numbers, the record has {values.size - 1}")
    table = values[1:].reshape(count, 4)
    if np.any(table[:, 1:] <= 0):
        raise StatEyeError(f"{source}: every fz, fp1 and fp2 must be positive")
    return table


# front-end response and noise

@dataclass(frozen=True)
class FrontEnd:
    ctle: np.ndarray
    gain: tuple
    summer: tuple

    def magnitude(self, frequency, code):
        """|H(f)| from the CTLE input to the summer output at one CTLE code."""
        if not 0 <= code < len(self.ctle):
            raise StatEyeError(f"no CTLE code {code} in the front end ({len(self.ctle)} codes)")
        jf = 1j * np.asarray(frequency, dtype=float)
        a0, fz, fp1, fp2 = self.ctle[code]
        response = a0 * (1 + jf / fz) / ((1 + jf / fp1) * (1 + jf / fp2))
        for stage_gain, pole in (self.gain[:2], self.summer[:2]):
            response = response * stage_gain / (1 + jf / pole)
        return np.abs(response)

    def band(self, code):
        corners = [*self.ctle[code][1:], self.gain[1], self.summer[1]]
        return min(corners) / BAND_REACH, max(corners) * BAND_REACH

    def noise(self, code, input_rms=INPUT_NOISE):
        low, high = self.band(code)
        return noise_at_slicer(lambda frequency: self.magnitude(frequency, code), low, high, input_rms)


def read_front_end(path):
    records = read_parameters(path, ["ctle", *PARAMETER_LENGTHS])
    for key, length in PARAMETER_LENGTHS.items():
        if records[key].size != length:
            raise StatEyeError(f"{path}: the record {key} needs {length} numbers, it has {records[key].size}")
        if records[key][1] <= 0:
            raise StatEyeError(f"{path}: the pole of {key} must be positive")
    ctle = ctle_table(records["ctle"], f"{path}: ctle")
    if len(ctle) != CODES:
        raise StatEyeError(f"{path}: the ctle record holds {len(ctle)} codes, not {CODES}")
    return FrontEnd(ctle, tuple(records["gain"]), tuple(records["summer"]))


@dataclass(frozen=True)
class Noise:
    rms: float
    bandwidth: float
    peak_gain: float
    density: float


def noise_at_slicer(magnitude, low, high, input_rms=INPUT_NOISE, points_per_decade=POINTS_PER_DECADE):
    """Input noise that is white over the front end's own noise bandwidth, carried to the slicer.

    magnitude(f) gives |H(f)|, which must be flat below low and negligible above high.
    """
    if not 0 < low < high:
        raise StatEyeError("the integration band must have 0 < low < high")
    decades = math.log10(high / low)
    frequency = np.logspace(math.log10(low), math.log10(high), int(math.ceil(decades * points_per_decade)) + 1)
    power = np.asarray(magnitude(frequency), dtype=float) ** 2
    if power.shape != frequency.shape or not np.all(np.isfinite(power)):
        raise StatEyeError("the front-end magnitude is not finite over the band")

    # flat below the band, then the integral over log frequency
    integral = power[0] * low + trapezoid(power * frequency, np.log(frequency))
    if not integral > 0 or power[-1] * high > 1e-3 * integral:
        raise StatEyeError("the front end has not rolled off by the top of the integration band")

    index = int(np.argmax(power))
    peak = max(float(power[index]), float(np.asarray(magnitude(np.array([0.0])))[0] ** 2))
    if 0 < index < len(frequency) - 1:
        lower, upper = np.log10(frequency[index - 1]), np.log10(frequency[index + 1])
        refined = minimize_scalar(lambda x: -float(np.asarray(magnitude(np.array([10 ** x])))[0] ** 2),
                                  bounds=(lower, upper), method="bounded", options={"xatol": 1e-6})
        peak = max(peak, -refined.fun)
    if peak <= 0:
        raise StatEyeError("the front end has no gain")

    bandwidth = integral / peak
    density = input_rms ** 2 / bandwidth
    return Noise(rms=math.sqrt(density * integral), bandwidth=bandwidth, peak_gain=math.sqrt(peak),
                 density=density)


# statistical eye

def isi_distribution(cursors, step=VOLTAGE_STEP):
    """Values and probabilities of the sum of b h over equiprobable b = +1 or -1, on a voltage grid.

    Each cursor's mass is split between the two nearest grid points, which keeps the mean. The
    array spans only the reach of the cursors taken so far, centred on zero.
    """
    cursors = np.abs(np.asarray(cursors, dtype=float))
    cursors = cursors[cursors > step * 1e-3]
    pdf = np.ones(1)
    reach = 0
    for cursor in cursors:
        whole = int(cursor // step)
        part = cursor / step - whole
        block = 0.5 * pdf
        reach += whole + 1
        pdf = np.zeros(2 * reach + 1)
        for shift, weight in ((whole, 1 - part), (whole + 1, part), (-whole, 1 - part), (-whole - 1, part)):
            start = whole + 1 + shift
            pdf[start:start + block.size] += weight * block
    keep = pdf > PROBABILITY_FLOOR
    return (np.nonzero(keep)[0] - reach) * step, pdf[keep]


def _below(x, sigma):
    if sigma > 0:
        return ndtr(x / sigma)
    return np.where(x > 0, 1.0, np.where(x < 0, 0.0, 0.5))


def error_rate(main, values, probabilities, noise_rms, threshold):
    """BER of a slicer at one phase, averaged over equiprobable ones and zeros.

    The ISI is symmetric, so a zero errs at threshold u as a one errs at -u.
    """
    levels = main + values
    ones = _below(threshold - levels, noise_rms)
    zeros = _below(-threshold - levels, noise_rms)
    return 0.5 * float(np.dot(probabilities, ones + zeros))


def jitter_weights(jitter_rms, spacing):
    """Gaussian phase weights, each integrated over its own grid cell."""
    if jitter_rms <= 0:
        return np.ones(1)
    reach = int(math.ceil(JITTER_REACH * jitter_rms / spacing)) + 1
    edges = (np.arange(-reach, reach + 2) - 0.5) * spacing / jitter_rms
    return np.diff(ndtr(edges))


def refine(ber, factor=SUBPHASES):
    """BER at an odd number of sub-phases in each phase cell, the middle one on the phase itself.

    Near an eye edge the BER falls by a decade or more from one phase to the next, so a jitter
    integral over the raw phases overstates it. The sub-phases are interpolated linearly in
    Q^-1(BER), which is nearly linear in phase there. Next to a BER of exactly 0 or 1 the phase's
    own value is kept, which places a sharp edge midway between two phases.
    """
    ber = np.asarray(ber, dtype=float)
    level = -ndtri(np.clip(ber, 0.0, 1.0))
    offsets = (np.arange(factor) + 0.5) / factor - 0.5
    own = np.repeat(np.arange(ber.size), factor)
    fraction = np.tile(offsets, ber.size)
    other = np.clip(own + np.sign(fraction).astype(int), 0, ber.size - 1)
    smooth = np.isfinite(level[own]) & np.isfinite(level[other])
    with np.errstate(invalid="ignore"):
        between = level[own] + np.abs(fraction) * (level[other] - level[own])
    return np.where(smooth, ndtr(-np.where(smooth, between, 0.0)), ber[own])


def apply_jitter(ber, jitter_rms, spacing, factor=SUBPHASES):
    """Jittered BER on the sub-phase grid of refine()."""
    weights = jitter_weights(jitter_rms, spacing / factor)
    reach = len(weights) // 2
    padded = np.pad(refine(ber, factor), reach, mode="edge")
    return np.convolve(padded, weights, mode="valid")


@dataclass(frozen=True)
class Eye:
    margin_ui: float
    best_phase_ui: float
    eye_height: float
    phase_ui: np.ndarray
    ber: np.ndarray
    ber_static: np.ndarray
    left_ui: float
    right_ui: float
    noise_rms: float
    worst_offset: float
    target: float


def _edge(phase, log_ber, inside, outside, log_target):
    a, b = log_ber[inside], log_ber[outside]
    fraction = (log_target - a) / (b - a) if b != a else 0.0
    return phase[inside] + fraction * (phase[outside] - phase[inside])


def statistical_eye(pulse, noise_rms, tap=0.0, offsets=(OFFSET, -OFFSET), jitter_rms=JITTER, target=TARGET_BER,
                    baseline=0.0, samples_per_ui=SAMPLES_PER_UI, points_per_ui=POINTS_PER_UI, ui=UI,
                    step=VOLTAGE_STEP):
    """Bathtub and sampling-phase margin of a pulse response at the data-slicer input.

    pulse holds the slicer input in volts for one +1 bit, every UI/samples_per_ui from t = 0.
    The DFE tap is subtracted from the first post-cursor at every phase. Each slicer offset is
    a threshold shift, baseline a DC shift of the slicer input, and the worse offset is kept at
    every phase. Without a baseline both signs of an offset give the same BER, because the ISI of
    equiprobable bits is symmetric. Phases are in UI from t = 0.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 * samples_per_ui or not np.all(np.isfinite(pulse)):
        raise StatEyeError("the pulse must be a finite vector of at least two UI")
    if points_per_ui < MIN_POINTS_PER_UI:
        raise StatEyeError(f"at least {MIN_POINTS_PER_UI} phases a UI are needed, not {points_per_ui}")
    if noise_rms < 0 or jitter_rms < 0 or not 0 < target < 0.5 or not offsets:
        raise StatEyeError("noise and jitter must not be negative, the target BER must lie in (0, 0.5), "
                           "and at least one offset is needed")

    # resample and pad with zeros
    sample_time = np.arange(pulse.size) / samples_per_ui
    count = int(math.floor(sample_time[-1] * points_per_ui)) + 1
    fine = CubicSpline(sample_time, pulse)(np.arange(count) / points_per_ui)
    if fine.max() <= abs(fine.min()):
        raise StatEyeError("the pulse has no positive main cursor")
    window = int(round(PHASE_WINDOW_UI * points_per_ui))
    padding = window + points_per_ui
    fine = np.concatenate([np.zeros(padding), fine, np.zeros(padding)])
    peak = padding + int(np.argmax(fine[padding:padding + count]))
    phase_index = np.arange(peak - window, peak + window + 1)
    cursor_offsets = np.arange(-(phase_index[0] // points_per_ui) - 1,
                               (fine.size - phase_index[0]) // points_per_ui + 1) * points_per_ui
    cursor_offsets = cursor_offsets[cursor_offsets != 0]

    # ISI distribution and BER at each phase
    thresholds = [offset - baseline for offset in offsets]
    distributions = []
    per_offset = np.zeros((len(thresholds), phase_index.size))
    for column, index in enumerate(phase_index):
        where = index + cursor_offsets
        valid = (where >= 0) & (where < fine.size)
        cursors = fine[where[valid]]
        post = cursor_offsets[valid] == points_per_ui
        cursors = np.where(post, cursors - tap, cursors)
        values, probabilities = isi_distribution(cursors, step)
        distributions.append((fine[index], values, probabilities))
        for row, threshold in enumerate(thresholds):
            per_offset[row, column] = error_rate(fine[index], values, probabilities, noise_rms, threshold)
    static = per_offset.max(axis=0)

    # jitter and margin on the sub-phase grid
    spacing = ui / points_per_ui
    ber = apply_jitter(static, jitter_rms, spacing)
    sub = (np.arange(SUBPHASES) + 0.5) / SUBPHASES - 0.5
    phase = (np.repeat(phase_index - padding, SUBPHASES) + np.tile(sub, phase_index.size)) / points_per_ui
    log_ber = np.log10(np.maximum(ber, BER_FLOOR))
    lowest = np.flatnonzero(ber == ber.min())
    best = int(lowest[len(lowest) // 2]) if np.all(np.diff(lowest) == 1) else int(lowest[0])
    log_target = math.log10(target)

    if ber[best] > target:
        left = right = phase[best]
    else:
        first = best
        while first > 0 and ber[first - 1] <= target:
            first -= 1
        last = best
        while last < len(ber) - 1 and ber[last + 1] <= target:
            last += 1
        if first == 0 or last == len(ber) - 1:
            raise StatEyeError("the eye is open to the edge of the phase window, so its width is not known")
        left = _edge(phase, log_ber, first, first - 1, log_target)
        right = _edge(phase, log_ber, last, last + 1, log_target)

    worst_row = int(np.argmax(per_offset.sum(axis=1)))
    height = eye_height(distributions, best, noise_rms, jitter_rms, spacing, target)
    return Eye(margin_ui=float(right - left), best_phase_ui=float(phase[best]), eye_height=height,
               phase_ui=phase, ber=ber, ber_static=refine(static), left_ui=float(left), right_ui=float(right),
               noise_rms=float(noise_rms), worst_offset=float(offsets[worst_row]), target=target)


def eye_height(distributions, best, noise_rms, jitter_rms, spacing, target=TARGET_BER):
    """Range of slicer thresholds whose jittered BER is at most the target, at one sub-phase (0 if closed).

    distributions holds (main cursor, ISI values, probabilities) at each phase, and best counts
    sub-phases of refine().
    """
    owner, inside = divmod(best, SUBPHASES)
    reach = int(math.ceil(JITTER_REACH * jitter_rms / spacing)) + 2 if jitter_rms > 0 else 0
    last = len(distributions) - 1
    rows = [distributions[min(max(owner + shift, 0), last)] for shift in range(-reach, reach + 1)]
    where = reach * SUBPHASES + inside

    def excess(threshold):
        static = [error_rate(main, values, probabilities, noise_rms, threshold)
                  for main, values, probabilities in rows]
        rate = apply_jitter(static, jitter_rms, spacing)[where]
        return math.log10(max(rate, BER_FLOOR)) - math.log10(target)

    if excess(0.0) > 0:
        return 0.0
    main, values, _ = distributions[owner]
    top = abs(main) + np.abs(values).max() + 20 * noise_rms + 1e-3
    if excess(top) <= 0:
        raise StatEyeError("no threshold closes the eye, so its height is not known")
    return 2 * brentq(excess, 0.0, top, xtol=1e-7)


def plot_bathtub(eye, path, title=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(eye.phase_ui, np.log10(np.maximum(eye.ber, 1e-40)), linewidth=1.2)
    axes.axhline(math.log10(eye.target), color="grey", linewidth=0.8, linestyle="--")
    if eye.margin_ui > 0:
        axes.axvspan(eye.left_ui, eye.right_ui, color="tab:green", alpha=0.15)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("log10 BER")
    axes.set_ylim(-40, 0)
    axes.set_title(title or f"margin {eye.margin_ui:.3f} UI at BER {eye.target:g}", fontsize=10)
    axes.grid(True, linewidth=0.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# model bench entry

def code_margin(pulse, front_end, code, tap=0.0, input_rms=INPUT_NOISE, **options):
    """Statistical eye of one CTLE code with the noise of that code's own front-end response."""
    noise = front_end.noise(code, input_rms)
    return statistical_eye(pulse, noise.rms, tap=tap, **options), noise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.stateye",
                                     description="sampling-phase margin of the model's pulse response")
    parser.add_argument("pulses", help="text table of time and one summer-output pulse per CTLE code")
    parser.add_argument("parameters", help="model parameter file with the ctle, gain and summer records")
    parser.add_argument("--code", type=int, required=True, help="CTLE code")
    parser.add_argument("--tap", type=float, default=0.0, help="DFE tap in volts")
    parser.add_argument("--plot", help="write the bathtub to this PNG")
    args = parser.parse_args(argv)
    try:
        _, pulses = read_pulses(args.pulses)
        if args.code not in pulses:
            raise StatEyeError(f"{args.pulses}: no pulse for CTLE code {args.code}")
        front_end = read_front_end(args.parameters)
        eye, noise = code_margin(pulses[args.code], front_end, args.code, args.tap)
    except StatEyeError as error:
        print(f"makeflat.stateye: {error}", file=sys.stderr)
        return 2
    print(f"margin_ui = {eye.margin_ui:.4f}")
    print(f"best_phase_ui = {eye.best_phase_ui:.4f}")
    print(f"eye_height_mv = {eye.eye_height * 1e3:.2f}")
    print(f"noise_mv = {noise.rms * 1e3:.3f}")
    print(f"noise_bandwidth_ghz = {noise.bandwidth / 1e9:.4f}")
    if args.plot:
        plot_bathtub(eye, args.plot)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
