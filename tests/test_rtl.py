import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from makeflat import logic_bench, prbs

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"

# the testbenches read these word counts
PRBS7_WORDS = 508
PRBS15_WORDS = 2200


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def write_words(path, bits):
    """16-bit words in hex, bit 0 of each word the oldest bit."""
    words = np.asarray(bits, dtype=np.int64).reshape(-1, 16)
    values = (words << np.arange(16)).sum(axis=1)
    path.write_text("".join(f"{value:04x}\n" for value in values))


def simulate(bench, workdir, plusargs=(), timeout=900):
    image = workdir / f"{bench}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", bench, "-o", str(image), *RTL, str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True, timeout=300,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(
        [tool("vvp"), "-n", str(image), *plusargs],
        capture_output=True, text=True, timeout=timeout, cwd=workdir,
    )
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    return output


def test_words_follow_the_bit_order(tmp_path):
    path = tmp_path / "words.hex"
    write_words(path, [1] + [0] * 14 + [1] + [0, 1] + [0] * 14)
    assert path.read_text().split() == ["8001", "0002"]


def test_reset_leaves_no_unknown_output(tmp_path):
    output = simulate("reset_tb", tmp_path)
    assert "pass  no unknown output" in output


def test_writes_at_reset_release_wait_for_pready_and_land(tmp_path):
    output = simulate("reset_tb", tmp_path)
    assert "pass  writes at edges 1 to 4 after release landed after 2, 1, 0 and 0 waits" in output


def test_demux_word_map(tmp_path):
    output = simulate("demux_tb", tmp_path)
    assert "pass  24 words equal {newer byte, older byte}" in output


def test_prbs_checker_against_the_python_generator(tmp_path):
    write_words(tmp_path / "prbs7.hex", prbs.prbs(7, 16 * PRBS7_WORDS))
    write_words(tmp_path / "prbs15.hex", prbs.prbs(15, 16 * PRBS15_WORDS))
    output = simulate("prbs_checker_tb", tmp_path,
                      [f"+prbs7={tmp_path / 'prbs7.hex'}", f"+prbs15={tmp_path / 'prbs15.hex'}"])
    assert "prbs checker: every case passed" in output


def test_vote_counter_and_dither_test(tmp_path):
    output = simulate("adapt_units_tb", tmp_path)
    assert "adaptation units: every case passed" in output


def test_sequencer_on_an_ideal_front_end(tmp_path):
    output = simulate("sequencer_tb", tmp_path)
    assert "sequencer: every case passed" in output


def test_synthesis_check():
    run = subprocess.run(
        [tool("yosys"), "-q", "-s", "rtl/synth_check.ys"],
        capture_output=True, text=True, timeout=600, cwd=ROOT,
    )
    assert run.returncode == 0, run.stdout + run.stderr


# reference of the logic bench

STEP = 0.003375


def linear_params():
    """Limiters far above every signal and a tap DAC of 3.375 mV codes."""
    taps = [code * STEP for code in range(64)] + [-code * STEP for code in range(64)]
    return {"ctle_limit": [1e3], "gain": [1.0, 1e9, 1e3], "summer": [1.0, 1e10, 1e3],
            "ctle_exponent": [1.0], "gain_exponent": [1.0], "summer_exponent": [1.0],
            "tap": [128] + taps, "level": [128] + [code * 0.00625 for code in range(128)]}


def cursors_of(pulses):
    cursors = {}
    for code, (h0, h1, h2) in enumerate(pulses):
        weights = np.zeros(64)
        weights[1:4] = h0, h1, h2
        cursors[code] = weights
    return cursors


def test_reference_quantises_and_limits_the_tap_and_applies_the_eighth():
    pulses = [(0.3, 0.08, 0.0), (0.3, -0.02, 0.0), (0.3, -0.06, 0.0), (0.3, -0.036, 0.0),
              (0.3, -0.3, 0.0), (0.2, 0.0, 0.0), (0.2, 0.0, 0.0), (0.25, 0.0, 0.0)]
    reference = logic_bench.model_reference(cursors_of(pulses), linear_params())
    assert list(reference["tap"]) == [24, -6, -18, -11, -63, 0, 0, 0]
    assert list(reference["tap_index"][:3]) == [24, 70, 82]
    assert list(reference["eligible"]) == [True, True, False, True, False, True, True, True]
    assert list(reference["marginal"]) == [False, False, False, True, False, False, False, False]
    assert reference["h1"][2] == pytest.approx(-0.06, abs=1e-6)
    assert reference["main"][7] == pytest.approx(0.25, abs=1e-6)
    # the eye keeps the quantisation error and what lies beyond the tap's range
    assert reference["eye"][1] == pytest.approx(0.3 - 0.00025, abs=1e-6)
    assert reference["eye"][4] == pytest.approx(0.3 - (0.3 - 63 * STEP), abs=1e-6)


def test_reference_eye_counts_a_second_post_cursor_of_either_sign():
    for h2 in (0.05, -0.05):
        reference = logic_bench.model_reference(cursors_of([(0.3, 0.0, h2)] * 8), linear_params())
        assert reference["eye"][0] == pytest.approx(0.25, abs=1e-6)
        assert reference["tap"][0] == 0


def test_best_code_takes_the_widest_allowed_eye_and_the_lower_code_on_a_tie():
    assert logic_bench.best_code([3, 5], [True, True]) == 1
    assert logic_bench.best_code([5, 3], [True, True]) == 0
    assert logic_bench.best_code([4, 4], [True, True]) == 0
    assert logic_bench.best_code([3, 5], [True, False]) == 0
    assert logic_bench.best_code([3, 5], [False, False]) is None
    # one level step is a tie, in codes and in volts
    assert logic_bench.best_code([4, 5], [True, True]) == 0
    assert logic_bench.best_code([0.100, 0.105], [True, True], tie=0.00625) == 0
    assert logic_bench.best_code([0.100, 0.107], [True, True], tie=0.00625) == 1


def test_level_tie_is_one_step_of_the_level_table():
    table = {"level": [128.0] + [0.008 * code for code in range(128)]}
    assert logic_bench.level_tie(table) == pytest.approx(0.008)


def test_search_log_keeps_the_latest_row_of_each_code(tmp_path):
    path = tmp_path / "search.txt"
    rows = ["# pass code tap level eye ineligible"]
    rows += [f"1 {code} -{code} 40 {20 + code} 0" for code in range(8)]
    rows += ["2 0 5 41 22 0", "2 1 -12 40 30 1"]
    path.write_text("\n".join(rows) + "\n")
    table = logic_bench.search_table(logic_bench.read_search(path))
    assert [row["eye"] for row in table] == [22, 30, 22, 23, 24, 25, 26, 27]
    assert [row["ineligible"] for row in table] == [0, 1, 0, 0, 0, 0, 0, 0]
    assert table[1]["tap"] == -12


@pytest.mark.parametrize("text, message", [
    ("1 0 -3 40 20\n", "5 columns, 6 expected"),
    ("1 0 -3 40 2x 0\n", "garbled row"),
    ("1 0 -3 40 20 0\n", "codes \\[0\\], 0 to 7 expected"),
])
def test_bad_search_log_fails(tmp_path, text, message):
    path = tmp_path / "search.txt"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.search_table(logic_bench.read_search(path))


def test_missing_search_log_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no search log"):
        logic_bench.read_search(tmp_path / "absent.txt")


def search_rows(taps, levels, eyes):
    return [{"pass": 1, "code": code, "tap": tap, "level": level, "eye": eye, "ineligible": 0}
            for code, (tap, level, eye) in enumerate(zip(taps, levels, eyes))]


# stored taps, levels and inner eyes of the 14 dB channel in a logic bench run at tt
RATIO_ROWS = search_rows([19, 7, 5, 2, -1, -5, -8, -10], [36, 44, 45, 48, 50, 53, 54, 57],
                         [16, 28, 29, 33, 37, 42, 43, 47])


def test_rule_marks_on_the_stored_level():
    assert logic_bench.marked_codes(RATIO_ROWS, 200) == [7]
    assert logic_bench.marked_codes(RATIO_ROWS, 182) == []
    assert logic_bench.marked_codes(RATIO_ROWS, 183) == [7]
    assert logic_bench.marked_codes(RATIO_ROWS, 217) == [6, 7]


def test_code_between_the_tests_keeps_a_step_of_slack_on_the_inner_eye():
    # code 7: 10 x ratio against 32 x (47 + 1) = 1536 and 32 x 57 = 1824, code 6: 8 x ratio
    # against 32 x (43 + 1) = 1408 and 32 x 54 = 1728
    assert logic_bench.between_codes(RATIO_ROWS, 153) == []
    assert logic_bench.between_codes(RATIO_ROWS, 154) == [7]
    assert logic_bench.between_codes(RATIO_ROWS, 176) == [7]
    assert logic_bench.between_codes(RATIO_ROWS, 177) == [6, 7]
    assert logic_bench.between_codes(RATIO_ROWS, 183) == [6]
    assert logic_bench.between_codes(RATIO_ROWS, 216) == [6]
    assert logic_bench.between_codes(RATIO_ROWS, 217) == []


def test_between_ratio_centres_the_code_between_the_tests():
    assert logic_bench.between_ratio(RATIO_ROWS) == 196
    # the same channel with codes 6 and 7 swapped picks the same code by its window
    swapped = search_rows([19, 7, 5, 2, -1, -5, -10, -8], [36, 44, 45, 48, 50, 53, 57, 54],
                          [16, 28, 29, 33, 37, 42, 47, 43])
    assert logic_bench.between_ratio(swapped) == 196
    assert logic_bench.between_codes(swapped, 196) == [7]


def test_between_ratio_fails_without_a_code_to_mark_and_one_to_leave():
    rows = search_rows([19, 7, 5, 2, 1, 5, 8, -10], [36, 44, 45, 48, 50, 53, 54, 57],
                       [16, 28, 29, 33, 37, 42, 43, 47])
    with pytest.raises(logic_bench.BenchError, match="no TAP_RATIO"):
        logic_bench.between_ratio(rows)
    no_result = search_rows([19, 7, 5, 2, -1, -5, -8, -10], [36, 44, 45, 48, 50, 53, 54, 57],
                            [16, 28, 29, 33, 37, 42, 127, 47])
    assert logic_bench.between_codes(no_result, 196) == []


class OutputBench:
    def __init__(self, output):
        self.outputs = {} if output is None else {"sequencer_tb": output}
        self.failures = {}


def test_min_eye_case_needs_both_passes_and_the_closing_line():
    good = ("      pass 1: inner eyes 69 70 69 69 69 69 69, code 0 kept with 69, widest 70\n"
            "pass  that pass is accepted\n"
            "      pass 2: inner eyes 69 70 69 70 69 70 69, code 0 kept with 69, widest 70\n"
            "sequencer: every case passed\n")
    assert logic_bench.check_min_eye_tie(OutputBench(good))[0]
    assert not logic_bench.check_min_eye_tie(OutputBench(good.replace("pass  that", "FAIL  that")))[0]
    assert not logic_bench.check_min_eye_tie(OutputBench(good.splitlines(True)[0]))[0]
    with pytest.raises(logic_bench.BenchError, match="did not run"):
        logic_bench.check_min_eye_tie(OutputBench(None))
