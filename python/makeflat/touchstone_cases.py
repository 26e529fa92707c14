import argparse
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from makeflat import channel

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "tests" / "cases"
COMMAND = "make touchstone-cases"
PORT_IMPEDANCE = channel.PORT_IMPEDANCE
NYQUIST = channel.NYQUIST
BAND_EDGE = channel.BAND_EDGE

GRID_STEP = 10e6
GRID_TOP = 10e9
LATE_START = 50e6
COARSE_EVERY = 5
FIRST_POINT_DB = 2.0
ECHO_BAND = (10e6, BAND_EDGE)

# the formula of channel.line_abcd is singular at 0 Hz, so the inverse FFT takes its 1 kHz value as
# DC, which is within 0.001 of the DC thru
DC_STAND_IN = 1e3

# terms between the uncoupled legs are exactly zero, which dB-angle cannot hold
FLOOR_DB = -200.0

REFLECTIVE_DB = 14.0
STRIPLINE_DB = 15.0
CABLE_DB = 2.8


@dataclass(frozen=True)
class Section:
    """A lossless length of line at another impedance than the ports'."""

    impedance: float
    delay: float

    def abcd(self, freq):
        angle = 2 * np.pi * np.asarray(freq, dtype=float) * self.delay
        return np.array([[np.cos(angle) + 0j, 1j * self.impedance * np.sin(angle)],
                         [1j * np.sin(angle) / self.impedance, np.cos(angle) + 0j]])

    @property
    def reflection(self):
        return (self.impedance - PORT_IMPEDANCE) / (self.impedance + PORT_IMPEDANCE)


# unequal ends, so that an end swapped in the generator or the fit shows in SDD11 and SDD22
TX_SECTION = Section(65.0, 1.5e-9)
RX_SECTION = Section(40.0, 1.1e-9)


@dataclass(frozen=True)
class Construction:
    """One leg of a line pair with a via at each inner joint, resistances per metre, skin at 1 GHz."""

    impedance: float
    permittivity: float
    loss_tangent: float
    dc_resistance: float
    skin_resistance: float
    via_capacitance: float
    via_inductance: float
    segments: tuple

    @property
    def delay_per_meter(self):
        return np.sqrt(self.permittivity) / channel.SPEED_OF_LIGHT


# narrower trace on a lower-loss laminate than the project's FR-4, with smaller vias
STRIPLINE = Construction(impedance=55.0, permittivity=3.6, loss_tangent=0.015, dc_resistance=14.0,
                         skin_resistance=80.0, via_capacitance=0.4e-12, via_inductance=0.25e-9,
                         segments=(0.1, 0.8, 0.1))


# a low-loss cable assembly whose connectors reflect, so that its far-end echo spans the band
CABLE = Construction(impedance=50.0, permittivity=1.5, loss_tangent=0.0005, dc_resistance=0.3, skin_resistance=11.0,
                     via_capacitance=0.0, via_inductance=0.0, segments=(1.0,))
CABLE_ENDS = (Section(57.0, 0.4e-9), Section(44.0, 0.3e-9))


def uniform_abcd(impedance_per_meter, admittance_per_meter, length):
    """ABCD of a uniform line, written with sinh(u)/u so that it holds at 0 Hz."""
    u = np.sqrt(impedance_per_meter * admittance_per_meter) * length
    ratio = np.sinh(u) / np.where(u == 0, 1, u)
    ratio = np.where(u == 0, 1.0, ratio)
    return np.array([[np.cosh(u), impedance_per_meter * length * ratio],
                     [admittance_per_meter * length * ratio, np.cosh(u)]])


def construction_abcd(construction, length, freq):
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    inductance = construction.impedance * construction.delay_per_meter
    capacitance = construction.delay_per_meter / construction.impedance
    impedance = (construction.dc_resistance + construction.skin_resistance * np.sqrt(freq / 1e9) * (1 + 1j)
                 + s * inductance)
    admittance = s * capacitance * (1 - 1j * construction.loss_tangent)
    half = channel._shunt(s * construction.via_capacitance / 2)
    via = channel._cascade(half, channel._series(s * construction.via_inductance), half)
    parts = []
    for index, fraction in enumerate(construction.segments):
        parts.append(uniform_abcd(impedance, admittance, length * fraction))
        if index < len(construction.segments) - 1:
            parts.append(via)
    return channel._cascade(*parts)


def loss_db(abcd):
    return -20 * np.log10(np.abs(channel.s21(abcd)))


# lines

def reflective_length():
    """Length of the project's distributed line at REFLECTIVE_DB at the Nyquist frequency."""
    return brentq(lambda length: loss_db(channel.line_abcd(length, [NYQUIST]))[0] - REFLECTIVE_DB, 0.1, 10.0,
                  xtol=1e-9)


def construction_length(construction, target_db):
    return brentq(lambda length: loss_db(construction_abcd(construction, length, [NYQUIST]))[0] - target_db,
                  0.1, 10.0, xtol=1e-9)


def stripline_length():
    return construction_length(STRIPLINE, STRIPLINE_DB)


def cable_length():
    return construction_length(CABLE, CABLE_DB)


def reflective_abcd(freq, length=None, middle=None, ends=None):
    """The project's line, or middle(freq), between the tx and rx sections of ends."""
    freq = np.where(np.asarray(freq, dtype=float) == 0, DC_STAND_IN, freq)
    if middle is None:
        length = reflective_length() if length is None else length
        inner = channel.line_abcd(length, freq)
    else:
        inner = middle(freq)
    tx, rx = ends or (TX_SECTION, RX_SECTION)
    return channel._cascade(tx.abcd(freq), inner, rx.abcd(freq))


def cable_abcd(freq, length=None):
    length = cable_length() if length is None else length
    return reflective_abcd(freq, middle=lambda inner: construction_abcd(CABLE, length, inner), ends=CABLE_ENDS)


def reflective_delay(length=None):
    length = reflective_length() if length is None else length
    return length * channel.DELAY_PER_METER + TX_SECTION.delay + RX_SECTION.delay


# figures

def grid(start=GRID_STEP, step=GRID_STEP, top=GRID_TOP):
    return step * np.arange(round(start / step), round(top / step) + 1)


def late_part(freq, values, gate):
    """The part of a response later than gate, by inverse FFT on an even grid from 0 Hz.

    The gate is a plain step in time. The grid's period 1/step must hold the response, since what
    arrives later folds back to the start.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.size < 16 or freq.size != values.size:
        raise ValueError("the late part needs a response on at least 16 frequencies")
    step = freq[1] - freq[0]
    if freq[0] != 0 or step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-9, atol=0):
        raise ValueError("the late part needs an even grid from 0 Hz")
    if not 0 < gate < 1 / step:
        raise ValueError(f"the gate at {gate * 1e9:g} ns is outside the grid's period of {1e9 / step:g} ns")
    points = 2 * (freq.size - 1)
    impulse = np.fft.irfft(values, points)
    time = np.arange(points) / (points * step)
    return np.fft.rfft(np.where(time > gate, impulse, 0))


def echo_worth(freq, values, gate, band=ECHO_BAND):
    """Largest magnitude of the late part in band, and its frequency."""
    late = np.abs(late_part(freq, values, gate))
    inside = (freq >= band[0]) & (freq <= band[1])
    worst = int(np.argmax(np.where(inside, late, -1)))
    return float(late[worst]), float(freq[worst])


def phase_delay(freq, transfer, band=(NYQUIST, BAND_EDGE)):
    """Slope of the unwrapped phase over band, where the skin's inner inductance hardly adds."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ValueError("the phase delay needs at least 4 points in band")
    return float(-np.polyfit(2 * np.pi * freq[inside], np.unwrap(np.angle(transfer[inside])), 1)[0])


# cases

@dataclass
class Case:
    name: str
    freq: np.ndarray
    matrix: np.ndarray
    form: str
    about: list
    leg: object
    delay: float


def first_point(matrix, leg, gain_db):
    """Forward thru of one leg scaled at the first point, the reverse term kept as measured."""
    matrix = np.array(matrix)
    near, far = (0, 2) if leg == "p" else (1, 3)
    matrix[0, far, near] *= 10 ** (gain_db / 20)
    return matrix


def cases():
    fine = grid()
    length = reflective_length()
    reflective = channel.four_port(reflective_abcd(fine, length))
    construction = (f"the project's FR-4 stripline pair of {REFLECTIVE_DB:g} dB at 800 MHz "
                    f"({length * 1e3:.1f} mm, two vias) between lossless sections of "
                    f"{TX_SECTION.impedance:g} ohm, {TX_SECTION.delay * 1e9:g} ns on the tx side and "
                    f"{RX_SECTION.impedance:g} ohm, {RX_SECTION.delay * 1e9:g} ns on the rx side")
    late = fine >= LATE_START
    coarse = slice(0, None, COARSE_EVERY)
    common = dict(form="DB", leg=lambda freq: reflective_abcd(freq, length), delay=reflective_delay(length))
    result = [
        Case("ts_reflective", fine, reflective, about=[construction], **common),
        Case("ts_low_first", fine, first_point(reflective, "p", -FIRST_POINT_DB),
             about=[construction, f"S31 at the first point {FIRST_POINT_DB:g} dB low, S13 as the line gives"],
             **common),
        Case("ts_high_first", fine, first_point(reflective, "n", FIRST_POINT_DB),
             about=[construction, f"S42 at the first point {FIRST_POINT_DB:g} dB high, S24 as the line gives"],
             **common),
        Case("ts_start_50mhz", fine[late], reflective[late], about=[construction, "from 50 MHz"], **common),
        Case("ts_coarse_grid", fine[coarse], reflective[coarse],
             about=[construction, f"every {COARSE_EVERY}th point of the {GRID_STEP / 1e6:g} MHz grid"], **common),
    ]

    exact = grid(0)
    strip_length = stripline_length()
    result.append(Case(
        "ts_stripline", exact, channel.four_port(construction_abcd(STRIPLINE, strip_length, exact)), "RI",
        [f"stripline pair of {STRIPLINE_DB:g} dB at 800 MHz, {strip_length * 1e3:.1f} mm of "
         f"{STRIPLINE.impedance:g} ohm, permittivity {STRIPLINE.permittivity:g}, loss tangent "
         f"{STRIPLINE.loss_tangent:g}, two vias, exact from 0 Hz"],
        lambda freq: construction_abcd(STRIPLINE, strip_length, freq), strip_length * STRIPLINE.delay_per_meter))

    cable = cable_length()
    tx, rx = CABLE_ENDS
    result.append(Case(
        "ts_cable", fine, channel.four_port(cable_abcd(fine, cable)), "DB",
        [f"cable pair of {CABLE_DB:g} dB at 800 MHz, {cable * 1e3:.0f} mm of {CABLE.impedance:g} ohm, permittivity "
         f"{CABLE.permittivity:g}, loss tangent {CABLE.loss_tangent:g}, between lossless sections of "
         f"{tx.impedance:g} ohm, {tx.delay * 1e9:g} ns on the tx side and {rx.impedance:g} ohm, "
         f"{rx.delay * 1e9:g} ns on the rx side"],
        lambda freq: cable_abcd(freq, cable), cable * CABLE.delay_per_meter + tx.delay + rx.delay))
    return result


# copies under names that a user might give, for the name cleaning
COPIES = {"Reflective-Pair_TX": "ts_reflective"}


def touchstone_text(case):
    lines = [f"! generated by makeflat.touchstone_cases ({COMMAND}), do not edit",
             *(f"! {line}" for line in case.about),
             "! port 1 tx_p, port 2 tx_n, port 3 rx_p, port 4 rx_n",
             f"# Hz S {case.form} R {PORT_IMPEDANCE:g}"]
    for freq, matrix in zip(case.freq, case.matrix):
        for row in range(4):
            if case.form == "DB":
                size = 20 * np.log10(np.maximum(np.abs(matrix[row]), 10 ** (FLOOR_DB / 20)))
                angle = np.where(np.abs(matrix[row]) > 0, np.degrees(np.angle(matrix[row])), 0.0)
                pairs = " ".join(f"{a:.4f} {b:.3f}" for a, b in zip(size, angle))
            else:
                pairs = " ".join(f"{v.real:.7g} {v.imag:.7g}" for v in matrix[row])
            lines.append((f"{freq:.0f} " if row == 0 else "  ") + pairs)
    return "\n".join(lines) + "\n"


def figures(case):
    """Bulk delay, SDD21 at the first point from 800 MHz, and the largest SDD22 later than one bulk delay."""
    at = np.searchsorted(case.freq, NYQUIST)
    sdd21 = (case.matrix[:, 2, 0] - case.matrix[:, 2, 1] - case.matrix[:, 3, 0] + case.matrix[:, 3, 1]) / 2
    exact = grid(0)
    worth, worth_at = echo_worth(exact, channel.two_port(case.leg(exact))[:, 1, 1], case.delay)
    return case.delay, (float(case.freq[at]), float(-20 * np.log10(abs(sdd21[at])))), worth, worth_at


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.touchstone_cases",
                                     description="write the four-port Touchstone cases of the user-channel tests")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for case in cases():
        path = out / f"{case.name}.s4p"
        path.write_text(touchstone_text(case))
        delay, (loss_at, loss), worth, worth_at = figures(case)
        print(f"{path.name}: {len(case.freq)} points from {case.freq[0] / 1e6:g} MHz, {delay * 1e9:.3f} ns, "
              f"{loss:.2f} dB at {loss_at / 1e6:g} MHz, late SDD22 up to {worth:.4f} at {worth_at / 1e6:g} MHz, "
              f"{path.stat().st_size / 1e3:.0f} kB")
    for copy, source in COPIES.items():
        shutil.copyfile(out / f"{source}.s4p", out / f"{copy}.s4p")
        print(f"{copy}.s4p: copy of {source}.s4p")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
