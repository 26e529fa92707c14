import os
import re
import subprocess
import sys

import numpy as np
import pytest

from makeflat import touchstone_cases, user_channel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PORTS = "1 2 3 4"
NAMED = "Reflective-Pair_TX"
CLEANED = "user_reflective_pair_tx"

# cases that miss a check, with the figures that showed it; strict, so that a case that comes to
# pass fails here until it leaves the list
MISSES = {
    "start_50mhz": "pulse peak 189.30 mV against 187.29 mV from the file and cursors 2.274 mV at +20, limit "
                   "1.87 mV; DC from the 60 to 130 MHz trend is 0.9732 a leg against 0.8686 exact",
}

# the reflective case runs from its copy under a user's file name, which tests the name as well
FITTED = {"reflective": f"{NAMED}.s4p", "low_first": "ts_low_first.s4p", "high_first": "ts_high_first.s4p",
          "start_50mhz": "ts_start_50mhz.s4p", "stripline": "ts_stripline.s4p", "cable": "ts_cable.s4p"}


def listed(names):
    return [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True)) if name in MISSES
            else name for name in names]


def run(*args):
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "makeflat.user_channel", *map(str, args)], capture_output=True,
                          text=True, env=env, timeout=900, cwd=ROOT)


def row(report, label):
    match = re.search(rf"^  {label}  +(.*)$", report, re.M)
    assert match, f"no {label} row in the report"
    return match.group(1)


def number(text, pattern):
    match = re.search(pattern, text)
    assert match, f"no figure matching {pattern} in '{text}'"
    return float(match.group(1))


@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    """Each case fitted once through the command, as (exit code, report or refusal, output folder)."""
    results = {}

    def fitted(name):
        if name not in results:
            out = tmp_path_factory.mktemp(name)
            result = run(os.path.join(CASES, FITTED[name]), "--ports", PORTS, "--out", out)
            text = result.stdout if result.returncode in (0, 1) else result.stderr
            results[name] = (result.returncode, text, out)
        return results[name]

    return fitted


# every check of the fit

@pytest.mark.parametrize("name", listed(list(FITTED)))
def test_case_meets_every_check(fits, name):
    code, report, out = fits(name)
    assert code != 2, f"{FITTED[name]} refused: {report}"
    print(f"{FITTED[name]}:\n{report}")
    for label in ("sdd21 error", "sdd22 error", "pulse peak", "cursors"):
        assert row(report, label).endswith(", pass"), f"{label}: {row(report, label)}"
    assert number(row(report, "sdd21 error"), r"^([\d.]+) dB") <= 0.5
    assert number(row(report, "sdd22 error"), r"^([\d.]+) at") <= 0.02
    assert code == 0

    # passive after enforcement, on the dense sweep of the realised network
    enforcement = row(report, "enforcement")
    if enforcement != "not needed":
        assert number(enforcement, r"^done, ([\d.]+) at") <= 1.0
    else:
        assert number(row(report, "realised singular value"), r"^([\d.]+) at") <= 1.0

    # the cost of the fitted channel against the 14 dB ladder, a figure without a limit
    cost = row(report, "transient cost")
    fitted_cpu = number(cost, r"^([\d.]+) CPU s against")
    ladder_cpu = number(cost, r"against ([\d.]+) CPU s for chan_14db")
    assert fitted_cpu > 0 and ladder_cpu > 0
    print(f"{FITTED[name]}: transient cost {fitted_cpu:.1f} CPU s, 14 dB ladder {ladder_cpu:.1f} CPU s, "
          f"ratio {fitted_cpu / ladder_cpu:.2f}")

    # the same with the receiver's input cells behind the channel, where the lane's cost shows
    front_end = row(report, "lane front-end cost")
    fitted_iterations = number(front_end, r"^(\d+) Newton iterations")
    ladder_iterations = number(front_end, r"against (\d+) Newton iterations")
    assert fitted_iterations > 0 and ladder_iterations > 0
    print(f"{FITTED[name]}: lane front end {front_end}, iteration ratio {fitted_iterations / ladder_iterations:.2f}")


def test_low_first_point_left_out(fits):
    # S31 2 dB low at 10 MHz with S13 as the line gives, as on a measured pair, leaves DC alone
    reflective, low = fits("reflective"), fits("low_first")
    assert reflective[0] != 2, reflective[1]
    assert low[0] != 2, low[1]
    departure = number(row(low[1], "first point"),
                       r"^10 MHz left out of the checks\b.*, its S31 is ([\d.]+) dB below the low-band trend")
    assert departure == pytest.approx(2.0, abs=0.2)
    assert row(reflective[1], "first point").startswith("10 MHz kept")
    assert row(low[1], "dc point") == row(reflective[1], "dc point")

    # the sections are transparent at 0 Hz, so each leg is the line's resistance between 50 ohm
    # ports, and the trend must not fall below the 10 MHz thru
    legs = [number(row(reflective[1], "dc point"), rf"{leg} ([\d.]+)") for leg in ("tx_p-rx_p", "tx_n-rx_n")]
    resistance = touchstone_cases.channel.DC_RESISTANCE * touchstone_cases.reflective_length()
    print(f"dc thru {legs} from the trend, {100 / (100 + resistance):.4f} exact")
    first = abs(touchstone_cases.channel.two_port(touchstone_cases.reflective_abcd([10e6]))[0, 1, 0])
    assert first == pytest.approx(0.798, abs=1e-3)
    assert all(first <= leg <= 1.0 for leg in legs)


def test_stripline_dc_from_the_file(fits):
    code, report, _ = fits("stripline")
    assert code != 2, report
    assert row(report, "first point") == "0 Hz, from the file"
    resistance = touchstone_cases.STRIPLINE.dc_resistance * touchstone_cases.stripline_length()
    for leg in ("tx_p-rx_p", "tx_n-rx_n"):
        assert number(row(report, "dc point"), rf"{leg} ([\d.]+)") == pytest.approx(100 / (100 + resistance),
                                                                                    abs=1e-4)


# refusals

def test_coarse_grid_refused_with_the_step_it_needs(fits, tmp_path):
    result = run(os.path.join(CASES, "ts_coarse_grid.s4p"), "--ports", PORTS, "--out", tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("makeflat.user_channel: ")
    needed = number(result.stderr, r"needs a step of ([\d.]+) MHz or less")
    assert 10.0 <= needed < 50.0
    assert not list(tmp_path.glob("*.spice"))

    # the same delay on the fine grid asks for the same step
    code, report, _ = fits("reflective")
    assert code != 2, report
    step = row(report, "frequency step")
    assert number(step, r"^([\d.]+) MHz") == 10.0
    assert number(step, r"at most ([\d.]+) MHz") == needed


def test_high_first_point_left_out(fits):
    # S42 2 dB high at 10 MHz puts the file at 1.0999 there, past the 1.02 that measurement error
    # explains, and the point is left out of the checks rather than the file refused
    largest = np.linalg.svd(touchstone_cases.first_point(
        touchstone_cases.channel.four_port(touchstone_cases.reflective_abcd([10e6])), "n", 2.0)[0],
        compute_uv=False)[0]
    assert largest == pytest.approx(1.0999, abs=1e-3)
    code, report, _ = fits("high_first")
    assert code != 2, report
    departure = number(row(report, "first point"),
                       r"^10 MHz left out of the checks\b.*, its S42 is ([\d.]+) dB above the low-band trend")
    assert departure == pytest.approx(2.0, abs=0.2)
    assert number(row(report, "file singular value"), r", ([\d.]+) at the first point\b") == \
        pytest.approx(largest, abs=3e-4)

    # and DC is the reflective case's
    reflective = fits("reflective")
    assert reflective[0] != 2, reflective[1]
    assert row(report, "dc point") == row(reflective[1], "dc point")


# names

def test_name_with_capitals_and_a_dash(fits):
    assert user_channel.default_name(os.path.join(CASES, f"{NAMED}.s4p")) == CLEANED
    result = run("--print-name", os.path.join("tests", "cases", f"{NAMED}.s4p"))
    assert result.returncode == 0 and result.stdout == f"{CLEANED}\n", result.stderr

    # the Makefile takes the name from the same call
    env = dict(os.environ)
    env.pop("MAKEFLAGS", None)
    touchstone = f"TOUCHSTONE=tests/cases/{NAMED}.s4p"
    made = subprocess.run(["make", "-n", "--no-print-directory", "user-channel", touchstone, f"PORTS={PORTS}"],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=120)
    assert made.returncode == 0, made.stderr
    assert f"--name {CLEANED}" in made.stdout
    made = subprocess.run(["make", "-n", "--no-print-directory", "user-model", touchstone], capture_output=True,
                          text=True, cwd=ROOT, env=env, timeout=120)
    assert made.returncode == 0, made.stderr
    assert f"build/user_channel/{CLEANED}/{CLEANED}.spice signoff sim" in made.stdout
    assert f"--out build/user_channel/runs/{CLEANED}_tt/model" in made.stdout

    # and the fit of the file writes its outputs under it
    code, report, out = fits("reflective")
    assert code != 2, report
    assert report.startswith(f"user channel {CLEANED}\n")
    assert (out / f"{CLEANED}.s4p").is_file()
    assert (out / f"{CLEANED}.spice").is_file() or (out / f"{CLEANED}.spice.rejected").is_file()
