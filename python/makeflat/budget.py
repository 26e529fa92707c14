import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

NYQUIST = 800e6
FIT_LIMIT = 1.6e9
SMOOTHING_DECADES = 0.1
POINTS_PER_DECADE = 200
FREQUENCY_BOUNDS = (10e6, 10e9)
RATIO_LIMIT = 4.0

# a tenth of a decade in the zero counts as much as 1 dB of boost
ZERO_SCALE_DECADES = 0.1
BOOST_SCALE_DB = 1.0


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    a0_db: float
    fz: float
    fp1: float
    fp2: float
    bounds: tuple
    rms_db: float

    def gain_db(self, freq):
        jf = 1j * np.asarray(freq, dtype=float)
        response = (1 + jf / self.fz) / ((1 + jf / self.fp1) * (1 + jf / self.fp2))
        return self.a0_db + 20 * np.log10(np.abs(response))

    def boost_db(self, freq=NYQUIST):
        return float(self.gain_db(freq) - self.a0_db)


@dataclass(frozen=True)
class Code:
    code: int
    fz: float
    boost_db: float
    fp1: float = None


@dataclass(frozen=True)
class RatioBound:
    value: float
    source: str


def read_channel(path, ports=None):
    """Frequencies, SDD21 and the matrices in the order tx_p, tx_n, rx_p, rx_n of a four-port file,
    whose ports are given as the file's port numbers of tx_p, tx_n, rx_p and rx_n (1 2 3 4 when not
    given)."""
    import skrf

    if not os.path.isfile(path):
        raise BudgetError(f"channel file {path} does not exist")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise BudgetError(f"channel file {path} is not a readable Touchstone file ({error})") from error
    if network.nports != 4:
        raise BudgetError(f"channel file {path} has {network.nports} ports, a differential channel needs 4")
    freq = network.f
    if freq.size < 2 or not np.all(np.isfinite(network.s)) or np.any(np.diff(freq) <= 0):
        raise BudgetError(f"channel file {path} holds no usable frequency data")
    if freq[-1] < FIT_LIMIT:
        raise BudgetError(f"channel file {path} ends at {freq[-1] / 1e6:.0f} MHz, below the "
                          f"{FIT_LIMIT / 1e6:.0f} MHz fit limit")
    mixed = network.copy()
    if ports is not None:
        from makeflat import user_channel

        try:
            ports = user_channel.parse_ports(ports)
            user_channel.check_pairing(freq, network.s, ports)
        except user_channel.UserChannelError as error:
            raise BudgetError(f"channel file {path}: {error}") from None
        mixed.renumber([port - 1 for port in ports], list(range(4)))
    matrix = mixed.s.copy()

    # ports 1 tx_p, 2 tx_n, 3 rx_p, 4 rx_n, which is the pairing that se2gmm expects
    mixed.se2gmm(p=2)
    return freq, mixed.s[:, 1, 0], matrix


def read_sdd21(path, ports=None):
    """Frequencies and SDD21 of a four-port file, ports as read_channel takes them."""
    freq, sdd21, _ = read_channel(path, ports)
    return freq, sdd21


def dc_point(path, freq, matrix):
    """The DC point that the user-channel fit takes, from the file's 0 Hz point or the low-band trend."""
    from makeflat import user_channel

    try:
        return user_channel.dc_point(freq, matrix)
    except user_channel.UserChannelError as error:
        raise BudgetError(f"channel file {path}: {error}") from None


def smooth_loss(freq, sdd21, upper=FIT_LIMIT):
    """Insertion loss in dB on a log-frequency grid, averaged over a 0.1-decade window."""
    freq = np.asarray(freq, dtype=float)
    keep = freq > 0
    freq, loss = freq[keep], -20 * np.log10(np.maximum(np.abs(np.asarray(sdd21)[keep]), 1e-30))
    low, high = np.log10(freq[0]), np.log10(freq[-1])
    grid = np.linspace(low, high, max(2, int(round((high - low) * POINTS_PER_DECADE)) + 1))
    resampled = np.interp(grid, np.log10(freq), loss)
    half = SMOOTHING_DECADES / 2
    smoothed = np.array([resampled[np.abs(grid - point) <= half + 1e-12].mean() for point in grid])
    inside = 10 ** grid <= upper * (1 + 1e-9)
    return 10 ** grid[inside], smoothed[inside]


def fit_inverse(freq, loss_db, ratio_limit=RATIO_LIMIT):
    """Fit the inverse of A0 (1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2)) to an insertion loss in dB."""
    freq = np.asarray(freq, dtype=float)
    loss_db = np.asarray(loss_db, dtype=float)
    if ratio_limit <= 1:
        raise BudgetError(f"the largest fp1/fz ratio must be above 1, not {ratio_limit}")
    log_low, log_high = np.log10(FREQUENCY_BOUNDS)
    lower = np.array([-np.inf, log_low, 0.0, log_low])
    upper = np.array([np.inf, log_high, np.log10(ratio_limit), log_high])

    def residual(x):
        fz, ratio, fp2 = 10 ** x[1], 10 ** x[2], 10 ** x[3]
        jf = 1j * freq
        response = (1 + jf / fz) / ((1 + jf / (ratio * fz)) * (1 + jf / fp2))
        return x[0] + 20 * np.log10(np.abs(response)) - loss_db

    best = None
    for fz in (30e6, 100e6, 300e6, 1e9):
        for ratio in (1.5, 0.95 * ratio_limit):
            for fp2 in (500e6, 2e9, 8e9):
                start = np.array([loss_db[0], np.log10(fz), np.log10(min(ratio, 0.95 * ratio_limit)),
                                  np.log10(fp2)])
                solution = least_squares(residual, start, bounds=(lower, upper), method="trf",
                                         xtol=1e-12, ftol=1e-12, gtol=1e-12)
                if best is None or solution.cost < best.cost - 1e-12:
                    best = solution

    x = best.x
    names = (None, "fz", "fp1/fz", "fp2")
    units = (None, "Hz", "", "Hz")
    binding = []
    for index in (1, 2, 3):
        for side, limit in (("lower", lower[index]), ("upper", upper[index])):
            if abs(x[index] - limit) < 1e-4:
                value = 10 ** limit
                text = f"{value:g}" if not units[index] else f"{value / 1e6:g} MHz"
                binding.append(f"{names[index]} at its {side} bound {text}")
    fz = 10 ** x[1]
    return Fit(a0_db=float(x[0]), fz=float(fz), fp1=float(fz * 10 ** x[2]), fp2=float(10 ** x[3]),
               bounds=tuple(binding), rms_db=float(np.sqrt(np.mean(best.fun ** 2))))


def fit_channel(freq, sdd21, ratio_limit=RATIO_LIMIT):
    grid, smoothed = smooth_loss(freq, sdd21)
    return fit_inverse(grid, smoothed, ratio_limit)


def read_codes(path):
    if not os.path.isfile(path):
        raise BudgetError(f"code table {path} does not exist")
    codes = []
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].lstrip().startswith("#")]
    if len(rows) < 2:
        raise BudgetError(f"code table {path} has no rows")
    header = [name.strip().lower() for name in rows[0]]
    try:
        columns = [next(i for i, name in enumerate(header) if name.startswith(key))
                   for key in ("code", "fz", "boost")]
    except StopIteration:
        raise BudgetError(f"code table {path} needs the columns code, fz and boost") from None
    pole = next((i for i, name in enumerate(header) if name.startswith("fp1")), None)
    for number, row in enumerate(rows[1:], 2):
        try:
            code, fz, boost = (row[i].strip() for i in columns)
            fz_value = float(fz) if fz else math.inf
            fp1 = row[pole].strip() if pole is not None else ""
            codes.append(Code(int(code), fz_value, float(boost), float(fp1) if fp1 else None))
        except (ValueError, IndexError):
            raise BudgetError(f"code table {path}, line {number}: cannot read {row}") from None
    return codes


def read_parameter_codes(path):
    """Codes of the ctle record of a model parameter file, with the boost of each biquad at 800 MHz."""
    from makeflat import stateye

    try:
        table = stateye.ctle_table(stateye.read_parameters(path, ["ctle"])["ctle"], f"{path}: ctle")
    except stateye.StatEyeError as error:
        raise BudgetError(str(error)) from None
    codes = []
    for code, (_, fz, fp1, fp2) in enumerate(table):
        jf = 1j * NYQUIST
        boost = 20 * math.log10(abs((1 + jf / fz) / ((1 + jf / fp1) * (1 + jf / fp2))))
        # a flat code has its zero on its first pole
        if fp1 <= fz * 1.01:
            codes.append(Code(code, math.inf, boost))
        else:
            codes.append(Code(code, fz, boost, fp1))
    return codes


def ratio_bound(codes=None, source="the code table", required=False):
    """Bound on fp1/fz for the fit: the largest ratio of the bank's codes, or RATIO_LIMIT without one."""
    ratios = [(code.fp1 / code.fz, code.code) for code in codes or []
              if code.fp1 is not None and math.isfinite(code.fz) and code.fz > 0]
    if ratios and max(ratios)[0] > 1:
        value, code = max(ratios)
        return RatioBound(value, f"code {code} of {source}")
    if ratios or required:
        raise BudgetError(f"{source}: no code has its first pole above its zero")
    return RatioBound(RATIO_LIMIT, "built-in, no code gives fp1")


def code_distance(fit, code):
    boost = (code.boost_db - fit.boost_db()) / BOOST_SCALE_DB
    # a flat code has no zero, so only its boost counts
    if not math.isfinite(code.fz) or code.fz <= 0:
        return abs(boost)
    return math.hypot(math.log10(code.fz / fit.fz) / ZERO_SCALE_DECADES, boost)


def choose_code(fit, codes):
    if not codes:
        raise BudgetError("the code table is empty")
    return min(codes, key=lambda code: (code_distance(fit, code), code.code))


def loss_at(freq, sdd21, at):
    loss = -20 * np.log10(np.abs(np.asarray(sdd21)))
    return float(np.interp(at, freq, loss))


def report(path, codes=None, bound=None, ports=None):
    """Fit, chosen code and printout of one channel. The fit is bounded by bound, else by the codes' ratio."""
    bound = bound or ratio_bound(codes)
    freq, sdd21, matrix = read_channel(path, ports)
    fit = fit_channel(freq, sdd21, bound.value)
    chosen = choose_code(fit, codes) if codes else None
    dc = dc_point(path, freq, matrix)
    dc_loss = -20 * np.log10(dc.sdd21)
    nyquist_loss = loss_at(freq, sdd21, NYQUIST)
    boost = chosen.boost_db if chosen else fit.boost_db()
    rows = [
        ("channel loss at DC", f"{dc_loss:.2f} dB ("
                               + ("the file's 0 Hz point)" if dc.source == "file" else
                                  f"trend from {dc.band[0] / 1e6:g} to {dc.band[1] / 1e6:g} MHz without the first point)")),
        ("channel loss at 400 MHz", f"{loss_at(freq, sdd21, 400e6):.2f} dB"),
        ("channel loss at 800 MHz", f"{nyquist_loss:.2f} dB"),
        ("channel loss at 1600 MHz", f"{loss_at(freq, sdd21, 1600e6):.2f} dB"),
        ("fz", f"{fit.fz / 1e6:.1f} MHz"),
        ("fp1", f"{fit.fp1 / 1e6:.1f} MHz"),
        ("fp2", f"{fit.fp2 / 1e6:.1f} MHz"),
        ("A0", f"{fit.a0_db:.2f} dB"),
        ("boost at 800 MHz", f"{fit.boost_db():.2f} dB"),
        ("fit error (rms)", f"{fit.rms_db:.2f} dB"),
        ("fp1/fz bound", f"{bound.value:.4g} ({bound.source})"),
        ("binding bound", "; ".join(fit.bounds) if fit.bounds else "none"),
        ("CTLE code", f"{chosen.code} (fz {chosen.fz / 1e6:.0f} MHz, boost {chosen.boost_db:.2f} dB)"
         if chosen else "no code table"),
        ("residual loss at 800 MHz", f"{nyquist_loss - dc_loss - boost:.2f} dB over DC"),
    ]
    width = max(len(name) for name, _ in rows)
    lines = [f"link budget of {path}"] + [f"  {name:<{width}}  {value}" for name, value in rows]
    return fit, chosen, "\n".join(lines)


def code_comparison(budget_code, trained_code, figures):
    """The budget's CTLE code beside the code that the logic trained on the model, as a printed table.

    figures maps each code to the model's h0, h1 and inner_eye (V) at that code.
    """
    rows = []
    for source, code in (("budget", budget_code), ("trained", trained_code)):
        if code not in figures:
            raise BudgetError(f"no model figures for CTLE code {code}")
        try:
            h0, h1, inner = (float(figures[code][key]) for key in ("h0", "h1", "inner_eye"))
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"the model figures of CTLE code {code} need h0, h1 and inner_eye") from None
        if not h0 > 0 or not all(map(math.isfinite, (h1, inner))):
            raise BudgetError(f"the model figures of CTLE code {code} need a positive h0 and finite values")
        rows.append((source, code, h0, h1, inner))

    lines = ["CTLE code of the budget and of training on the model",
             f"  {'source':<8} {'code':>4} {'h0 (mV)':>8} {'h1 (mV)':>8} {'h1/h0':>7} {'inner eye (mV)':>15}"]
    for source, code, h0, h1, inner in rows:
        lines.append(f"  {source:<8} {code:>4} {h0 * 1e3:>8.1f} {h1 * 1e3:>8.1f} {h1 / h0:>7.3f} "
                     f"{inner * 1e3:>15.1f}")
    (_, first, _, _, budget_eye), (_, second, _, _, trained_eye) = rows
    difference = (trained_eye - budget_eye) * 1e3
    if first == second:
        lines.append("  the two codes agree")
    else:
        lines.append(f"  the trained code's inner eye is {abs(difference):.1f} mV "
                     f"{'above' if difference >= 0 else 'below'} the budget code's")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.budget",
                                     description="fit a CTLE zero and two poles to a channel's insertion loss")
    parser.add_argument("channel", help="4-port Touchstone file, ports tx_p tx_n rx_p rx_n unless --ports says")
    parser.add_argument("--ports", help="the file's port numbers of tx_p, tx_n, rx_p and rx_n, e.g. '1 3 2 4'")
    parser.add_argument("--codes", help="CSV of code, fz (Hz), boost at 800 MHz (dB) and optionally fp1 (Hz)")
    parser.add_argument("--parameters", help="model parameter file whose ctle record bounds fp1/fz at its corner "
                                             "and serves as the code table when --codes is not given")
    parser.add_argument("--ratio-limit", type=float,
                        help="largest fp1/fz of the bank, in place of the one that the codes give")
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.codes) if args.codes else None
        if args.parameters:
            corner_codes = read_parameter_codes(args.parameters)
            bound = ratio_bound(corner_codes, args.parameters, required=True)
            codes = codes or corner_codes
        else:
            bound = ratio_bound(codes, args.codes)
        if args.ratio_limit is not None:
            bound = RatioBound(args.ratio_limit, "command line")
        _, _, text = report(args.channel, codes, bound, args.ports)
    except BudgetError as error:
        print(f"makeflat.budget: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
