import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["rnm_params", "rnm_channel", "rnm_ctle", "rnm_gain", "rnm_summer", "rnm_slicer", "rnm_lane"]
BENCHES = ["tb_gain_low", "tb_lane_gain_low"]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model testbenches cannot run")
    folder = tmp_path_factory.mktemp("gain_low")
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL]
    images = {}
    for bench in BENCHES:
        image = folder / f"{bench}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image), *sources,
                                 str(ROOT / "tests" / "model" / f"{bench}.sv")],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        images[bench] = image
    return images


def run(compiled, bench, *plusargs):
    return subprocess.run(["vvp", "-n", str(compiled[bench]), *plusargs], cwd=ROOT,
                          capture_output=True, text=True)


def passes(result, bench):
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert f"{bench}: PASS" in result.stdout, output
    assert "ERROR" not in output and "FATAL" not in output, output
    return output


def fails(result, message):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert message in output, output


def without(tmp_path, key):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in PARAMS.read_text().splitlines()
                              if line.split()[:1] != [key]) + "\n")
    return path


# rnm_gain

def test_low_gain_halves_the_output_below_the_knee(compiled):
    output = passes(run(compiled, "tb_gain_low"), "tb_gain_low")
    # gain 2.0 and limit 0.6 against 1.0 and 0.3 in the test file, 20 mV in
    assert "gives 39.9408 mV at high gain and 19.9704 mV at low gain" in output


def test_unknown_gain_setting_fails_the_run(compiled):
    fails(run(compiled, "tb_gain_low", "+unknown_low"), "gain setting x unknown")


@pytest.mark.parametrize("key", ["gain_low", "gain_low_exponent"])
def test_missing_gain_low_key_fails_the_model(compiled, tmp_path, key):
    fails(run(compiled, "tb_gain_low", f"+rnm_params={without(tmp_path, key)}"),
          f"key '{key}' missing")


def test_short_gain_low_record_fails_the_model(compiled, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text().replace("gain_low 1.0 5e9 0.3\n", "gain_low 1.0 5e9\n"))
    fails(run(compiled, "tb_gain_low", f"+rnm_params={path}"), "'gain_low'")


def test_gain_low_limit_must_be_positive(compiled, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text().replace("gain_low 1.0 5e9 0.3\n", "gain_low 1.0 5e9 0\n"))
    fails(run(compiled, "tb_gain_low", f"+rnm_params={path}"), "limiter amplitude")


# rnm_lane

def lane(compiled, tmp_path, name, *plusargs):
    cursors, samples = tmp_path / f"cursors_{name}.txt", tmp_path / f"samples_{name}.txt"
    result = run(compiled, "tb_lane_gain_low", "+rnm_noiseless", f"+rnm_cursors={cursors}",
                 f"+rnm_samples={samples}", *plusargs)
    passes(result, "tb_lane_gain_low")
    header = cursors.read_text().splitlines()[0]
    return header, np.loadtxt(cursors), np.loadtxt(samples)


def test_lane_cursors_follow_the_setting(compiled, tmp_path):
    high_header, high, high_samples = lane(compiled, tmp_path, "high")
    low_header, low, low_samples = lane(compiled, tmp_path, "low", "+low")
    assert high_header.endswith("gain_low 0") and low_header.endswith("gain_low 1")
    assert high.shape == low.shape == (8, 4 + 64)
    # half the gain and twice the pole: h0 a little above half, at every code
    ratio = low[:, 5] / high[:, 5]
    assert np.all((ratio > 0.48) & (ratio < 0.56)), ratio
    # the sampled mode uses the same set, so the samples shrink with it
    ratio = np.abs(low_samples[:, 2]).mean() / np.abs(high_samples[:, 2]).mean()
    assert 0.45 < ratio < 0.6


def test_lane_dumps_follow_a_change_of_setting(compiled, tmp_path):
    _, low, _ = lane(compiled, tmp_path, "low", "+low")
    header, switched, samples = lane(compiled, tmp_path, "switched", "+switch=30")
    assert header.endswith("gain_low 1")
    assert np.array_equal(switched, low)
    # the samples of ctle code 1 shrink once the switch has passed the latency
    before = np.abs(samples[samples[:, 0] < 16 * 25, 2]).mean()
    after = np.abs(samples[samples[:, 0] > 16 * 35, 2]).mean()
    assert 0.45 < after / before < 0.6


def test_lane_with_an_unknown_setting_fails(compiled):
    fails(run(compiled, "tb_lane_gain_low", "+unknown_low", "+cycles=40"), "gain_low is unknown")
