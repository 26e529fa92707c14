import shutil
import subprocess
from pathlib import Path

import numpy as np

from makeflat import prbs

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
