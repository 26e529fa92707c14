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

from makeflat import channel, characterise, ngspice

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
ENFORCEMENT_ROUNDS = 30
SWEEP_TOP = 100e9

# the band limit blurs the onset of the thru's impulse response by a few tenths of a nanosecond
ONSET_FRACTION = 0.01
DELAY_MARGIN = 0.5e-9

REAL_POLES = 6
HIGH_POLES = 16
LOW_POLES_LIMIT = 24
DAMPING = 0.05
RELOCATIONS = 10
ATTEMPTS = 3
ECHO_LOSS_DB = 10.0
DC_WEIGHT = 10.0
STATE_CONDUCTANCE = 1e-3

# pulse bench as the lane's transmitter, one bit of 1.0 Vppd behind 50 ohm a side with 60 ps edges
UI = characterise.UI
TX_EDGE = characterise.TX_EDGE
TX_SWING = 1.0
LAUNCH = 1e-9
WINDOW = 100e-9
TIME_STEP = 5e-12
SAMPLES_PER_UI = 64
PRECURSORS = 2
POSTCURSORS = 20
# 1 mV or 1% of the peak, whichever is larger, since making a file up to 2% active passive moved
# its pulse by about half its excess
PULSE_TOLERANCE = 1e-3
PULSE_TOLERANCE_FRACTION = 0.01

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


def with_dc(freq, matrix):
    """The data with a DC point, scaled to a largest singular value of DC_SINGULAR_VALUE at most.

    Where the file has no DC point, each thru's magnitude is extrapolated linearly with zero phase,
    crosstalk is zero and each end reflects as a series resistance would, one less the thru.
    """
    matrix = np.array(matrix, dtype=complex)
    supplied = freq[0] > 0
    if supplied:
        dc = np.zeros((4, 4))
        for near, far in ((0, 2), (1, 3)):
            thru = np.abs(matrix[:2, far, near] + matrix[:2, near, far]) / 2
            value = float(np.clip(thru[0] - freq[0] * (thru[1] - thru[0]) / (freq[1] - freq[0]), 0.0, 1.0))
            dc[far, near] = dc[near, far] = value
            dc[near, near] = dc[far, far] = 1.0 - value
        freq = np.concatenate([[0.0], freq])
        matrix = np.concatenate([dc[None], matrix])
    matrix[0] = matrix[0].real
    largest = largest_singular_value(matrix[0])
    if largest > DC_SINGULAR_VALUE:
        matrix[0] *= DC_SINGULAR_VALUE / largest
    return freq, matrix, supplied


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


def with_lines(freq, core, delay):
    """The network of the core behind a matched line of the delay on each transmitter leg."""
    full = take_delay(freq, core, delay, -1)
    full[:, :2, :2] *= np.exp(-4j * np.pi * np.asarray(freq) * delay)[:, None, None]
    return full


# model

@dataclass
class Block:
    name: str
    rows: tuple
    columns: tuple
    poles: np.ndarray
    residues: np.ndarray
    constants: np.ndarray


@dataclass
class Model:
    delay: float
    fit_top: float
    blocks: list = field(default_factory=list)

    @property
    def order(self):
        return sum(model_order(block.poles) for block in self.blocks)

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


def response(model, freq):
    """S matrices of the model's core, without the delay."""
    result = np.zeros((len(freq), 4, 4), dtype=complex)
    fractions = [partial_fractions(block.poles, freq) for block in model.blocks]
    for row, column, number, residues, constant in model.entries():
        direct, mirror = fractions[number]
        result[:, row, column] = direct @ residues + mirror @ np.conj(residues) + constant
    return result


# fit

def initial_poles(freq, round_trip, echo_edge, scale):
    """Real poles spread over the band, complex poles one echo spacing apart up to echo_edge, wider above."""
    top = freq[-1]
    real = -2 * np.pi * np.geomspace(freq[freq > 0][0] / 10, 3 * top, REAL_POLES)
    spacing = 1.0 / max(2 * round_trip, 1e-9)
    edge = float(np.clip(echo_edge, 4 * spacing, top / 2))
    low = int(np.clip(round(scale * edge / spacing), 2, LOW_POLES_LIMIT))
    high = int(round(scale * HIGH_POLES))
    centres = np.concatenate([np.linspace(edge / low, edge, low), np.linspace(edge, 1.1 * top, high + 1)[1:]])
    return np.concatenate([real, 2 * np.pi * centres * (-DAMPING + 1j)])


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
    return fitter.poles


def solve_residues(freq, data, poles, constants=None):
    """Residues, and constants unless given, of a 2x2 set of responses on fixed poles.

    skrf's own DC enforcement moved the transfer fit by 3 dB at 3.2 GHz, so the residues are
    solved here by least squares, with the DC row weighted to hold it.
    """
    direct, mirror = partial_fractions(poles, freq)
    real = poles.imag == 0
    fixed = constants is not None
    columns = np.concatenate([direct + mirror, (1j * (direct - mirror))[:, ~real],
                              np.ones((len(freq), 0 if fixed else 1))], axis=1)
    weight = np.where(freq == 0, DC_WEIGHT * np.sqrt(len(freq)), 1.0)[:, None]
    system = np.vstack([(columns * weight).real, (columns * weight).imag])
    scale = np.linalg.norm(system, axis=0)
    residues = np.zeros((2, 2, len(poles)), dtype=complex)
    constants = np.array(constants, dtype=float) if fixed else np.zeros((2, 2))
    for a in range(2):
        for b in range(2):
            target = (data[:, a, b] - constants[a, b]) * weight[:, 0]
            if not np.any(target):
                continue
            solution = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]), rcond=None)[0]
            solution /= scale
            residues[a, b] = solution[:len(poles)]
            residues[a, b, ~real] += 1j * solution[len(poles):len(poles) + np.sum(~real)]
            if not fixed:
                constants[a, b] = solution[-1]
    return residues, constants


def bounded(constants):
    left, values, right = np.linalg.svd(constants)
    return left @ np.diag(np.minimum(values, CONSTANT_LIMIT)) @ right


def block_error(name, freq, data, values):
    """A transfer block's largest SDD21 error in dB, or a reflection block's largest |difference|."""
    band = (freq >= BAND_START) & (freq <= BAND_EDGE)
    expected = (data[band, 0, 0] - data[band, 0, 1] - data[band, 1, 0] + data[band, 1, 1]) / 2
    fitted = (values[band, 0, 0] - values[band, 0, 1] - values[band, 1, 0] + values[band, 1, 1]) / 2
    if name == "transfer":
        return float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(expected)))))
    return float(np.max(np.abs(fitted - expected)))


def fit(freq, core, delay, sdd21):
    """Vector fit of the core in three blocks, each on its own poles.

    A block takes more poles until it meets half its check's tolerance and is passive on its own,
    since a block above unity makes the whole matrix active. The transfer terms have no constant
    and the reflections' constants stay below unity, so that the model is passive at infinity.
    """
    keep = freq <= FIT_LIMIT
    freq, core, sdd21 = freq[keep], core[keep], sdd21[keep]
    beyond = np.flatnonzero(np.abs(sdd21) <= 10 ** (-ECHO_LOSS_DB / 20))
    echo_edge = freq[beyond[0]] if len(beyond) else freq[-1]
    targets = {"transfer": SDD21_TOLERANCE_DB / 2, "tx reflection": SDD22_TOLERANCE / 2,
               "rx reflection": SDD22_TOLERANCE / 2}

    model = Model(delay, float(freq[-1]))
    for name, rows, columns in LAYOUT:
        data = core[:, rows][:, :, columns]
        transfer = name == "transfer"
        best = None
        for attempt in range(ATTEMPTS):
            poles = relocate(freq, data, initial_poles(freq, delay + DELAY_MARGIN, echo_edge, 1.5 ** attempt),
                             not transfer)
            residues, constants = solve_residues(freq, data, poles, np.zeros((2, 2)) if transfer else None)
            if largest_singular_value(constants) > CONSTANT_LIMIT:
                residues, constants = solve_residues(freq, data, poles, bounded(constants))
            block = Block(name, rows, columns, poles, residues, constants)
            alone = Model(delay, model.fit_top, [block])
            error = block_error(name, freq, data, response(alone, freq)[:, rows][:, :, columns])
            active = largest_singular_value(response(alone, sweep(alone))).max() > 1.0
            score = (active, error > targets[name], error)
            if best is None or score < best[0]:
                best = (score, block)
            if not any(score[:2]):
                break
        model.blocks.append(best[1])
    return model


# passivity

def skrf_model(model):
    """The model as one skrf VectorFitting object, whose passivity test is exact at every frequency."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    frequency = skrf.Frequency.from_f(np.array([0.0, model.fit_top]), unit="Hz")
    fitter = VectorFitting(skrf.Network(frequency=frequency, s=np.zeros((2, 4, 4)), z0=PORT_IMPEDANCE))
    poles = np.concatenate([block.poles for block in model.blocks])
    offsets = np.cumsum([0] + [len(block.poles) for block in model.blocks])
    residues = np.zeros((16, len(poles)), dtype=complex)
    constants = np.zeros(16)
    for row, column, number, values, constant in model.entries():
        residues[4 * row + column, offsets[number]:offsets[number + 1]] = values
        constants[4 * row + column] = constant

    # skrf tells a complex pole's residue by its imaginary part, so a real one gets a negligible one
    complex_poles = np.broadcast_to(poles.imag != 0, residues.shape)
    residues[complex_poles & (residues.imag == 0)] += 1e-300j
    fitter.poles = poles
    fitter.residues = residues
    fitter.constant_coeff = constants
    fitter.proportional_coeff = np.zeros(16)
    return fitter


def sweep(model):
    top = max(SWEEP_TOP, 20 * model.fit_top)
    return np.unique(np.concatenate([np.geomspace(1e3, 1e8, 200), np.linspace(0, 1.5 * model.fit_top, 3001),
                                     np.geomspace(1.5 * model.fit_top, top, 400)]))


def band_points(bands):
    centres = [(low + high) / 2 if np.isfinite(high) else 2 * low for low, high in bands]
    return np.array(centres + [edge for band in bands for edge in band if np.isfinite(edge)], dtype=float)


def passivity(model):
    """Largest singular value and its frequency over the sweep and skrf's violation bands, and the bands."""
    bands = skrf_model(model).passivity_test()
    freq = np.concatenate([sweep(model), band_points(bands)])
    values = largest_singular_value(response(model, freq))
    worst = int(np.argmax(values))
    return float(values[worst]), float(freq[worst]), bands


def enforce(model):
    """Perturb the residues until no singular value exceeds 1; True when that is reached.

    Each response moves only on its own block's poles, so the blocks stay apart, and the constants
    stay. Pushing the excess down to 0.995 rather than to just under 1 ends in a few rounds.
    """
    extra = np.zeros(0)
    for _ in range(ENFORCEMENT_ROUNDS):
        freq = np.unique(np.concatenate([sweep(model), extra]))
        left, values, right = np.linalg.svd(response(model, freq))
        if values.max() <= 1.0:
            largest, at, bands = passivity(model)
            if largest <= 1.0 and not len(bands):
                return True
            extra = np.concatenate([extra, band_points(bands), [at]])
            continue
        excess = np.einsum("fik,fk,fkj->fij", left, np.maximum(values - ENFORCED_SINGULAR_VALUE, 0), right)
        excess = (excess + np.transpose(excess, (0, 2, 1))) / 2
        for block in model.blocks:
            direct, mirror = partial_fractions(block.poles, freq)
            real = block.poles.imag == 0
            columns = np.concatenate([direct + mirror, (1j * (direct - mirror))[:, ~real]], axis=1)
            system = np.vstack([columns.real, columns.imag])
            scale = np.linalg.norm(system, axis=0)
            for a, row in enumerate(block.rows):
                for b, column in enumerate(block.columns):
                    target = excess[:, row, column]
                    solution = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]),
                                               rcond=None)[0] / scale
                    block.residues[a, b, :] -= solution[:len(block.poles)]
                    block.residues[a, b, ~real] -= 1j * solution[len(block.poles):]
    largest, _, bands = passivity(model)
    return largest <= 1.0 and not len(bands)


# subcircuit

def _number(value):
    return f"{value:.9g}"


def subcircuit(model, name, comments):
    """SPICE subcircuit of the model: a line of the bulk delay on tx_p and tx_n, then the core.

    Each core port is a 50 ohm Norton source whose current carries the reflected wave, and the
    incident wave appears as u = v + 50 i on the port's wave node. Every pole has a state for each
    port whose column uses it, scaled to the size of u so that no node sits far below a microvolt.
    """
    lines = [f"* {comment}" for comment in comments]
    lines.append(f".subckt {name} {' '.join(PORT_NAMES)}")

    # bulk delay
    core = dict(enumerate(PORT_NAMES))
    for index in TRANSMITTER:
        port = PORT_NAMES[index]
        core[index] = f"line_{port}"
        lines.append(f"t{port} {port} 0 line_{port} 0 z0={PORT_IMPEDANCE:g} td={_number(model.delay)} rel=10")

    # ports
    for index, port in enumerate(PORT_NAMES):
        lines += [f"vsense_{port} {core[index]} norton_{port} 0",
                  f"rport_{port} norton_{port} 0 {PORT_IMPEDANCE:g}",
                  f"ewave_{port} wave_{port} drop_{port} {core[index]} 0 1",
                  f"hwave_{port} drop_{port} 0 vsense_{port} {PORT_IMPEDANCE:g}"]

    # states
    used = {}
    for _, column, number, residues, _ in model.entries():
        for k in np.flatnonzero(residues):
            used.setdefault((number, k), set()).add(column)
    for (number, k), columns in sorted(used.items()):
        pole = model.blocks[number].poles[k]
        capacitance = STATE_CONDUCTANCE / abs(pole)
        for column in sorted(columns):
            wave = f"wave_{PORT_NAMES[column]}"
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
        norton = f"norton_{target}"
        if constant:
            lines.append(f"gd_{target}_{source} 0 {norton} wave_{source} 0 {_number(constant / PORT_IMPEDANCE)}")
        for k in np.flatnonzero(residues):
            pole, residue = model.blocks[number].poles[k], residues[k]
            gain = residue / (abs(pole) * PORT_IMPEDANCE)
            state = f"x{number}_{k}_{source}"
            tag = f"{number}_{k}_{target}_{source}"
            if pole.imag == 0:
                lines.append(f"g{tag} 0 {norton} {state} 0 {_number(gain.real)}")
                continue
            lines.append(f"g{tag}r 0 {norton} {state}r 0 {_number(2 * gain.real)}")
            lines.append(f"g{tag}i 0 {norton} {state}i 0 {_number(-2 * gain.imag)}")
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

def default_name(path):
    return "user_" + re.sub(r"[^a-z0-9_]", "_", Path(path).stem.lower())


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
    file_largest, file_at = check_passive(freq, measured, path)
    full_freq, full, supplied = with_dc(freq, (measured + np.transpose(measured, (0, 2, 1))) / 2)
    sdd21, _ = mixed(full)

    # fit and passivity
    delay, onset = bulk_delay(full_freq, sdd21)
    model = fit(full_freq, take_delay(full_freq, full, delay), delay, sdd21)
    largest, largest_at, bands = passivity(model)
    enforced = largest > 1.0 or len(bands) > 0
    if enforced and not enforce(model):
        after, at, _ = passivity(model)
        raise UserChannelError(f"the fit of {path} is not passive: its largest singular value is {after:.4f} at "
                               f"{at / 1e9:.3g} GHz after enforcement, {largest:.4f} before")
    final_largest, final_at, _ = passivity(model)

    # against the file
    start = max(BAND_START, freq[freq > 0][0])
    band = (freq >= start) & (freq <= BAND_EDGE)
    fitted = with_lines(freq, response(model, freq), delay)
    (fitted21, fitted22), (file21, file22) = mixed(fitted), mixed(measured)
    error21 = np.abs(20 * np.log10(np.abs(fitted21[band]) / np.abs(file21[band])))
    error22 = np.abs(fitted22[band] - file22[band])

    # outputs
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{name}.spice"
    netlist.write_text(subcircuit(model, name, [
        f"generated by makeflat.user_channel from {path.name}, do not edit",
        f"file ports {' '.join(map(str, ports))} as tx_p tx_n rx_p rx_n, {delay * 1e9:.3f} ns of bulk delay on "
        f"the transmitter legs, vector fit of order {model.order}"]))
    (out / f"{name}.s4p").write_text(channel.touchstone_text(freq, fitted, [
        f"generated by makeflat.user_channel from {path.name}, do not edit",
        f"{name}: the vector fit at the file's frequencies"]))
    time, simulated, cpu = simulate_pulse(out, netlist, name)
    reference = reference_pulse(full_freq, sdd21, delay)
    pulse = cursors(reference, (time, simulated))
    (out / f"{name}_pulse.txt").write_text(pulse_text(name, path.name, (time, simulated), reference))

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
    rows = [
        ("file", f"{path}, ports {' '.join(map(str, ports))} as tx_p tx_n rx_p rx_n"),
        ("points", f"{len(freq)} from {freq[0] / 1e6:g} MHz to {freq[-1] / 1e9:.2f} GHz, DC point "
                   f"{'supplied' if supplied else 'from the file'}"),
        ("file singular value", f"{file_largest:.4f} at {file_at / 1e6:.0f} MHz, limit {1 + PASSIVITY_TOLERANCE:g}"),
        ("bulk delay", f"{delay * 1e9:.3f} ns, the thru's onset at {onset * 1e9:.3f} ns less "
                       f"{DELAY_MARGIN * 1e9:g} ns"),
        ("fit", f"0 Hz to {model.fit_top / 1e9:.2f} GHz, order {model.order} ("
                + ", ".join(f"{block.name} {model_order(block.poles)}" for block in model.blocks) + ")"),
        ("fit singular value", f"{largest:.6f} at {largest_at / 1e9:.4g} GHz before enforcement, tested to "
                               f"{sweep(model)[-1] / 1e9:.0f} GHz and by skrf's test at every frequency"),
        ("enforcement", f"done, {final_largest:.6f} at {final_at / 1e9:.4g} GHz after" if enforced else "not needed"),
        ("check band", f"{start / 1e6:g} MHz to {BAND_EDGE / 1e9:g} GHz"),
    ] + [(label, f"{text}, {'pass' if passed else 'FAIL'}") for label, passed, text in checks] + [
        ("subcircuit", f"{netlist}, {len(netlist.read_text().splitlines())} lines"),
        ("transient", f"{cpu:.1f} CPU s for {WINDOW * 1e9:g} ns at {TIME_STEP * 1e12:g} ps steps"),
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
    parser.add_argument("--ports", required=True,
                        help="the file's port numbers of tx_p, tx_n, rx_p and rx_n in that order, e.g. '1 3 2 4'")
    parser.add_argument("--name", help="subcircuit name (default user_ and the file's stem)")
    parser.add_argument("--out", help="output folder (default build/user_channel/NAME)")
    args = parser.parse_args(argv)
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
