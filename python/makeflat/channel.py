import argparse
import os
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

SPEED_OF_LIGHT = 299792458.0
PORT_IMPEDANCE = 50.0
NYQUIST = 800e6
BAND_EDGE = 3.2e9

# fr-4 stripline, one leg of a loosely coupled pair (odd mode 50 ohm)
Z0 = 50.0
PERMITTIVITY = 4.2
LOSS_TANGENT = 0.025
DC_RESISTANCE = 10.0
SKIN_RESISTANCE_1GHZ = 60.0
DELAY_PER_METER = np.sqrt(PERMITTIVITY) / SPEED_OF_LIGHT
INDUCTANCE = Z0 * DELAY_PER_METER
CAPACITANCE = DELAY_PER_METER / Z0

# connector via, pi model per leg
VIA_CAPACITANCE = 0.6e-12
VIA_INDUCTANCE = 0.35e-9

# daughtercard, backplane, daughtercard
SEGMENTS = (0.12, 0.76, 0.12)
SECTION_DELAY = 55e-12
LADDER_TOLERANCE_DB = 0.5

# Ladder branch values per metre, fitted by fit_branches() with the section
# delay in place. A lumped section attenuates more than the line it samples
# (by about (w*tau)^2/8 of the loss), and the fit takes that out.
LADDER_RESISTANCE = 11.23
SKIN_BRANCHES = ((7.358, 5.232e6), (19.57, 71.38e6), (48.83, 423.9e6))
DIELECTRIC_BRANCHES = ((0.08552, 2.053e9),)

# the training family, members of one construction scaled in length, and the channel beyond reach
FAMILY = {"chan_02db": 2.0, "chan_05db": 5.0, "chan_08db": 8.0, "chan_11db": 11.0, "chan_14db": 14.0,
          "chan_17db": 17.0}
CHANNELS = {**FAMILY, "chan_30db": 30.0}
TOUCHSTONE_FREQUENCIES = np.arange(501) * 10e6


@dataclass(frozen=True)
class Branches:
    resistance: float
    skin: tuple
    dielectric: tuple


LADDER = Branches(LADDER_RESISTANCE, SKIN_BRANCHES, DIELECTRIC_BRANCHES)


@dataclass(frozen=True)
class Channel:
    name: str
    length: float
    sections: int

    def abcd(self, freq, branches=LADDER):
        return ladder_abcd(self.length, self.sections, freq, branches)

    def loss_db(self, freq=NYQUIST):
        return -20 * np.log10(np.abs(s21(self.abcd(np.atleast_1d(freq)))))


def _series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def _shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def _cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def _power(matrix, count):
    result = None
    while count:
        if count & 1:
            result = matrix if result is None else _cascade(result, matrix)
        matrix = _cascade(matrix, matrix)
        count >>= 1
    return result


def _via(s):
    half = _shunt(s * VIA_CAPACITANCE / 2)
    return _cascade(half, _series(s * VIA_INDUCTANCE), half)


def _laplace(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


def loss_impedance(s, branches=LADDER):
    z = branches.resistance + 0 * s
    for resistance, corner in branches.skin:
        inductance = resistance / (2 * np.pi * corner)
        z = z + s * inductance * resistance / (resistance + s * inductance)
    return z


def loss_admittance(s, branches=LADDER):
    y = 0 * s
    for conductance, corner in branches.dielectric:
        time_constant = 1.0 / (2 * np.pi * corner)
        y = y + conductance * s * time_constant / (1 + s * time_constant)
    return y


def segment_sections(sections):
    return [2 * max(1, round(sections * fraction / 2)) for fraction in SEGMENTS]


def section_count(length):
    return max(2 * len(SEGMENTS), round(length * DELAY_PER_METER / SECTION_DELAY))


def ladder_abcd(length, sections, freq, branches=LADDER):
    s = _laplace(freq)
    parts = []
    for index, (fraction, count) in enumerate(zip(SEGMENTS, segment_sections(sections))):
        step = length * fraction / count
        half = _shunt(s * CAPACITANCE * step / 2)
        middle = _shunt((s * CAPACITANCE + 2 * loss_admittance(s, branches)) * step)
        lossy = _series((s * INDUCTANCE + 2 * loss_impedance(s, branches)) * step)
        plain = _series(s * INDUCTANCE * step)
        parts.append(_power(_cascade(half, lossy, middle, plain, half), count // 2))
        if index < len(SEGMENTS) - 1:
            parts.append(_via(s))
    return _cascade(*parts)


def line_abcd(length, freq):
    """Distributed line with skin loss in sqrt(f) and a constant loss tangent."""
    freq = np.asarray(freq, dtype=float)
    s = _laplace(freq)
    z = DC_RESISTANCE + SKIN_RESISTANCE_1GHZ * np.sqrt(freq / 1e9) * (1 + 1j) + s * INDUCTANCE
    y = s * CAPACITANCE * (1 - 1j * LOSS_TANGENT)
    gamma = np.sqrt(z * y)
    impedance = np.sqrt(z / y)
    parts = []
    for index, fraction in enumerate(SEGMENTS):
        angle = gamma * length * fraction
        parts.append(np.array([[np.cosh(angle), impedance * np.sinh(angle)],
                               [np.sinh(angle) / impedance, np.cosh(angle)]]))
        if index < len(SEGMENTS) - 1:
            parts.append(_via(s))
    return _cascade(*parts)


def s21(abcd, reference=PORT_IMPEDANCE):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2.0 / (a + b / reference + c * reference + d)


def two_port(abcd, reference=PORT_IMPEDANCE):
    a, b, c, d = abcd[0, 0], abcd[0, 1] / reference, abcd[1, 0] * reference, abcd[1, 1]
    denominator = a + b + c + d
    matrix = np.array([[(a + b - c - d), 2 * (a * d - b * c)], [2 * np.ones_like(a), (-a + b - c + d)]])
    return np.moveaxis(matrix / denominator, -1, 0)


def four_port(abcd):
    """Ports 1 tx_p, 2 tx_n, 3 rx_p, 4 rx_n. The legs are uncoupled."""
    return _pair(two_port(abcd))


def _pair(leg):
    result = np.zeros((leg.shape[0], 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        result[:, near, near] = leg[:, 0, 0]
        result[:, near, far] = leg[:, 0, 1]
        result[:, far, near] = leg[:, 1, 0]
        result[:, far, far] = leg[:, 1, 1]
    return result


def design(name, target_db, branches=LADDER):
    def loss(length):
        sections = section_count(length)
        return -20 * np.log10(abs(s21(ladder_abcd(length, sections, [NYQUIST], branches))[0]))

    def exact(sections, guess):
        return brentq(lambda x: -20 * np.log10(abs(s21(ladder_abcd(x, sections, [NYQUIST], branches))[0]))
                      - target_db, 0.5 * guess, 2.0 * guess, xtol=1e-12)

    # coarse pass on a continuous length, then exact at the chosen count
    length = brentq(lambda x: loss(x) - target_db, 0.01, 20.0, xtol=1e-6)
    nominal = section_count(length)

    # the segments round to even counts, which can leave a short member off the line near
    # 3.2 GHz, so the nearest count that follows it within the tolerance is taken
    for step in (0, 1, -1, 2, -2, 3, -3, 4, -4):
        sections = nominal + step
        if sections < 2 * len(SEGMENTS):
            continue
        channel = Channel(name, exact(sections, length), sections)
        if branches is not LADDER or ladder_error_db(channel) <= LADDER_TOLERANCE_DB:
            return channel
    raise ValueError(f"{name}: no section count near {nominal} follows the line within "
                     f"{LADDER_TOLERANCE_DB} dB")


def family(losses=tuple(range(4, 21))):
    """Members of the 14 dB construction scaled in length, as (loss, network)."""
    members = []
    for loss in losses:
        channel = design(f"member_{loss:g}db", float(loss))
        members.append((float(loss), network(channel)))
    return members


def network(channel, freq=TOUCHSTONE_FREQUENCIES):
    import skrf

    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="Hz")
    return skrf.Network(frequency=frequency, s=four_port(channel.abcd(freq)), z0=PORT_IMPEDANCE,
                        name=channel.name)


def _value(number):
    return f"{number:.7g}"


def netlist(channel):
    lines = [
        "* generated by makeflat.channel, do not edit",
        f"* fr-4 stripline pair with two connector vias, {channel.length * 1e3:.1f} mm, "
        f"{channel.sections} sections per leg, {channel.loss_db()[0]:.2f} dB sdd21 at 800 MHz",
        f".subckt {channel.name} tx_p tx_n rx_p rx_n",
    ]
    for leg in ("p", "n"):
        lines.extend(_leg(channel, leg))
    lines.append(f".ends {channel.name}")
    return "\n".join(lines) + "\n"


def _leg(channel, leg):
    arms = []
    shunt = {}
    node = 0
    counts = segment_sections(channel.sections)
    for index, (fraction, count) in enumerate(zip(SEGMENTS, counts)):
        step = channel.length * fraction / count
        for section in range(count):
            shunt.setdefault(node, [0.0, 0.0])[0] += step / 2
            shunt.setdefault(node + 1, [0.0, 0.0])[0] += step / 2
            if section % 2:
                shunt[node][1] += 2 * step
            arms.append((node, step, section % 2 == 0))
            node += 1
        if index < len(SEGMENTS) - 1:
            arms.append((node, None, False))
            node += 1
    last = node

    def name(index):
        if index == 0:
            return f"tx_{leg}"
        if index == last:
            return f"rx_{leg}"
        return f"{leg}{index}"

    lines = []
    for start, step, lossy in arms:
        left, right = name(start), name(start + 1)
        tag = f"{leg}{start}"
        if step is None:
            lines.append(f"lv{tag} {left} {right} {_value(VIA_INDUCTANCE)}")
            lines.append(f"cv{tag}a {left} 0 {_value(VIA_CAPACITANCE / 2)}")
            lines.append(f"cv{tag}b {right} 0 {_value(VIA_CAPACITANCE / 2)}")
            continue
        if not lossy:
            lines.append(f"l{tag} {left} {right} {_value(INDUCTANCE * step)}")
            continue
        # the loss of two sections sits in every other arm
        chain = [left, f"{tag}a"] + [f"{tag}s{k}" for k in range(1, len(LADDER.skin))] + [f"{tag}b", right]
        lines.append(f"r{tag} {chain[0]} {chain[1]} {_value(2 * LADDER.resistance * step)}")
        for k, (resistance, corner) in enumerate(LADDER.skin):
            value = 2 * resistance * step
            lines.append(f"r{tag}s{k} {chain[k + 1]} {chain[k + 2]} {_value(value)}")
            lines.append(f"l{tag}s{k} {chain[k + 1]} {chain[k + 2]} {_value(value / (2 * np.pi * corner))}")
        lines.append(f"l{tag} {chain[-2]} {chain[-1]} {_value(INDUCTANCE * step)}")
    for index, (length, dielectric) in shunt.items():
        node = name(index)
        tag = f"{leg}{index}"
        lines.append(f"c{tag} {node} 0 {_value(CAPACITANCE * length)}")
        if not dielectric:
            continue
        for k, (conductance, corner) in enumerate(LADDER.dielectric):
            resistance = 1.0 / (conductance * dielectric)
            lines.append(f"r{tag}d{k} {node} {tag}d{k} {_value(resistance)}")
            lines.append(f"c{tag}d{k} {tag}d{k} 0 {_value(1.0 / (2 * np.pi * corner * resistance))}")
    return lines


def touchstone(channel, freq=TOUCHSTONE_FREQUENCIES):
    comments = [
        "generated by makeflat.channel, do not edit",
        f"{channel.name}: fr-4 stripline pair with two connector vias, {channel.length * 1e3:.1f} mm",
    ]
    return touchstone_text(freq, four_port(channel.abcd(freq)), comments)


def touchstone_text(freq, matrix, comments):
    lines = [f"! {comment}" for comment in comments]
    lines.append("! port 1 tx_p, port 2 tx_n, port 3 rx_p, port 4 rx_n")
    lines.append(f"# Hz S RI R {PORT_IMPEDANCE:g}")
    for f, s in zip(freq, matrix):
        for row in range(4):
            pairs = " ".join(f"{v.real: .6e} {v.imag: .6e}" for v in s[row])
            lines.append((f"{f:.0f} " if row == 0 else "  ") + pairs)
    return "\n".join(lines) + "\n"


def thru_four_port(transmission, reflection=0.0):
    """Four-port of two uncoupled legs, each with the given S21 and S11."""
    transmission = np.asarray(transmission, dtype=complex)
    leg = np.zeros((transmission.size, 2, 2), dtype=complex)
    leg[:, 0, 0] = leg[:, 1, 1] = reflection
    leg[:, 0, 1] = leg[:, 1, 0] = transmission
    return _pair(leg)


def plot_loss(path, channels=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    channels = channels or [design(name, target) for name, target in CHANNELS.items()]
    freq = np.linspace(10e6, BAND_EDGE, 320)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for channel in channels:
        axes.plot(freq / 1e9, -channel.loss_db(freq), label=channel.name)
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0, BAND_EDGE / 1e9)
    axes.grid(True, linewidth=0.5)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ladder_error_db(channel, freq=None):
    """Largest |S21| difference in dB between the ladder and the distributed line."""
    if freq is None:
        freq = np.concatenate([np.logspace(5, 7, 9, endpoint=False), np.linspace(10e6, BAND_EDGE, 320)])
    ladder = 20 * np.log10(np.abs(s21(channel.abcd(freq))))
    line = 20 * np.log10(np.abs(s21(line_abcd(channel.length, freq))))
    return float(np.max(np.abs(ladder - line)))


def fit_branches(targets=(14.0, 30.0)):
    """Fit the ladder branch values to the distributed line for the current section delay."""
    freq = np.concatenate([np.logspace(5, 8, 10, endpoint=False), np.linspace(1e8, BAND_EDGE, 63)])
    lengths = [brentq(lambda x: -20 * np.log10(abs(s21(line_abcd(x, [NYQUIST]))[0])) - t, 0.01, 20.0)
               for t in targets]
    lines = [20 * np.log10(np.abs(s21(line_abcd(length, freq)))) for length in lengths]
    skin_count, dielectric_count = len(LADDER.skin), len(LADDER.dielectric)

    def unpack(p):
        skin = tuple((p[1 + k], 10 ** p[1 + skin_count + dielectric_count + k]) for k in range(skin_count))
        dielectric = tuple((p[1 + skin_count + k], 10 ** p[1 + 2 * skin_count + dielectric_count + k])
                           for k in range(dielectric_count))
        return Branches(p[0], skin, dielectric)

    def residual(p):
        branches = unpack(p)
        return np.concatenate([
            20 * np.log10(np.abs(s21(ladder_abcd(length, section_count(length), freq, branches)))) - line
            for length, line in zip(lengths, lines)])

    start = np.concatenate([[LADDER.resistance], [r for r, _ in LADDER.skin], [g for g, _ in LADDER.dielectric],
                            np.log10([c for _, c in LADDER.skin] + [c for _, c in LADDER.dielectric])])
    lower = np.concatenate([np.full(1 + skin_count + dielectric_count, 1e-6),
                            np.full(skin_count + dielectric_count, 6.5)])
    upper = np.concatenate([np.full(1 + skin_count + dielectric_count, np.inf),
                            np.full(skin_count + dielectric_count, 10.5)])
    solution = least_squares(residual, start, bounds=(lower, upper), x_scale=np.abs(start))
    return unpack(solution.x), float(np.max(np.abs(residual(solution.x))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.channel")
    parser.add_argument("--out", default="channel")
    parser.add_argument("--plot", help="write the SDD21 plot of the channels to this PNG")
    parser.add_argument("--fit", action="store_true", help="refit the ladder branches and print them")
    args = parser.parse_args(argv)

    if args.fit:
        branches, error = fit_branches()
        print(branches)
        print(f"largest error {error:.3f} dB")
        return 0

    os.makedirs(args.out, exist_ok=True)
    channels = [design(name, target) for name, target in CHANNELS.items()]
    for channel in channels:
        with open(os.path.join(args.out, f"{channel.name}.spice"), "w") as handle:
            handle.write(netlist(channel))
        with open(os.path.join(args.out, f"{channel.name}.s4p"), "w") as handle:
            handle.write(touchstone(channel))
        print(f"{channel.name}: {channel.length * 1e3:.1f} mm, {channel.sections} sections, "
              f"{channel.loss_db()[0]:.3f} dB at 800 MHz, ladder within {ladder_error_db(channel):.3f} dB")
    if args.plot:
        plot_loss(args.plot, channels)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
