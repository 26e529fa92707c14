"""Zero and pole fit of the CTLE's AC response, printed for the ctle_ac bench.

The bench writes one file a code (ctle_response_N, from ngspice's wrdata:
frequency, real part, imaginary part). The magnitude of each response is
fitted with H(f) = A0 (1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2)) up to 1.6 GHz,
the band in which the budget fits the channel. The poles are reported in
ascending order. A response that a single pole already follows within 0.1 dB
is flat, and only its pole is reported as fp2.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

CODES = 8
FIT_MAX_HZ = 1.6e9
FLAT_TOLERANCE_DB = 0.1


class ResponseError(ValueError):
    pass


def read_response(path):
    """Return (frequency, complex gain) from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"{path}: no such response file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ResponseError(f"{path}: not a numeric table ({error})") from None
    if table.shape[1] != 3:
        raise ResponseError(f"{path}: expected frequency, real and imaginary columns, got {table.shape[1]}")
    if table.shape[0] < 10:
        raise ResponseError(f"{path}: only {table.shape[0]} frequencies")
    frequency = table[:, 0]
    gain = table[:, 1] + 1j * table[:, 2]
    if not np.all(np.isfinite(table)):
        raise ResponseError(f"{path}: non-finite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ResponseError(f"{path}: frequencies must be positive and rising")
    if np.any(gain == 0):
        raise ResponseError(f"{path}: zero gain")
    return frequency, gain


def response(frequency, a0, fz, fp1, fp2):
    s = 1j * np.asarray(frequency)
    return a0 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))


def _residual(model, frequency, gain):
    # fit the magnitude only, because far poles and the input network add phase that the model can't carry
    return np.log(np.abs(model / gain))


def _error_db(model, gain):
    return float(np.max(np.abs(20 * np.log10(np.abs(model / gain)))))


def fit(frequency, gain, fit_max_hz=FIT_MAX_HZ):
    """Fit one response and return a dict of a0, fz, fp1, fp2 (Hz) and error_db.

    fz and fp1 are None for a flat response.
    """
    keep = frequency <= fit_max_hz
    if np.count_nonzero(keep) < 10:
        raise ResponseError(f"fewer than 10 frequencies below {fit_max_hz:g} Hz")
    frequency, gain = frequency[keep], gain[keep]
    a0_start = abs(gain[0])

    # one pole first
    def one_pole(p):
        return _residual(response(frequency, np.exp(p[0]), 1e30, 1e30, np.exp(p[1])), frequency, gain)

    flat = least_squares(one_pole, [np.log(a0_start), np.log(frequency[-1])])
    flat_model = response(frequency, np.exp(flat.x[0]), 1e30, 1e30, np.exp(flat.x[1]))
    flat_error = _error_db(flat_model, gain)
    if flat_error <= FLAT_TOLERANCE_DB:
        return {"a0": float(np.exp(flat.x[0])), "fz": None, "fp1": None,
                "fp2": float(np.exp(flat.x[1])), "error_db": flat_error}

    # zero and two poles from several starts
    # the degeneration pole is fitted as fz (1 + e^q), which keeps it above the zero
    def full(p):
        a0, fz, fp1, fp2 = _unpack(p)
        return _residual(response(frequency, a0, fz, fp1, fp2), frequency, gain)

    best = None
    for fz_start in (30e6, 100e6, 300e6, 1e9):
        for fp2_start in (1e9, 5e9):
            start = [np.log(a0_start), np.log(fz_start), 0.0, np.log(fp2_start)]
            result = least_squares(full, start)
            if best is None or result.cost < best.cost:
                best = result
    a0, fz, fp1, fp2 = _unpack(best.x)
    fp1, fp2 = sorted((fp1, fp2))
    error = _error_db(response(frequency, a0, fz, fp1, fp2), gain)
    return {"a0": a0, "fz": fz, "fp1": fp1, "fp2": fp2, "error_db": error}


def _unpack(p):
    fz = float(np.exp(p[1]))
    return float(np.exp(p[0])), fz, fz * (1 + float(np.exp(p[2]))), float(np.exp(p[3]))


def boost_db(frequency, gain, at_hz=800e6):
    """Gain at at_hz over the lowest frequency, in dB, interpolated on a log axis."""
    magnitude = 20 * np.log10(np.abs(gain))
    return float(np.interp(np.log10(at_hz), np.log10(frequency), magnitude) - magnitude[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding ctle_response_0 to _7 (default $SIGNOFF_DIR)")
    parser.add_argument("--table", help="also write code, fz, boost at 800 MHz and fp1 as CSV here")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    rows = []
    try:
        for code in range(CODES):
            frequency, gain = read_response(Path(args.folder) / f"ctle_response_{code}")
            result = fit(frequency, gain)
            rows.append((code, result, boost_db(frequency, gain)))
    except ResponseError as error:
        print(f"ctle_fit: {error}", file=sys.stderr)
        return 1

    for code, result, _ in rows:
        if result["fz"] is not None:
            print(f"fz_mhz_code{code} = {result['fz'] / 1e6:.4g}")
            print(f"fp1_mhz_code{code} = {result['fp1'] / 1e6:.4g}")
        print(f"fp2_mhz_code{code} = {result['fp2'] / 1e6:.4g}")
        print(f"fit_error_db_code{code} = {result['error_db']:.3g}")

    if args.table:
        with open(args.table, "w") as table:
            table.write("code,fz_hz,boost_800mhz_db,fp1_hz\n")
            for code, result, boost in rows:
                fz = "" if result["fz"] is None else f"{result['fz']:.6g}"
                fp1 = "" if result["fp1"] is None else f"{result['fp1']:.6g}"
                table.write(f"{code},{fz},{boost:.4f},{fp1}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
