import pytest

from makeflat import convergence, lane
from makeflat.convergence import CASES, Row

TRAP = lane.Integration("trap", 20e-12)


def write_deck(path, setting):
    path.write_text(lane.bench_deck("* lane", ["header.spice"], 1.8, [1, -1], lane.HOLD, 0.0,
                                    {"ctle": 7, "tap": -5, "level": 48}, 60e-9, "lane.raw",
                                    "chan", arrival=10e-9, setting=setting))
    return path


@pytest.mark.parametrize("setting", [lane.Integration("trap", 10e-12),
                                     lane.Integration("gear", 2.5e-12, 1e-4, 1e-9, 1e-6)])
def test_setting_read_back_from_the_deck(tmp_path, setting):
    ran = convergence.deck_setting(write_deck(tmp_path / "lane.sp", setting))
    assert convergence.same_setting(ran, setting)


def test_deck_without_method_or_reltol_takes_ngspice_defaults(tmp_path):
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n.option klu abstol=1e-6 vntol=1e-5\n.control\n"
                    "tran 1p 6.000000e-09 0 20p\ntran 1p 2.1e-07 0 20p\n.endc\n")
    ran = convergence.deck_setting(deck)
    assert convergence.same_setting(ran, lane.Integration("trap", 20e-12, 1e-3, 1e-6, 1e-5))


@pytest.mark.parametrize("text, message", [
    (".option klu xmu=0.49\ntran 1p 1e-9 0 20p\n", "damped"),
    (".option klu\ntran 1p 6e-9 0 20p\ntran 1p 1e-7 0 10p\n", "one expected"),
    (".option klu\n", "one expected"),
    (".option klu method=euler\ntran 1p 1e-9 0 20p\n", "method"),
])
def test_deck_setting_refuses_damping_mixed_steps_and_garbage(tmp_path, text, message):
    deck = tmp_path / "lane.sp"
    deck.write_text("* lane\n" + text)
    with pytest.raises(convergence.ConvergenceError, match=message):
        convergence.deck_setting(deck)


def row(setting, case, eye, agreement, cpu=2.0, status="ok"):
    figures = {"eye_mv": eye, "model_eye_error_pct": agreement, "errors": 0.0,
               "cpu_s_per_bit": cpu, "lane_cpu_s": cpu * 300}
    return Row(setting, case, None, status, figures)


def chain(setting, eyes, agreements, cpu=2.0):
    return [row(setting, case, eye, agreement, cpu)
            for case, eye, agreement in zip(CASES, eyes, agreements)]


def halved(setting):
    return lane.Integration(setting.method, setting.max_step / 2, setting.reltol, setting.abstol,
                            setting.vntol)


@pytest.mark.parametrize("scale", [1.019, 1 / 1.019])
def test_eye_within_two_percent_settles_in_either_order(scale):
    rows = chain(TRAP, [400 * scale] * 4, [10.0] * 4) + chain(halved(TRAP), [400.0] * 4, [10.0] * 4)
    settled, _ = convergence.decide(rows)
    assert [setting for _, setting in settled] == [TRAP]


@pytest.mark.parametrize("scale", [1.021, 1 / 1.021])
def test_eye_beyond_two_percent_on_one_case_does_not_settle(scale):
    rows = (chain(TRAP, [400.0, 400.0, 400.0, 400 * scale], [10.0] * 4)
            + chain(halved(TRAP), [400.0] * 4, [10.0] * 4))
    assert convergence.decide(rows)[0] == []


@pytest.mark.parametrize("first, second, settles", [(17.1, 15.2, True), (15.2, 17.1, True),
                                                    (17.1, 15.0, False), (15.0, 17.1, False)])
def test_agreement_within_two_points(first, second, settles):
    rows = (chain(TRAP, [400.0] * 4, [10.0, 10.0, first, 10.0])
            + chain(halved(TRAP), [400.0] * 4, [10.0, 10.0, second, 10.0]))
    assert bool(convergence.decide(rows)[0]) == settles


def test_a_failed_run_leaves_its_setting_unsettled():
    rows = chain(TRAP, [400.0] * 4, [10.0] * 4) + chain(halved(TRAP), [400.0] * 4, [10.0] * 4)
    rows[-1].status = "timed out after 90 min"
    assert convergence.decide(rows)[0] == []


def test_cheapest_settled_setting_comes_first():
    gear = lane.Integration("gear", 20e-12)
    rows = (chain(TRAP, [400.0] * 4, [10.0] * 4, cpu=2.5)
            + chain(halved(TRAP), [400.0] * 4, [10.0] * 4, cpu=5.0)
            + chain(gear, [400.0] * 4, [10.0] * 4, cpu=2.0)
            + chain(halved(gear), [401.0] * 4, [10.0] * 4, cpu=4.0))
    settled, _ = convergence.decide(rows)
    assert [setting for _, setting in settled] == [gear, TRAP]
    assert settled[0][0] == pytest.approx(8.0)


def test_printout_figures_and_failure(tmp_path):
    printout = tmp_path / "printout.txt"
    printout.write_text("integration: trap 20 ps\neye_mv = 390.1\nerrors = 0\n"
                        "lane bench failed: the received stream is inverted\n")
    figures, failure = convergence.read_printout(printout)
    assert figures["eye_mv"] == 390.1 and failure == "the received stream is inverted"
    assert convergence.status_of(figures, failure, 1).startswith("failed: the received")


@pytest.mark.parametrize("text", ["", "eye_mv = 390.1\nerrors = 0\ncpu_s_per_bit = 2.7\n",
                                  "eye_mv = 39O.1\nmodel_eye_error_pct = 17\nerrors = 0\n"
                                  "cpu_s_per_bit = 2.7\n"])
def test_short_or_garbled_printout_fails(tmp_path, text):
    printout = tmp_path / "printout.txt"
    printout.write_text(text)
    figures, failure = convergence.read_printout(printout)
    assert convergence.status_of(figures, failure, 0).startswith("failed: no")


def test_missing_printout_fails(tmp_path):
    figures, failure = convergence.read_printout(tmp_path / "printout.txt")
    assert convergence.status_of(figures, failure, 0).startswith("failed")


def test_codes_that_differ_from_the_seed_are_named():
    seed = {name: 1.0 for name in convergence.CODE_FIGURES}
    assert convergence.code_difference(dict(seed), seed) == ""
    assert "dfe_tap -5.0 against 1.0" in convergence.code_difference({**seed, "dfe_tap": -5.0}, seed)
