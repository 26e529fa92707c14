from pathlib import Path

import pytest

from makeflat import model_bench, stateye

CASES = Path(__file__).resolve().parent / "cases"


def parameter_file(tmp_path, low_record):
    lines = [line for line in (CASES / "model_params.txt").read_text().splitlines()
             if not line.startswith("gain_low ")]
    if low_record is not None:
        lines.append(f"gain_low {low_record}")
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_front_end_takes_the_low_gain_record_at_low_gain(tmp_path):
    path = parameter_file(tmp_path, "1.0 5e9 0.3")
    high = model_bench.front_end(path, 0)
    low = model_bench.front_end(path, 1)
    assert low.gain == (1.0, 5e9, 0.3)
    assert high.gain == stateye.read_front_end(path).gain
    ratio = low.magnitude(1e3, 0) / high.magnitude(1e3, 0)
    assert ratio == pytest.approx(1.0 / high.gain[0], rel=1e-6)


@pytest.mark.parametrize("record, error, message", [
    (None, stateye.StatEyeError, "no record gain_low"),
    ("1.0 5e9", model_bench.ModelBenchError, "needs a gain, a positive pole"),
    ("1.0 -5e9 0.3", model_bench.ModelBenchError, "needs a gain, a positive pole"),
])
def test_front_end_without_a_good_low_gain_record_fails(tmp_path, record, error, message):
    path = parameter_file(tmp_path, record)
    assert model_bench.front_end(path, 0).gain == stateye.read_front_end(path).gain
    with pytest.raises(error, match=message):
        model_bench.front_end(path, 1)
