from pathlib import Path

import numpy as np
import pytest

from makeflat import logic_bench, prbs, replay, train

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"


def result_text(**changes):
    values = {}
    for key, (kind, count) in train.KEYS.items():
        value = "complete" if kind == train.TEXT else " ".join(["3"] * count)
        values[key] = value
    values.update(changes)
    return "# written by hand\n" + "".join(f"{key} = {value}\n" for key, value in values.items()
                                          if value is not None)


def write(tmp_path, text, name="result.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# result parser

def test_result_parses_every_key(tmp_path):
    result = train.parse_result(write(tmp_path, result_text(dfe_tap="-11", ctle_exit_tap="na",
                                                            train_cycles="71800")))
    assert result["dfe_tap"] == -11
    assert result["ctle_exit_tap"] is None
    assert result["offset1_trims"] == [3, 3, 3, 3]
    assert result["train_us"] == pytest.approx(718.0)
    assert result["eyes"] == [3] * 8


@pytest.mark.parametrize("changes, message", [
    ({"dlev": None}, "keys missing: dlev"),
    ({"dlev": "6x"}, "garbled value '6x'"),
    ({"dlev": "na"}, "garbled value 'na'"),
    ({"offset2_trims": "1 2 3"}, "needs 4 value(s), has 3"),
    ({"status": "finished"}, "neither complete nor timeout"),
])
def test_result_with_a_bad_key_fails(tmp_path, changes, message):
    with pytest.raises(train.TrainError, match=message.replace("(", r"\(").replace(")", r"\)")):
        train.parse_result(write(tmp_path, result_text(**changes)))


def test_result_with_a_stray_or_repeated_line_fails(tmp_path):
    with pytest.raises(train.TrainError, match="unparsed line"):
        train.parse_result(write(tmp_path, result_text() + "trained 1\n"))
    with pytest.raises(train.TrainError, match="unparsed line"):
        train.parse_result(write(tmp_path, result_text() + "supply = 1.8\n"))
    with pytest.raises(train.TrainError, match="appears twice"):
        train.parse_result(write(tmp_path, result_text() + "dlev = 4\n"))


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(train.TrainError, match="no result file"):
        train.parse_result(tmp_path / "absent.txt")


def test_garbled_trace_fails(tmp_path):
    with pytest.raises(train.TrainError, match="columns"):
        train.read_trace(write(tmp_path, "# header\n0 1 2 3\n", "trace.txt"))
    with pytest.raises(train.TrainError, match="columns"):
        train.read_trace(write(tmp_path, "0 1 0 0 0 0 0 0 0 0 0\n", "trace.txt"))
    with pytest.raises(train.TrainError, match="garbled row"):
        train.read_trace(write(tmp_path, "0 1 0 0 0 0 0 0 0 0 0 z\n", "trace.txt"))


def test_trace_reads_gain_low_beside_the_ctle_code(tmp_path):
    trace = train.read_trace(write(tmp_path, "12 3 5 1 -4 40 0 0 0 0 0 0\n", "trace.txt"))
    assert (trace["ctle_code"][0], trace["gain_low"][0], trace["dfe_tap"][0]) == (5, 1, -4)


# replay helpers

def test_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    first, moments, levels = replay.crossings(time, values, 0.9)
    assert not first
    assert moments == pytest.approx([1.5e-9])
    assert list(levels) == [True]


def test_alignment_counts_a_flipped_bit_once_and_finds_the_offset():
    sent = prbs.prbs7(600)
    received = sent[37:37 + 400].copy()
    received[100] ^= 1
    assert replay.errors_at_best_offset(received, sent) == (1, 37)
    # an inverted stream is not a match
    errors, _ = replay.errors_at_best_offset(1 - sent[37:437], sent)
    assert errors > 100


def test_garbled_line_file_fails(tmp_path):
    with pytest.raises(replay.ReplayError, match="columns"):
        replay.read_lines(write(tmp_path, "0 0 0\n1e-9 1.8 0\n", "lines.txt"))
    with pytest.raises(replay.ReplayError, match="does not increase"):
        replay.read_lines(write(tmp_path, "1e-9" + " 0" * 9 + "\n" + "1e-9" + " 1.8" * 9 + "\n",
                                "lines.txt"))
    with pytest.raises(replay.ReplayError, match="no line file"):
        replay.read_lines(tmp_path / "absent.txt")


def test_sign_magnitude_codes():
    assert logic_bench.sign_magnitude(-9, 7) == 0x49
    assert logic_bench.sign_magnitude(9, 7) == 0x09
    assert logic_bench.sign_magnitude(-5, 6) == 0x25


# real runs on the hand-made parameters

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return train.compile_bench(tmp_path_factory.mktemp("train"))


def test_forced_codes_reach_the_model_and_the_result(image, tmp_path):
    result = train.run(image, tmp_path, [f"+rnm_params={PARAMS}", "+mode=forced", "+reg_08=5",
                                         "+reg_09=0x48", "+reg_0a=40", "+reg_0b=0x2503",
                                         "+reg_0e=0x154", "+run_to_limit", "+limit=600",
                                         "+watch_from=100"], "forced")
    assert (result["ctle_code"], result["dfe_tap"], result["dlev"]) == (5, -8, 40)
    assert result["gain_low"] == 1
    trace = train.read_trace(result["trace"])
    assert set(trace["gain_low"][trace["cycle"] > 100]) == {1}
    assert (result["trim_d_even"], result["trim_d_odd"]) == (3, -5)
    assert result["watch_changes"] == 0 and result["state"] == 0
    # the first bits after start-up follow a history of -1 in the model, so only lock is checked
    assert result["prbs_lock"] == 1
    train.plot_trace(result["trace"], tmp_path / "trace.png")
    assert (tmp_path / "trace.png").stat().st_size > 1000


def test_limit_without_a_result_exits_nonzero(image, tmp_path):
    with pytest.raises(train.TrainError, match="status timeout"):
        train.run(image, tmp_path, [f"+rnm_params={PARAMS}", "+limit=50"], "short")
    assert "status = timeout" in (tmp_path / "short_result.txt").read_text()


@pytest.mark.parametrize("flip, errors", [((), 0), (("+flip_word=100", "+flip_bit=3"), 1)])
def test_replay_of_model_lines(image, tmp_path, flip, errors):
    train.run(image, tmp_path, [f"+rnm_params={PARAMS}", "+mode=forced", "+reg_08=5",
                                "+reg_09=0x48", "+run_to_limit", "+limit=160",
                                "+lines=digital.txt", *flip], "lines")
    lines = replay.synthesise(tmp_path / "digital.txt", tmp_path / "lines.txt")
    result = replay.replay(lines, prbs.prbs7(16 * 300), tmp_path / "replay", start=200e-9)
    assert result["errors"] == errors
    assert result["bits"] >= 16 * 100


def test_model_assertion_exits_nonzero(image, tmp_path):
    text = PARAMS.read_text().splitlines()
    narrow = [("gain_range 0.01" if line.startswith("gain_range") else line) for line in text]
    params = write(tmp_path, "\n".join(narrow) + "\n", "narrow.txt")
    with pytest.raises(train.TrainError, match="exited with 1"):
        train.run(image, tmp_path, [f"+rnm_params={params}", "+mode=forced", "+run_to_limit",
                                    "+limit=40"], "narrow")
    assert train.parse_result(tmp_path / "narrow_result.txt")["model_failures"] > 0
