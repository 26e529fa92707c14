import os

# one BLAS thread, because the fit's many small factorisations ran about 25 times slower when they
# spread over cores that other runs already load
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse
import re
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from makeflat import channel, characterise, ngspice, prbs

ROOT = ngspice.ROOT
PORT_NAMES = ("tx_p", "tx_n", "rx_p", "rx_n")
TRANSMITTER = (0, 1)
RECEIVER = (2, 3)
PORT_IMPEDANCE = 50.0

BAND_START = 10e6
BAND_EDGE = 3.2e9
FIT_LIMIT = 10e9
LATEST_START = 50e6
SDD21_TOLERANCE_DB = 0.5
SDD22_TOLERANCE = 0.02

# a measured file may exceed unity by the error of the instrument, about 0.1 dB on a thru and the
# noise on small terms, so up to 1.02 the file is accepted and its fit made passive, and beyond it
# the file is refused
PASSIVITY_TOLERANCE = 0.02
# a series resistance alone gives exactly 1 at DC, which a fit would cross
DC_SINGULAR_VALUE = 0.999
CONSTANT_LIMIT = 0.95
ENFORCED_SINGULAR_VALUE = 0.995
ENFORCEMENT_ROUNDS = 60
ENFORCEMENT_HOLD = 0.1
SWEEP_TOP = 100e9

# the band limit blurs the onset of the thru's impulse response by a few tenths of a nanosecond
ONSET_FRACTION = 0.01
DELAY_MARGIN = 0.5e-9

REAL_POLES = 6
HIGH_POLES = 16
LOW_POLES_LIMIT = 24
LOW_BAND_POLES = 4
DAMPING = 0.05
RELOCATIONS = 10
ATTEMPTS = 3
ECHO_LOSS_DB = 10.0
DC_WEIGHT = 10.0
STATE_CONDUCTANCE = 1e-3

# a state faster than the lane's time step costs the lane more steps, so relocated poles are held
# within POLE_LIMIT; an order-288 fit with poles near 48 GHz ran the lane past its time limit
POLE_LIMIT = 12e9

# echo pieces, gated after each round trip with a raised-cosine edge, and a tenth of the period
# kept for the band limit's ringing before time zero
ECHO_GATE = (0.1e-9, 0.5e-9)
NEGATIVE_TIME = 0.1
ECHO_PIECES = 3
ECHO_FLOOR = 0.004
ECHO_FLOOR_RELATIVE = 0.03

# dc trend of each leg's loss, a + b sqrt(f) + c f with b and c at least 0, over at least DC_POINTS
DC_BAND = 100e6
DC_POINTS = 8
OUTLIER_DB = 0.5

# a quarter turn of the thru's phase a step, and the pulse's whole window within the period
PHASE_STEP_LIMIT = np.pi / 2
THRU_FLOOR = 0.05

# pulse bench as the lane's transmitter, one bit of 1.0 Vppd behind 50 ohm a side with 60 ps edges
UI = characterise.UI
TX_EDGE = characterise.TX_EDGE
TX_SWING = 1.0
LAUNCH = 1e-9
WINDOW = 100e-9
# a low-loss cable's pulse peak read 0.7% low at 5 ps steps against 1 ps, and 0.09% at 2 ps
TIME_STEP = 2e-12
SAMPLES_PER_UI = 64
PRECURSORS = 2
POSTCURSORS = 20
PULSE_TAIL = 8
# 1 mV or 1% of the peak, whichever is larger, since making a file up to 2% active passive moved
# its pulse by about half its excess
PULSE_TOLERANCE = 1e-3
PULSE_TOLERANCE_FRACTION = 0.01

# transient cost, PRBS7 through the channel alone at the lane's own integration setting
COST_BITS = 128
COST_LADDER = ROOT / "channel" / "chan_14db.spice"

# a fitted channel alone runs as fast as the ladder, but the lane behind it took several times the
# ladder's Newton iterations at ss_hot, so the cost is also measured with the receiver's input cells
# behind the channel
FRONT_END_CELLS = ("rx_pad", "rx_term", "ctle", "gain_stage", "bias")
FRONT_END_CORNER = "ss_hot"
FRONT_END_BITS = 18

LAYOUT = (("transfer", RECEIVER, TRANSMITTER), ("tx reflection", TRANSMITTER, TRANSMITTER),
          ("rx reflection", RECEIVER, RECEIVER))


class UserChannelError(Exception):
    pass


# reading

def parse_ports(text):
    """The file's port numbers of tx_p, tx_n, rx_p and rx_n, from text such as '1 3 2 4'."""
    try:
        ports = tuple(int(value) for value in str(text).replace(",", " ").split())
    except ValueError:
        ports = ()
    if len(ports) != 4 or sorted(ports) != [1, 2, 3, 4]:
        raise UserChannelError(f"the port order must be four distinct port numbers 1 to 4 for tx_p tx_n rx_p "
                               f"rx_n, not '{text}'")
    return ports


def read_network(path):
    """Frequencies and S matrices of a four-port Touchstone file, in the file's port order."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise UserChannelError(f"{path} does not exist")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise UserChannelError(f"{path} is not a readable Touchstone file ({error})") from None
    if network.nports != 4:
        raise UserChannelError(f"{path} has {network.nports} ports, a differential channel needs 4")
    freq = np.asarray(network.f, dtype=float)
    matrix = np.asarray(network.s, dtype=complex)
    if freq.size < 16 or freq[0] < 0 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(matrix)):
        raise UserChannelError(f"{path} holds no usable frequency data")
    if np.any(np.abs(np.asarray(network.z0) - PORT_IMPEDANCE) > 1e-6):
        raise UserChannelError(f"{path} is not referred to {PORT_IMPEDANCE:g} ohm")
    if freq[-1] < BAND_EDGE:
        raise UserChannelError(f"{path} ends at {freq[-1] / 1e9:.2f} GHz, below the {BAND_EDGE / 1e9:g} GHz "
                               f"band edge")
    first = freq[freq > 0][0]
    if first > LATEST_START:
        raise UserChannelError(f"{path} starts at {first / 1e6:.0f} MHz, above the {LATEST_START / 1e6:g} MHz "
                               f"from which DC is extrapolated")
    return freq, matrix


def reorder(matrix, ports):
    """The file's matrices in the order tx_p, tx_n, rx_p, rx_n."""
    index = np.array(ports) - 1
    return matrix[:, index][:, :, index]


def check_pairing(freq, matrix, ports):
    """Refuse a port order whose thru pairs are not the largest transfer terms of the file."""
    band = (freq > 0) & (freq <= BAND_EDGE)
    size = np.abs(matrix[band]).mean(axis=0)
    size = (size + size.T) / 2
    pairings = (((0, 1), (2, 3)), ((0, 2), (1, 3)), ((0, 3), (1, 2)))
    best = max(pairings, key=lambda pairing: size[pairing[0]] + size[pairing[1]])
    stated = {frozenset((ports[0] - 1, ports[2] - 1)), frozenset((ports[1] - 1, ports[3] - 1))}
    if {frozenset(pair) for pair in best} == stated:
        return
    (a, b), (c, d) = best
    others = ", ".join(f"{size[pair]:.3f}" for pairing in pairings if pairing != best for pair in pairing)
    raise UserChannelError(
        f"port order {' '.join(map(str, ports))} makes thrus of ports {ports[0]}-{ports[2]} and "
        f"{ports[1]}-{ports[3]}, but the largest transfer terms are S{b + 1}{a + 1} and S{d + 1}{c + 1} "
        f"(mean magnitude {size[a, b]:.3f} and {size[c, d]:.3f} to {BAND_EDGE / 1e9:g} GHz against {others}), "
        f"which the order {a + 1} {c + 1} {b + 1} {d + 1} would pair")


def largest_singular_value(matrix):
    return np.linalg.svd(matrix, compute_uv=False)[..., 0]


def check_passive(freq, matrix, path):
    values = largest_singular_value(matrix)
    worst = int(np.argmax(values))
    if values[worst] > 1 + PASSIVITY_TOLERANCE:
        raise UserChannelError(f"{path} is not passive: its largest singular value is {values[worst]:.4f} at "
                               f"{freq[worst] / 1e6:.0f} MHz, beyond the {1 + PASSIVITY_TOLERANCE:g} that "
                               f"measurement error explains")
    return float(values[worst]), float(freq[worst])


def mixed(matrix):
    """SDD21 and SDD22 of matrices in the order tx_p, tx_n, rx_p, rx_n."""
    sdd21 = (matrix[:, 2, 0] - matrix[:, 2, 1] - matrix[:, 3, 0] + matrix[:, 3, 1]) / 2
    sdd22 = (matrix[:, 2, 2] - matrix[:, 2, 3] - matrix[:, 3, 2] + matrix[:, 3, 3]) / 2
    return sdd21, sdd22


@dataclass
class DCPoint:
    legs: tuple
    source: str
    band: tuple = (0.0, 0.0)
    left_out: int = 0
    departures: dict = field(default_factory=dict)

    @property
    def sdd21(self):
        return float(np.mean(self.legs))


def leg_thrus(matrix):
    """Thru magnitudes of the two legs, forward and reverse averaged, in the order tx_p tx_n rx_p rx_n."""
    return [np.abs(matrix[:, far, near] + matrix[:, near, far]) / 2 for near, far in ((0, 2), (1, 3))]


def trend_band(freq):
    """Points of the low band that the trend uses: the first point left out, DC_POINTS at least."""
    above = np.flatnonzero(freq > 0)[1:]
    if len(above) < DC_POINTS:
        raise UserChannelError(f"the file has {len(above) + 1} points above DC, too few for a DC trend")
    top = max(DC_BAND, freq[above[DC_POINTS - 1]])
    return above[freq[above] <= top]


def loss_trend(freq, thru):
    """Coefficients a, b, c of a loss a + b sqrt(f) + c f in dB over the trend band, b and c at least 0."""
    from scipy.optimize import lsq_linear

    freq = np.asarray(freq, dtype=float)
    points = trend_band(freq)
    loss = -20 * np.log10(np.maximum(np.abs(np.asarray(thru)[points]), 1e-12))
    scale = freq[points[-1]]
    system = np.column_stack([np.ones(len(points)), np.sqrt(freq[points] / scale), freq[points] / scale])
    solution = lsq_linear(system, loss, bounds=([-np.inf, 0, 0], [np.inf, np.inf, np.inf])).x
    return solution[0], solution[1] / np.sqrt(scale), solution[2] / scale


def trend_loss(coefficients, freq):
    a, b, c = coefficients
    return a + b * np.sqrt(freq) + c * np.asarray(freq)


def dc_trend(freq, thru):
    """DC thru magnitude of one leg: the loss trend at 0 Hz, never below the largest thru of its band."""
    freq = np.asarray(freq, dtype=float)
    points = trend_band(freq)
    value = 10 ** (-loss_trend(freq, thru)[0] / 20)
    return float(min(1.0, max(value, np.max(np.abs(np.asarray(thru)[points])))))


def dc_point(freq, matrix):
    """DC thru of each leg of matrices in the order tx_p tx_n rx_p rx_n, shared with the budget.

    A file's own 0 Hz point is used as it is. Otherwise each leg's loss is trended over the low band
    without the first point, since a VNA's lowest point is often its worst, and the first point's
    departure from the trend is kept for each of the four thru terms.
    """
    freq = np.asarray(freq, dtype=float)
    matrix = np.asarray(matrix)
    if freq[0] == 0:
        return DCPoint(tuple(float(thru[0]) for thru in leg_thrus(matrix)), "file")
    legs, departures = [], {}
    for (near, far), thru in zip(((0, 2), (1, 3)), leg_thrus(matrix)):
        legs.append(dc_trend(freq, thru))
        expected = trend_loss(loss_trend(freq, thru), freq[0])
        for row, column in ((far, near), (near, far)):
            loss = -20 * np.log10(max(abs(matrix[0, row, column]), 1e-12))
            departures[(row, column)] = float(expected - loss)
    points = trend_band(freq)
    return DCPoint(tuple(legs), "trend", (float(freq[points[0]]), float(freq[points[-1]])), 1, departures)


def first_point_outlier(dc):
    """The largest departure of the first point's thru terms from the trend, when beyond OUTLIER_DB."""
    if not dc.departures:
        return None
    term, departure = max(dc.departures.items(), key=lambda item: abs(item[1]))
    return (term, departure) if abs(departure) > OUTLIER_DB else None


def repair_first_point(matrix, dc):
    """The matrices with each first-point thru term that departs beyond OUTLIER_DB brought to the trend."""
    repaired = np.array(matrix, dtype=complex)
    for (row, column), departure in dc.departures.items():
        if abs(departure) > OUTLIER_DB:
            repaired[0, row, column] *= 10 ** (-departure / 20)
    return repaired


def with_dc(freq, matrix, dc):
    """The data with a DC point, scaled to a largest singular value of DC_SINGULAR_VALUE at most.

    Where the file has no DC point, each thru is the DC trend with zero phase, crosstalk is zero and
    each end reflects as a series resistance would, one less the thru.
    """
    matrix = np.array(matrix, dtype=complex)
    supplied = freq[0] > 0
    if supplied:
        point = np.zeros((4, 4))
        for (near, far), value in zip(((0, 2), (1, 3)), dc.legs):
            point[far, near] = point[near, far] = value
            point[near, near] = point[far, far] = 1.0 - value
        freq = np.concatenate([[0.0], freq])
        matrix = np.concatenate([point[None], matrix])
    matrix[0] = matrix[0].real
    largest = largest_singular_value(matrix[0])
    if largest > DC_SINGULAR_VALUE:
        matrix[0] *= DC_SINGULAR_VALUE / largest
    return freq, matrix, supplied


# frequency step

def grid_check(freq, sdd21, path):
    """Refuse a step that aliases the thru's phase or cannot hold the delay and the pulse's window.

    Each step's phase turn is read as the smallest clockwise turn that the wrapped phase allows, so
    an aliased step still gives the least delay that the file can have.
    """
    freq = np.asarray(freq, dtype=float)
    sdd21 = np.asarray(sdd21)
    pairs = np.flatnonzero((freq[:-1] > 0) & (freq[1:] <= BAND_EDGE) & (np.abs(sdd21[:-1]) >= THRU_FLOOR)
                           & (np.abs(sdd21[1:]) >= THRU_FLOOR))
    if not len(pairs):
        raise UserChannelError(f"{path} has no thru above {THRU_FLOOR:g} in two neighbouring points to "
                               f"{BAND_EDGE / 1e9:g} GHz")
    turns = np.mod(-np.angle(sdd21[pairs + 1] / sdd21[pairs]), 2 * np.pi)
    delay = float(np.median(turns / (2 * np.pi * np.diff(freq)[pairs])))
    window = (PRECURSORS + POSTCURSORS + 2) * UI
    needed = min(PHASE_STEP_LIMIT / (2 * np.pi * delay) if delay > 0 else np.inf, 1.0 / (delay + window))
    steps = np.diff(freq[(freq > 0) & (freq <= FIT_LIMIT)])
    step = float(np.max(steps)) if len(steps) else float(freq[-1])
    if step <= needed * (1 + 1e-6):
        return delay, needed
    turn = 2 * np.pi * step * delay
    raise UserChannelError(
        f"{path} has a frequency step of {step / 1e6:.1f} MHz, too coarse for its thru: at a delay of at least "
        f"{delay * 1e9:.2f} ns the phase turns {turn:.2f} rad a step against {PHASE_STEP_LIMIT:.2f}, and the "
        f"pulse's {window * 1e9:.1f} ns window must fit in the period, so the file needs a step of "
        f"{np.floor(needed / 1e5) / 10:.1f} MHz or less")


# bulk delay

def uniform(freq, values, delay=0.0):
    """Values on an even grid from DC, interpolated with the delay taken out where the file is uneven."""
    step = freq[1] - freq[0]
    if freq[0] == 0 and np.allclose(np.diff(freq), step, rtol=1e-6):
        return freq, values
    step = max(np.min(np.diff(freq)), freq[-1] / 20000)
    grid = np.arange(int(freq[-1] / step) + 1) * step
    turned = values * np.exp(2j * np.pi * freq * delay)
    resampled = np.interp(grid, freq, turned.real) + 1j * np.interp(grid, freq, turned.imag)
    return grid, resampled * np.exp(-2j * np.pi * grid * delay)


def phase_delay(freq, sdd21):
    band = (freq > 0) & (freq <= BAND_EDGE)
    return float(-np.polyfit(2 * np.pi * freq[band], np.unwrap(np.angle(sdd21[band])), 1)[0])


def bulk_delay(freq, sdd21):
    """The bulk delay, ONSET_FRACTION's onset of the thru's impulse response less DELAY_MARGIN, and the onset."""
    keep = freq <= FIT_LIMIT
    grid, values = uniform(freq[keep], sdd21[keep], phase_delay(freq, sdd21))
    window = np.kaiser(2 * len(grid) - 1, 6)[len(grid) - 1:]
    points = 1 << int(np.ceil(np.log2(20 * len(grid))))
    impulse = np.fft.irfft(values * window, points)
    step = 1.0 / (points * (grid[1] - grid[0]))
    peak = int(np.argmax(impulse))
    if impulse[peak] <= 0:
        raise UserChannelError("the thru's impulse response has no positive peak")
    below = np.flatnonzero(impulse[:peak] <= ONSET_FRACTION * impulse[peak])
    onset = (below[-1] + 1) * step if len(below) else 0.0
    return max(0.0, onset - DELAY_MARGIN), onset


def take_delay(freq, matrix, delay, sign=1):
    """The transfer terms turned by exp(+jwt), which takes the delay out (sign -1 puts it back)."""
    turned = np.array(matrix, dtype=complex)
    rotation = np.exp(sign * 2j * np.pi * np.asarray(freq) * delay)[:, None, None]
    turned[:, 2:, :2] *= rotation
    turned[:, :2, 2:] *= rotation
    return turned


# model

@dataclass
class Block:
    name: str
    rows: tuple
    columns: tuple
    poles: np.ndarray
    residues: np.ndarray
    constants: np.ndarray
    delay: float = 0.0


@dataclass
class Model:
    delay: float
    fit_top: float
    blocks: list = field(default_factory=list)

    @property
    def order(self):
        return sum(model_order(block.poles) for block in self.blocks)

    @property
    def delays(self):
        return sorted({block.delay for block in self.blocks if block.delay > 0})

    def entries(self):
        """(row, column, block number, residues, constant) of every response."""
        for number, block in enumerate(self.blocks):
            for a, row in enumerate(block.rows):
                for b, column in enumerate(block.columns):
                    yield row, column, number, block.residues[a, b], block.constants[a, b]
                    if block.rows != block.columns:
                        yield column, row, number, block.residues[a, b], block.constants[a, b]


def model_order(poles):
    return int(np.sum(np.where(poles.imag == 0, 1, 2)))


def partial_fractions(poles, freq):
    """1/(s-p) and, for complex poles, 1/(s-p*), shape (frequencies, poles)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
    direct = 1.0 / (s - poles[None, :])
    mirror = np.where(poles.imag == 0, 0, 1.0 / (s - np.conj(poles)[None, :]))
    return direct, mirror


def response(model, freq, parts=False):
    """S matrices of the realised model, each block behind its delay, or {delay: matrices} by delay."""
    freq = np.asarray(freq, dtype=float)
    result = {}
    fractions = [partial_fractions(block.poles, freq) for block in model.blocks]
    for row, column, number, residues, constant in model.entries():
        delay = model.blocks[number].delay
        direct, mirror = fractions[number]
        values = (direct @ residues + mirror @ np.conj(residues) + constant) * np.exp(-2j * np.pi * freq * delay)
        result.setdefault(delay, np.zeros((len(freq), 4, 4), dtype=complex))[:, row, column] += values
    if parts:
        return result
    return sum(result.values(), np.zeros((len(freq), 4, 4), dtype=complex))


# echo split

def gate(time, start):
    """Raised-cosine step from 0 to 1 over ECHO_GATE after start."""
    low, high = start + ECHO_GATE[0], start + ECHO_GATE[1]
    rise = np.clip((time - low) / (high - low), 0, 1)
    return (1 - np.cos(np.pi * rise)) / 2


def echo_pieces(freq, data, round_trip, scale=None):
    """Split 2x2 responses on an even grid from DC into pieces behind whole round trips.

    The impulse response is cut after each round trip, and piece k, shifted by k round trips, is
    returned where it is worth fitting. The first piece is the data less the others, so the pieces
    sum exactly to the data at every point. Returns [(k, values)], the first with k 0.
    """
    step = freq[1] - freq[0]
    points = 2 * (len(freq) - 1)
    period = 1.0 / step
    time = np.arange(points) / (points * step)
    impulse = np.fft.irfft(data, points, axis=0)
    end = (1 - NEGATIVE_TIME) * period
    # the slow tail of the low band reaches past every cut and is fitted well enough in the first
    # piece, so a piece is judged above two echo spacings
    band = (freq >= 2 / round_trip) & (freq <= BAND_EDGE)
    pieces = []
    for k in range(1, ECHO_PIECES + 1):
        if k * round_trip + ECHO_GATE[1] >= end - ECHO_GATE[1]:
            break
        window = gate(time, k * round_trip) * (1 - gate(time, (k + 1) * round_trip))
        if k == ECHO_PIECES or (k + 1) * round_trip + ECHO_GATE[1] >= end - ECHO_GATE[1]:
            window = gate(time, k * round_trip) * (1 - gate(time, end - ECHO_GATE[1]))
        values = np.fft.rfft(impulse * window[:, None, None], axis=0)[:len(freq)]
        values *= np.exp(2j * np.pi * freq * k * round_trip)[:, None, None]
        size = largest_singular_value(values[band])
        if scale is not None:
            size = size / np.maximum(scale[band], 1e-12)
        if np.max(size) < (ECHO_FLOOR_RELATIVE if scale is not None else ECHO_FLOOR):
            break
        pieces.append((k, values))
    first = data - sum((values * np.exp(-2j * np.pi * freq * k * round_trip)[:, None, None]
                        for k, values in pieces), np.zeros_like(data))
    return [(0, first)] + pieces


def even_grid(freq, matrix):
    """Matrices on an even grid from DC, each term interpolated as it stands."""
    grid, _ = uniform(freq, matrix[:, 0, 0])
    if len(grid) == len(freq):
        return freq, matrix
    result = np.zeros((len(grid),) + matrix.shape[1:], dtype=complex)
    for index in np.ndindex(matrix.shape[1:]):
        result[(slice(None),) + index] = uniform(freq, matrix[(slice(None),) + index])[1]
    return grid, result


# fit

def initial_poles(freq, round_trip, echo_edge, scale):
    """Real poles spread over the band, complex poles one echo spacing apart up to echo_edge, wider above.

    A low-loss channel spreads the linear poles so far apart that none falls below a few hundred
    MHz, and its reflection then missed the first point by 0.016, so a few more start log-spaced
    from twice the first point.
    """
    top = freq[-1]
    real = -2 * np.pi * np.geomspace(freq[freq > 0][0] / 10, min(3 * top, POLE_LIMIT), REAL_POLES)
    spacing = 1.0 / max(2 * round_trip, 1e-9)
    edge = float(np.clip(echo_edge, 4 * spacing, top / 2))
    low = int(np.clip(round(scale * edge / spacing), 2, LOW_POLES_LIMIT))
    high = int(round(scale * HIGH_POLES))
    centres = np.concatenate([np.linspace(edge / low, edge, low), np.linspace(edge, 1.1 * top, high + 1)[1:]])
    first = 2 * freq[freq > 0][0]
    if LOW_BAND_POLES and centres[0] > 2 * first:
        centres = np.concatenate([np.geomspace(first, centres[0], LOW_BAND_POLES + 1)[:-1], centres])
    return np.concatenate([real, 2 * np.pi * centres * (-DAMPING + 1j)])


def limit_poles(poles):
    """Poles beyond POLE_LIMIT brought in to it along their own angle."""
    size = np.abs(poles)
    limit = 2 * np.pi * POLE_LIMIT
    return np.where(size > limit, poles * limit / np.maximum(size, 1e-300), poles)


def relocate(freq, data, poles, constant):
    """Poles of a 2x2 set of responses, relocated by skrf's vector fit on the points above DC."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    keep = freq > 0
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq[keep], unit="Hz"), s=data[keep], z0=PORT_IMPEDANCE)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter = VectorFitting(network)
        fitter.poles = poles
        fitter.max_iterations = RELOCATIONS
        fitter.vector_fit(init_pole_spacing="custom", fit_constant=constant)
    return limit_poles(fitter.poles)


def basis(poles, freq, shift=0.0):
    """Columns of the real and imaginary residue parts on fixed poles, behind a delay of shift."""
    direct, mirror = partial_fractions(poles, freq)
    real = poles.imag == 0
    turn = np.exp(-2j * np.pi * np.asarray(freq) * shift)[:, None]
    return np.concatenate([direct + mirror, (1j * (direct - mirror))[:, ~real]], axis=1) * turn


def unpack(poles, solution):
    real = poles.imag == 0
    residues = solution[:len(poles)].astype(complex)
    residues[~real] += 1j * solution[len(poles):len(poles) + np.sum(~real)]
    return residues


def solve_residues(freq, data, pieces, constants=None, weight=None):
    """Residues of every piece, and the first piece's constants unless given, on fixed poles.

    pieces holds (poles, shift) and the pieces are solved together against the whole 2x2 data, so a
    slow tail that the echo cut shares out lands wherever it is cheapest. skrf's own DC enforcement
    moved the transfer fit by 3 dB at 3.2 GHz, so the residues are solved here by least squares,
    with the DC row weighted to hold it.
    """
    fixed = constants is not None
    columns = np.concatenate([basis(poles, freq, shift) for poles, shift in pieces]
                             + [np.ones((len(freq), 0 if fixed else 1))], axis=1)
    weight = np.ones(len(freq)) if weight is None else np.asarray(weight, dtype=float)
    weight = (weight * np.where(freq == 0, DC_WEIGHT * np.sqrt(len(freq)), 1.0))[:, None]
    system = np.vstack([(columns * weight).real, (columns * weight).imag])
    scale = np.linalg.norm(system, axis=0)
    scale[scale == 0] = 1
    residues = [np.zeros((2, 2, len(poles)), dtype=complex) for poles, _ in pieces]
    constants = np.array(constants, dtype=float) if fixed else np.zeros((2, 2))
    spans = [columns_count(poles) for poles, _ in pieces]
    starts = np.cumsum([0] + spans)
    for a in range(2):
        for b in range(2):
            target = (data[:, a, b] - constants[a, b]) * weight[:, 0]
            if not np.any(target):
                continue
            solution = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]), rcond=None)[0]
            solution /= scale
            for index, (poles, _) in enumerate(pieces):
                residues[index][a, b] = unpack(poles, solution[starts[index]:starts[index + 1]])
            if not fixed:
                constants[a, b] = solution[-1]
    return residues, constants


def columns_count(poles):
    return len(poles) + int(np.sum(poles.imag != 0))


def bounded(constants):
    left, values, right = np.linalg.svd(constants)
    return left @ np.diag(np.minimum(values, CONSTANT_LIMIT)) @ right


def differential(values):
    return (values[:, 0, 0] - values[:, 0, 1] - values[:, 1, 0] + values[:, 1, 1]) / 2


def block_error(name, freq, data, values):
    """A transfer block's largest SDD21 error in dB, or a reflection block's largest |difference|."""
    band = (freq >= BAND_START) & (freq <= BAND_EDGE)
    expected, fitted = differential(data[band]), differential(values[band])
    if name == "transfer":
        return float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(expected)))))
    return float(np.max(np.abs(fitted - expected)))


def transfer_weight(freq, sdd21):
    """Weights that even out the transfer's relative error in band, since its dB error is checked."""
    size = np.maximum(np.abs(sdd21), 1e-3 * np.max(np.abs(sdd21)))
    edge = np.abs(sdd21[np.argmin(np.abs(freq - BAND_EDGE))])
    return np.sqrt(np.max(np.abs(sdd21)) / np.maximum(size, edge))


def fit_layout(name, rows, columns, freq, data, delay, echo_edge, target, sdd21):
    """One block and its echo pieces, each on its own poles and all solved together: more poles
    until the block meets target and is passive on its own."""
    transfer = name == "transfer"
    pieces = echo_pieces(freq, data, 2 * delay, sdd21 if transfer else None)
    base = delay if transfer else 0.0

    weight = transfer_weight(freq, sdd21) if transfer else None
    best = None
    for attempt in range(ATTEMPTS):
        poles = [relocate(freq, values, initial_poles(freq, delay + DELAY_MARGIN, echo_edge, 1.5 ** attempt),
                          not transfer and k == 0) for k, values in pieces]
        layout = [(pole_set, 2 * k * delay) for pole_set, (k, _) in zip(poles, pieces)]
        residues, constants = solve_residues(freq, data, layout, np.zeros((2, 2)) if transfer else None, weight)
        if largest_singular_value(constants) > CONSTANT_LIMIT:
            residues, constants = solve_residues(freq, data, layout, bounded(constants), weight)
        blocks = [Block(name if k == 0 else f"{name} echo {k}", rows, columns, pole_set, residue_set,
                        constants if k == 0 else np.zeros((2, 2)), 2 * k * delay)
                  for (k, _), pole_set, residue_set in zip(pieces, poles, residues)]
        alone = Model(delay, float(freq[-1]), blocks)
        error = block_error(name, freq, data, response(alone, freq)[:, rows][:, :, columns])
        active = largest_singular_value(response(alone, sweep(alone))).max() > 1.0
        score = (active, error > target, error)
        if best is None or score < best[0]:
            best = (score, blocks)
        if not any(score[:2]):
            break
    for block in best[1]:
        block.delay += base
    return best[1]


def fit(freq, core, delay):
    """Vector fit of the core in three blocks and their echo pieces.

    The transfer terms have no constant and the reflections' constants stay below unity, so that the
    model is passive at infinity. An echo piece has no constant either and sits behind its round trips.
    """
    keep = freq <= FIT_LIMIT
    freq, core = even_grid(freq[keep], core[keep])
    sdd21 = np.abs(differential(core[:, 2:, :2]))
    beyond = np.flatnonzero(sdd21 <= 10 ** (-ECHO_LOSS_DB / 20))
    echo_edge = freq[beyond[0]] if len(beyond) else freq[-1]
    targets = {"transfer": SDD21_TOLERANCE_DB / 2, "tx reflection": SDD22_TOLERANCE / 2,
               "rx reflection": SDD22_TOLERANCE / 2}
    model = Model(delay, float(freq[-1]))
    for name, rows, columns in LAYOUT:
        model.blocks += fit_layout(name, rows, columns, freq, core[:, rows][:, :, columns], delay, echo_edge,
                                   targets[name], sdd21)
    return model


# passivity

def sweep(model):
    """Frequencies of the realised network's passivity test: dense enough for its longest delay in band."""
    longest = max([block.delay for block in model.blocks] + [1e-9])
    dense = np.linspace(0, 1.5 * model.fit_top, int(1.5 * model.fit_top * 32 * longest) + 2)
    return np.unique(np.concatenate([np.geomspace(1e3, 1e8, 200), dense]))


def beyond(model):
    return np.geomspace(1.5 * model.fit_top, max(SWEEP_TOP, 20 * model.fit_top), 400)


def passivity(model):
    """Largest singular value of the realised network and its frequency.

    In band and to 1.5 times the fit's top the whole network is swept on a step of a 32nd of a turn
    of its longest delay. Beyond it the delayed parts add with any phase, so their singular values
    are summed.
    """
    freq = sweep(model)
    values = largest_singular_value(response(model, freq))
    above = beyond(model)
    bound = sum(largest_singular_value(part) for part in response(model, above, parts=True).values())
    freq, values = np.concatenate([freq, above]), np.concatenate([values, bound])
    worst = int(np.argmax(values))
    return float(values[worst]), float(freq[worst])


def enforce(model):
    """Perturb the residues until no singular value exceeds 1; True when that is reached.

    Each term moves on the poles and delays of every block that holds it, so a ripple of the echo can
    be followed, and the constants stay. Pushing the excess down to 0.995 rather than to just under 1
    ends in a few rounds.
    """
    groups = {}
    for number, block in enumerate(model.blocks):
        for a, row in enumerate(block.rows):
            for b, column in enumerate(block.columns):
                groups.setdefault((row, column), []).append((number, a, b))
    dense = sweep(model)
    coarse = np.unique(np.concatenate([np.geomspace(1e3, 1e8, 200), np.linspace(0, 1.5 * model.fit_top, 3001),
                                       beyond(model)]))
    for _ in range(ENFORCEMENT_ROUNDS):
        largest, _ = passivity(model)
        if largest <= 1.0:
            return True
        values = largest_singular_value(response(model, dense))
        hot = np.flatnonzero(values > ENFORCED_SINGULAR_VALUE)
        near = np.unique(np.clip(np.concatenate([hot + shift for shift in range(-4, 5)]), 0, len(dense) - 1))
        freq = np.unique(np.concatenate([coarse, dense[near]]))
        left, singular, right = np.linalg.svd(response(model, freq))
        excess = np.einsum("fik,fk,fkj->fij", left, np.maximum(singular - ENFORCED_SINGULAR_VALUE, 0), right)
        excess = (excess + np.transpose(excess, (0, 2, 1))) / 2

        # points without excess beyond the band hold the fit with a tenth of the weight, so that
        # each round takes more of the excess out where it is
        weight = np.where((singular[:, 0] > ENFORCED_SINGULAR_VALUE) | (freq <= BAND_EDGE), 1.0, ENFORCEMENT_HOLD)
        for (row, column), members in groups.items():
            target = excess[:, row, column] * weight
            if not np.any(target):
                continue
            columns, spans = [], []
            for number, a, b in members:
                block = model.blocks[number]
                direct, mirror = partial_fractions(block.poles, freq)
                real = block.poles.imag == 0
                turn = np.exp(-2j * np.pi * freq * block.delay)[:, None]
                columns.append(np.concatenate([direct + mirror, (1j * (direct - mirror))[:, ~real]], axis=1) * turn)
                spans.append(columns[-1].shape[1])
            system = np.concatenate(columns, axis=1) * weight[:, None]
            system = np.vstack([system.real, system.imag])
            scale = np.linalg.norm(system, axis=0)
            scale[scale == 0] = 1
            solution = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]), rcond=None)[0]
            solution /= scale
            for (number, a, b), start, span in zip(members, np.cumsum([0] + spans[:-1]), spans):
                block = model.blocks[number]
                real = block.poles.imag == 0
                part = solution[start:start + span]
                block.residues[a, b, :] -= part[:len(block.poles)]
                block.residues[a, b, ~real] -= 1j * part[len(block.poles):]
    largest, _ = passivity(model)
    return largest <= 1.0


# subcircuit

def _number(value):
    return f"{value:.9g}"


def subcircuit(model, name, comments):
    """SPICE subcircuit of the model.

    Each port is a 50 ohm Norton source whose current carries the reflected wave w, summed on the
    port's reflection node, and the incident wave u = v + 50 i = 2 v - w appears on its wave node.
    A block behind a delay takes its port's wave through a matched line of that delay, so the
    transfer terms carry the bulk delay while each port's own reflection keeps its measured timing.
    Every pole has a state for each port whose column uses it, scaled to the size of u so that no
    node sits far below a microvolt.
    """
    lines = [f"* {comment}" for comment in comments]
    lines.append(f".subckt {name} {' '.join(PORT_NAMES)}")
    delays = {delay: index for index, delay in enumerate(model.delays, 1)}
    lines_from = {column: set() for column in range(len(PORT_NAMES))}
    for _, column, number, _, _ in model.entries():
        if model.blocks[number].delay > 0:
            lines_from[column].add(model.blocks[number].delay)

    # ports of voltage-controlled sources only, because the same waves formed through a sensing
    # source and a current-controlled source put every reflection in an instantaneous loop that
    # cost the lane about four times the ladder's Newton iterations
    for column, port in enumerate(PORT_NAMES):
        load = (1 + len(lines_from[column])) / PORT_IMPEDANCE
        lines += [f"rport_{port} {port} 0 {PORT_IMPEDANCE:g}",
                  f"gport_{port} 0 {port} refl_{port} 0 {_number(1 / PORT_IMPEDANCE)}",
                  f"rrefl_{port} refl_{port} 0 {PORT_IMPEDANCE:g}",
                  f"rwave_{port} wave_{port} 0 {PORT_IMPEDANCE:g}",
                  f"gwave_{port} 0 wave_{port} {port} 0 {_number(2 * load)}",
                  f"gwaveback_{port} wave_{port} 0 refl_{port} 0 {_number(load)}"]

    # delayed waves, each line a matched load on its wave node
    waves = {}
    for _, column, number, _, _ in model.entries():
        delay = model.blocks[number].delay
        port = PORT_NAMES[column]
        if delay == 0:
            waves[(column, delay)] = f"wave_{port}"
            continue
        node = f"late{delays[delay]}_{port}"
        if (column, delay) not in waves:
            waves[(column, delay)] = node
            lines += [f"tlate{delays[delay]}_{port} wave_{port} 0 {node} 0 z0={PORT_IMPEDANCE:g} "
                      f"td={_number(delay)} rel=10",
                      f"rlate{delays[delay]}_{port} {node} 0 {PORT_IMPEDANCE:g}"]

    # states
    used = {}
    for _, column, number, residues, _ in model.entries():
        for k in np.flatnonzero(residues):
            used.setdefault((number, k), set()).add(column)
    for (number, k), columns in sorted(used.items()):
        pole = model.blocks[number].poles[k]
        capacitance = STATE_CONDUCTANCE / abs(pole)
        for column in sorted(columns):
            wave = waves[(column, model.blocks[number].delay)]
            state = f"x{number}_{k}_{PORT_NAMES[column]}"
            if pole.imag == 0:
                lines += [f"c{state} {state} 0 {_number(capacitance)}",
                          f"r{state} {state} 0 {_number(1 / STATE_CONDUCTANCE)}",
                          f"g{state} 0 {state} {wave} 0 {_number(STATE_CONDUCTANCE)}"]
                continue
            resistance = abs(pole) / (STATE_CONDUCTANCE * -pole.real)
            coupling = STATE_CONDUCTANCE * pole.imag / abs(pole)
            lines += [f"c{state}r {state}r 0 {_number(capacitance)}",
                      f"r{state}r {state}r 0 {_number(resistance)}",
                      f"g{state}r 0 {state}r {wave} 0 {_number(STATE_CONDUCTANCE)}",
                      f"g{state}c 0 {state}r {state}i 0 {_number(-coupling)}",
                      f"c{state}i {state}i 0 {_number(capacitance)}",
                      f"r{state}i {state}i 0 {_number(resistance)}",
                      f"g{state}i 0 {state}i {state}r 0 {_number(coupling)}"]

    # reflected waves
    for row, column, number, residues, constant in model.entries():
        target, source = PORT_NAMES[row], PORT_NAMES[column]
        reflection = f"refl_{target}"
        if constant:
            wave = waves[(column, model.blocks[number].delay)]
            lines.append(f"gd{number}_{target}_{source} 0 {reflection} {wave} 0 "
                         f"{_number(constant / PORT_IMPEDANCE)}")
        for k in np.flatnonzero(residues):
            pole, residue = model.blocks[number].poles[k], residues[k]
            gain = residue / (abs(pole) * PORT_IMPEDANCE)
            state = f"x{number}_{k}_{source}"
            tag = f"{number}_{k}_{target}_{source}"
            if pole.imag == 0:
                lines.append(f"g{tag} 0 {reflection} {state} 0 {_number(gain.real)}")
                continue
            lines.append(f"g{tag}r 0 {reflection} {state}r 0 {_number(2 * gain.real)}")
            lines.append(f"g{tag}i 0 {reflection} {state}i 0 {_number(-2 * gain.imag)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# pulse

def reference_pulse(freq, sdd21, delay):
    """Far-end pulse by inverse FFT of SDD21 on the file's grid: time from the launch, volts."""
    grid, values = uniform(freq, sdd21, delay)
    step = grid[1] - grid[0]
    points = 1 << int(np.ceil(np.log2(1.0 / (step * TIME_STEP))))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    count = min(len(values), len(spectrum))
    spectrum[:count] = values[:count]
    spectrum *= TX_SWING / 2 * characterise.source_spectrum(step * np.arange(len(spectrum)), UI, TX_EDGE)
    sample = 1.0 / (points * step)
    return np.arange(points) * sample, np.fft.irfft(spectrum, points) / sample


def pulse_deck(netlist, name, stop):
    edges = f"{LAUNCH:g} {TX_EDGE:g} {TX_EDGE:g} {UI - TX_EDGE:g} 1"
    return f"""* one bit through {name}
.include {Path(netlist).resolve()}
vsource_p source_p 0 pulse(0 {TX_SWING / 2:g} {edges})
vsource_n source_n 0 pulse(0 {-TX_SWING / 2:g} {edges})
rsource_p source_p tx_p {PORT_IMPEDANCE:g}
rsource_n source_n tx_n {PORT_IMPEDANCE:g}
xchannel tx_p tx_n rx_p rx_n {name}
rload_p rx_p 0 {PORT_IMPEDANCE:g}
rload_n rx_n 0 {PORT_IMPEDANCE:g}
.option klu
.control
set num_threads=1
set filetype=binary
tran {TIME_STEP:g} {LAUNCH + stop:g} 0 {TIME_STEP:g}
write pulse.raw v(rx_p) v(rx_n)
quit 0
.endc
.end
"""


def simulate_pulse(run_dir, netlist, name, stop=WINDOW):
    """Far-end pulse of a channel subcircuit in ngspice: time from the launch, volts, CPU seconds."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        waves, cpu = ngspice.run(run_dir, f"pulse_{name}.sp", pulse_deck(netlist, name, stop), ["pulse.raw"])
        vectors = ngspice.pick(waves["pulse.raw"], {"time": "time", "p": "v(rx_p)", "n": "v(rx_n)"}, "pulse.raw")
    except (ngspice.SimulationError, OSError, ValueError) as error:
        raise UserChannelError(f"the pulse run of {name} failed: {error}") from None
    time = np.real(vectors["time"]) - LAUNCH
    if time[-1] < stop - UI:
        raise UserChannelError(f"the pulse run of {name} stopped at {time[-1] * 1e9:.1f} ns")
    return time, np.real(vectors["p"] - vectors["n"]), cpu


def cost_deck(netlist, name):
    from makeflat import lane

    setting = lane.DEFAULT_INTEGRATION
    levels = (prbs.prbs7(COST_BITS) * 2 - 1) * TX_SWING / 4
    points = [(0.0, levels[0])]
    for index in range(1, COST_BITS):
        edge = LAUNCH + index * UI
        points += [(edge, levels[index - 1]), (edge + TX_EDGE, levels[index])]
    wave = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)
    inverse = " ".join(f"{moment:.6g} {-value:.6g}" for moment, value in points)
    stop = LAUNCH + COST_BITS * UI + WINDOW / 5
    return f"""* PRBS7 through {name} at the lane's step and options
.include {Path(netlist).resolve()}
vsource_p source_p 0 pwl({wave})
vsource_n source_n 0 pwl({inverse})
rsource_p source_p tx_p {PORT_IMPEDANCE:g}
rsource_n source_n tx_n {PORT_IMPEDANCE:g}
xchannel tx_p tx_n rx_p rx_n {name}
rload_p rx_p 0 {PORT_IMPEDANCE:g}
rload_n rx_n 0 {PORT_IMPEDANCE:g}
{setting.options()}
.control
set num_threads=1
set filetype=binary
save v(rx_p) v(rx_n)
{setting.tran(stop)}
write cost.raw v(rx_p) v(rx_n)
quit 0
.endc
.end
"""


def transient_cost(run_dir, netlist, name):
    """CPU seconds of the PRBS7 transient of one channel subcircuit alone, one thread."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        _, cpu = ngspice.run(run_dir, f"cost_{name}.sp", cost_deck(netlist, name), ["cost.raw"])
    except (ngspice.SimulationError, OSError, ValueError) as error:
        raise UserChannelError(f"the transient cost run of {name} failed: {error}") from None
    return cpu


def front_end_deck(includes, vdd, netlist, name):
    from makeflat import lane

    levels = prbs.prbs7(FRONT_END_BITS) * 2 - 1
    sides = []
    for sign in (1, -1):
        points = [(0.0, lane.TX_COMMON)]
        for index in range(FRONT_END_BITS):
            before = levels[index - 1] if index else 0
            edge = LAUNCH + index * UI
            points += [(edge, lane.TX_COMMON + sign * TX_SWING / 2 * before),
                       (edge + TX_EDGE, lane.TX_COMMON + sign * TX_SWING / 2 * levels[index])]
        sides.append(" ".join(f"{moment:.6g} {value:.6g}" for moment, value in points))
    stop = LAUNCH + FRONT_END_BITS * UI
    setting = lane.DEFAULT_INTEGRATION
    cells = "\n".join(f".include {Path(path).resolve()}" for path in includes)
    return f"""* lane front end behind {name}
{cells}
.include {Path(netlist).resolve()}
v_vdd vdd 0 {vdd:g}
i_bias vdd ibias_in 100u
v_tx_p tx_source_p 0 pwl({sides[0]})
v_tx_n tx_source_n 0 pwl({sides[1]})
r_tx_p tx_source_p tx_p {PORT_IMPEDANCE:g}
r_tx_n tx_source_n tx_n {PORT_IMPEDANCE:g}
c_tx_pad_p tx_p 0 200f
c_tx_pad_n tx_n 0 200f
xchannel tx_p tx_n rx_p rx_n {name}
c_couple_p rx_p pad_p 100n
c_couple_n rx_n pad_n 100n
v_code2 code2 0 {vdd:g}
v_code1 code1 0 {vdd:g}
v_code0 code0 0 {vdd:g}
v_cal cal 0 0
v_gain_low gain_low 0 0
xpad pad_p pad_n vdd 0 rx_pad
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n vcm cal code2 code1 code0 ctle_p ctle_n ib_ctle vdd 0 ctle
xgain ctle_p ctle_n gain_p gain_n ib_gain gain_low vdd 0 gain_stage
xbias ibias_in ib_ctle ib_gain vdd vdd vdd vdd vdd vdd vdd 0 bias
c_wire_pad_p pad_p 0 10f
c_wire_pad_n pad_n 0 10f
c_wire_ctle_p ctle_p 0 10f
c_wire_ctle_n ctle_n 0 10f
c_summers_p gain_p 0 80f
c_summers_n gain_n 0 80f
{setting.options()}
.control
set num_threads=1
set filetype=binary
save v(gain_p) v(gain_n)
{setting.tran(stop)}
rusage all
write front_end.raw v(gain_p) v(gain_n)
quit 0
.endc
.end
"""


@dataclass
class FrontEndCost:
    iterations: int
    timepoints: int
    rejected: int
    cpu: float

    def text(self):
        return (f"{self.iterations} Newton iterations, {self.rejected} of {self.timepoints} time points rejected, "
                f"{self.cpu:.1f} CPU s")


def front_end_cost(run_dir, netlist, name):
    """Newton iterations, time points and CPU seconds of the lane's front end behind one channel."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        includes, vdd, missing = ngspice.netlist_includes(run_dir, FRONT_END_CELLS, FRONT_END_CORNER, False)
        if missing:
            raise ngspice.SimulationError(f"no netlist of {' '.join(missing)} in build/xschem")
        deck = f"front_end_{name}.sp"
        _, cpu = ngspice.run(run_dir, deck, front_end_deck(includes, vdd, netlist, name), ["front_end.raw"])
        log = (run_dir / f"front_end_{name}.log").read_text(errors="replace")
    except (ngspice.SimulationError, OSError, ValueError) as error:
        raise UserChannelError(f"the front-end cost run of {name} failed: {error}") from None
    return front_end_counts(log, name, cpu)


def front_end_counts(log, name, cpu):
    """The transient's counts from the rusage lines of an ngspice log."""
    counts = []
    for label in ("Transient iterations", "Transient timepoints", "Rejected timepoints"):
        found = re.findall(rf"^{label} = (\d+)\s*$", log, re.M)
        if len(found) != 1:
            raise UserChannelError(f"the front-end cost run of {name} printed {len(found)} '{label}' lines, "
                                   f"not one")
        counts.append(int(found[0]))
    return FrontEndCost(*counts, cpu)


@dataclass
class Cursors:
    peak_time: float
    reference_peak: float
    other_peak: float
    reference: np.ndarray
    other: np.ndarray

    @property
    def tolerance(self):
        return max(PULSE_TOLERANCE, PULSE_TOLERANCE_FRACTION * self.reference_peak)

    @property
    def peak_error(self):
        return abs(self.other_peak - self.reference_peak)

    @property
    def cursor_error(self):
        return float(np.max(np.abs(self.other - self.reference)))

    @property
    def worst_cursor(self):
        return int(np.argmax(np.abs(self.other - self.reference))) - PRECURSORS


def cursors(reference, other):
    """Peaks of two pulses (time, volts) and their cursors at the reference's peak and whole UIs around it."""
    (time, values), (other_time, other_values) = reference, other
    peak = int(np.argmax(values))
    if values[peak] <= -np.min(values):
        raise UserChannelError("the reference pulse has no positive peak above its largest dip")
    instants = time[peak] + UI * np.arange(-PRECURSORS, POSTCURSORS + 1)
    if instants[0] < other_time[0] or instants[-1] > other_time[-1]:
        raise UserChannelError(f"the pulse ends at {other_time[-1] * 1e9:.1f} ns, before its last cursor at "
                               f"{instants[-1] * 1e9:.1f} ns")
    span = (other_time >= instants[0]) & (other_time <= instants[-1])
    return Cursors(float(time[peak]), float(values[peak]), float(np.max(other_values[span])),
                   np.interp(instants, time, values), np.interp(instants, other_time, other_values))


def pulse_text(name, source, simulated, reference):
    """The pulse file: comment lines, then time from the launch, simulated and reference volts."""
    time, values = simulated
    grid = np.arange(0, min(time[-1], reference[0][-1]), UI / SAMPLES_PER_UI)
    lines = [f"# generated by makeflat.user_channel from {source}, do not edit",
             f"# far-end pulse of {name}: one bit of {TX_SWING:g} Vppd behind {PORT_IMPEDANCE:g} ohm a side with "
             f"{TX_EDGE * 1e12:g} ps edges, {PORT_IMPEDANCE:g} ohm a side at the far end",
             "# time_s simulated_v reference_v, the reference by inverse FFT of the file's SDD21"]
    rows = zip(grid, np.interp(grid, time, values), np.interp(grid, *reference))
    lines += [f"{moment:.6e} {value:.6e} {expected:.6e}" for moment, value, expected in rows]
    return "\n".join(lines) + "\n"


# the whole path

def clean_name(text):
    return re.sub(r"[^a-z0-9_]+", "_", str(text).lower())


def default_name(path):
    """The subcircuit name of a file, also used by the Makefile's targets: user_ and the cleaned stem."""
    return "user_" + clean_name(Path(path).stem)


def sdd11(matrix):
    return (matrix[:, 0, 0] - matrix[:, 0, 1] - matrix[:, 1, 0] + matrix[:, 1, 1]) / 2


def term_name(term):
    row, column = term
    return f"S{row + 1}{column + 1}"


def build(path, ports, name=None, out=None):
    """Fit, write and check one file: the printed lines and the names of the checks that failed."""
    path = Path(path)
    ports = parse_ports(ports)
    name = name or default_name(path)
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise UserChannelError(f"the subcircuit name must be lower-case letters, digits and _, not '{name}'")
    out = Path(out) if out else ROOT / "build" / "user_channel" / name

    # file
    freq, matrix = read_network(path)
    check_pairing(freq, matrix, ports)
    measured = reorder(matrix, ports)
    symmetric = (measured + np.transpose(measured, (0, 2, 1))) / 2
    step_delay, step_needed = grid_check(freq, mixed(symmetric)[0], path)

    # a first point whose thru is off the low-band trend is left out of the checks, and its thru
    # terms are brought to the trend for the fit, since leaving the point out left a gap that an
    # interpolated point filled with a reflection 90 degrees off
    dc = dc_point(freq, measured)
    outlier = first_point_outlier(dc)
    repaired = repair_first_point(measured, dc)
    used = slice(1 if outlier else 0, None)
    file_largest, file_at = check_passive(freq, repaired, path)
    symmetric = (repaired + np.transpose(repaired, (0, 2, 1))) / 2
    full_freq, full, supplied = with_dc(freq, symmetric, dc)
    sdd21, _ = mixed(full)

    # fit and passivity
    delay, onset = bulk_delay(full_freq, sdd21)
    model = fit(full_freq, take_delay(full_freq, full, delay), delay)
    largest, largest_at = passivity(model)
    enforced = largest > 1.0
    if enforced and not enforce(model):
        after, at = passivity(model)
        raise UserChannelError(f"the fit of {path} is not passive: its largest singular value is {after:.4f} at "
                               f"{at / 1e9:.3g} GHz after enforcement, {largest:.4f} before")
    final_largest, final_at = passivity(model)
    poles = np.concatenate([block.poles for block in model.blocks])
    fastest = float(np.max(np.abs(poles)))

    # against the file
    start = max(BAND_START, freq[used][freq[used] > 0][0])
    band = (freq >= start) & (freq <= BAND_EDGE)
    fitted = response(model, freq)
    (fitted21, fitted22), (file21, file22) = mixed(fitted), mixed(measured)
    error21 = np.abs(20 * np.log10(np.abs(fitted21[band]) / np.abs(file21[band])))
    error22 = np.abs(fitted22[band] - file22[band])
    error11 = np.abs(sdd11(fitted)[band] - sdd11(measured)[band])

    # outputs
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{name}.spice"
    netlist.write_text(subcircuit(model, name, [
        f"generated by makeflat.user_channel from {path.name}, do not edit",
        f"file ports {' '.join(map(str, ports))} as tx_p tx_n rx_p rx_n, {delay * 1e9:.3f} ns of bulk delay on "
        f"the transfer terms, vector fit of order {model.order}"]))
    (out / f"{name}.s4p").write_text(channel.touchstone_text(freq, fitted, [
        f"generated by makeflat.user_channel from {path.name}, do not edit",
        f"{name}: the vector fit at the file's frequencies"]))
    reference = reference_pulse(full_freq, sdd21, delay)
    stop = min(WINDOW, reference[0][np.argmax(reference[1])] + (POSTCURSORS + PULSE_TAIL) * UI)
    time, simulated, cpu = simulate_pulse(out, netlist, name, stop)
    pulse = cursors(reference, (time, simulated))
    (out / f"{name}_pulse.txt").write_text(pulse_text(name, path.name, (time, simulated), reference))
    fitted_cost = transient_cost(out, netlist, name)
    ladder_cost = transient_cost(out, COST_LADDER, COST_LADDER.stem)
    fitted_front_end = front_end_cost(out / "front_end", netlist, name)
    ladder_front_end = front_end_cost(out / "front_end", COST_LADDER, COST_LADDER.stem)

    checks = [
        ("sdd21 error", error21.max() <= SDD21_TOLERANCE_DB,
         f"{error21.max():.3f} dB at {freq[band][np.argmax(error21)] / 1e9:.2f} GHz, limit "
         f"{SDD21_TOLERANCE_DB:g} dB"),
        ("sdd22 error", error22.max() <= SDD22_TOLERANCE,
         f"{error22.max():.4f} at {freq[band][np.argmax(error22)] / 1e9:.2f} GHz (magnitude of the complex "
         f"difference), limit {SDD22_TOLERANCE:g}"),
        ("pulse peak", pulse.peak_error <= pulse.tolerance,
         f"{pulse.other_peak * 1e3:.2f} mV simulated, {pulse.reference_peak * 1e3:.2f} mV from the file at "
         f"{pulse.peak_time * 1e9:.2f} ns, limit {pulse.tolerance * 1e3:.2f} mV"),
        ("cursors", pulse.cursor_error <= pulse.tolerance,
         f"largest difference {pulse.cursor_error * 1e3:.3f} mV at cursor {pulse.worst_cursor:+d} of "
         f"{-PRECURSORS:+d} to {POSTCURSORS:+d}, limit {pulse.tolerance * 1e3:.2f} mV"),
    ]
    if dc.source == "file":
        dc_text = "from the file's 0 Hz point"
    else:
        dc_text = (f"trend of each leg's loss from {dc.band[0] / 1e6:g} to {dc.band[1] / 1e6:g} MHz without the "
                   f"first point")
    if outlier:
        term, departure = outlier
        first_text = (f"{freq[0] / 1e6:g} MHz left out of the checks with its thru brought to the trend for the "
                      f"fit, its {term_name(term)} is "
                      f"{abs(departure):.2f} dB {'above' if departure > 0 else 'below'} the low-band trend, "
                      f"limit {OUTLIER_DB:g} dB")
    elif dc.departures:
        first_text = (f"{freq[0] / 1e6:g} MHz kept, within "
                      f"{max(abs(value) for value in dc.departures.values()):.2f} dB of the low-band trend")
    else:
        first_text = "0 Hz, from the file"
    pieces = {}
    for block in model.blocks:
        pieces.setdefault(block.name.split(" echo")[0], []).append(block)
    split_text = ", ".join(
        f"{label} " + (" + ".join(f"{block.delay * 1e9:.2f} ns" for block in blocks))
        for label, blocks in pieces.items())
    rows = [
        ("file", f"{path}, ports {' '.join(map(str, ports))} as tx_p tx_n rx_p rx_n"),
        ("points", f"{len(freq)} from {freq[0] / 1e6:g} MHz to {freq[-1] / 1e9:.2f} GHz, DC point "
                   f"{'supplied' if supplied else 'from the file'}"),
        ("file singular value", f"{file_largest:.4f} at {file_at / 1e6:.0f} MHz, limit {1 + PASSIVITY_TOLERANCE:g}"
                                + (f", {largest_singular_value(measured[0]):.4f} at the first point before its "
                                   f"thru was brought to the trend" if outlier else "")),
        ("frequency step", f"{np.max(np.diff(freq[freq <= FIT_LIMIT])) / 1e6:.1f} MHz, at most "
                           f"{step_needed / 1e6:.1f} MHz for the thru's delay of {step_delay * 1e9:.2f} ns"),
        ("first point", first_text),
        ("dc point", f"tx_p-rx_p {dc.legs[0]:.4f}, tx_n-rx_n {dc.legs[1]:.4f}, SDD21 "
                     f"{20 * np.log10(dc.sdd21):.2f} dB, {dc_text}"),
        ("bulk delay", f"{delay * 1e9:.3f} ns, the thru's onset at {onset * 1e9:.3f} ns less "
                       f"{DELAY_MARGIN * 1e9:g} ns"),
        ("echo split", f"pieces behind {split_text}"),
        ("fit", f"0 Hz to {model.fit_top / 1e9:.2f} GHz, order {model.order} ("
                + ", ".join(f"{block.name} {model_order(block.poles)}" for block in model.blocks) + ")"),
        ("fastest pole", f"{fastest / (2 * np.pi * 1e9):.2f} GHz (time constant {1e12 / fastest:.1f} ps), "
                         f"held within {POLE_LIMIT / 1e9:g} GHz"),
        ("realised singular value", f"{largest:.6f} at {largest_at / 1e9:.4g} GHz before enforcement, the whole "
                                    f"network with its delays swept to {beyond(model)[-1] / 1e9:.0f} GHz"),
        ("enforcement", f"done, {final_largest:.6f} at {final_at / 1e9:.4g} GHz after" if enforced else "not needed"),
        ("check band", f"{start / 1e6:g} MHz to {BAND_EDGE / 1e9:g} GHz"),
    ] + [(label, f"{text}, {'pass' if passed else 'FAIL'}") for label, passed, text in checks] + [
        ("sdd11 error", f"{error11.max():.4f} at {freq[band][np.argmax(error11)] / 1e9:.2f} GHz, measured timing "
                        f"kept, a figure without a limit"),
        ("subcircuit", f"{netlist}, {len(netlist.read_text().splitlines())} lines"),
        ("transient", f"{cpu:.1f} CPU s for {stop * 1e9:.1f} ns at {TIME_STEP * 1e12:g} ps steps"),
        ("transient cost", f"{fitted_cost:.1f} CPU s against {ladder_cost:.1f} CPU s for {COST_LADDER.name}, "
                           f"{COST_BITS} bits of PRBS7 alone at the lane's integration setting, one thread"),
        ("lane front-end cost", f"{fitted_front_end.text()} against {ladder_front_end.text()} for "
                                f"{COST_LADDER.name}, {FRONT_END_BITS} bits of PRBS7 into the receiver's input "
                                f"cells at {FRONT_END_CORNER} and the lane's integration setting, one thread"),
    ]
    failures = [label for label, passed, _ in checks if not passed]
    if failures:
        withheld = netlist.with_name(netlist.name + ".rejected")
        netlist.replace(withheld)
        rows.append(("withheld", f"the subcircuit is {withheld.name}, since {', '.join(failures)} failed"))
    width = max(len(label) for label, _ in rows)
    lines = [f"user channel {name}"] + [f"  {label:<{width}}  {text}" for label, text in rows]
    (out / "report.txt").write_text("\n".join(lines) + "\n")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.user_channel",
                                     description="vector-fit a four-port Touchstone channel into a SPICE subcircuit")
    parser.add_argument("touchstone", help="four-port Touchstone file")
    parser.add_argument("--ports", help="the file's port numbers of tx_p, tx_n, rx_p and rx_n in that order, "
                                        "e.g. '1 3 2 4'")
    parser.add_argument("--name", help="subcircuit name (default user_ and the file's cleaned stem)")
    parser.add_argument("--out", help="output folder (default build/user_channel/NAME)")
    parser.add_argument("--print-name", action="store_true",
                        help="print the subcircuit name that the file gets and stop")
    args = parser.parse_args(argv)
    if args.print_name:
        print(args.name or default_name(args.touchstone))
        return 0
    if args.ports is None:
        parser.error("the following arguments are required: --ports")
    try:
        lines, failures = build(args.touchstone, args.ports, args.name, args.out)
    except UserChannelError as error:
        print(f"makeflat.user_channel: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if failures:
        print(f"makeflat.user_channel: {', '.join(failures)} out of limits", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
