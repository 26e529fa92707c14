import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from makeflat import characterise, stateye

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["rnm_params", "rnm_channel", "rnm_ctle", "rnm_gain", "rnm_summer", "rnm_slicer", "rnm_lane"]
BENCHES = ["tb_params", "tb_channel", "tb_ctle", "tb_gain_summer", "tb_slicer", "tb_lane_modes",
           "tb_lane_sampled", "tb_lane_noise", "tb_limiter", "tb_gain_low", "tb_lane_gain_low"]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
UI = 625e-12
JITTER = 8e-12


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model testbenches cannot run")
    folder = tmp_path_factory.mktemp("model")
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


@pytest.mark.parametrize("bench", ["tb_params", "tb_channel", "tb_ctle", "tb_gain_summer", "tb_slicer"])
def test_block_benches(compiled, bench):
    passes(run(compiled, bench), bench)


def test_ctle_accuracy_table(compiled):
    result = run(compiled, "tb_ctle")
    passes(result, "tb_ctle")
    rows = [line.split() for line in result.stdout.splitlines() if line[:4].strip().isdigit()]
    assert len(rows) == 24
    assert {float(row[1]) for row in rows} == {100e6, 800e6, 1.6e9}
    assert max(abs(float(row[4])) for row in rows) < 0.05


def test_ctle_delay_follows_the_parameter_file(compiled, tmp_path):
    # 10 to 45 ps in steps of 5 ps, so a delay taken from the next code misses the exact phase by
    # 2.9 degrees at 1.6 GHz, and one of the wrong sign or twice too large by far more
    delays = 10e-12 + 5e-12 * np.arange(8)
    path = tmp_path / "params.txt"
    path.write_text(garble(PARAMS.read_text(), "ctle_delay",
                           "ctle_delay 8 " + " ".join(f"{delay:.6e}" for delay in delays)))
    result = run(compiled, "tb_ctle", f"+rnm_params={path}")
    passes(result, "tb_ctle")
    rows = [line.split() for line in result.stdout.splitlines() if line[:4].strip().isdigit()]
    assert len(rows) == 24
    for row in rows:
        assert float(row[6]) == pytest.approx(delays[int(row[0])] * 1e12, abs=0.01)
        assert abs(float(row[4])) < 0.05 and abs(float(row[5])) < 1.0


def garble(text, key, replacement):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[:1] == [key])
    lines[index:index + 1] = [replacement] if replacement is not None else []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("key, replacement, message", [
    ("summer_range", None, "key 'summer_range' missing"),
    ("gain", "gain 2.0 2.5e9", "short record 'gain'"),
    ("tap", "tap 64 " + " ".join(["0.001"] * 64), "'tap' in"),
    ("clock_to_q", "clock_to_q", "short record 'clock_to_q'"),
    ("vdd", "vdd 1.8\nvdd 1.8", "appears twice"),
    ("vdd", "supply 1.8", "unknown key 'supply'"),
    ("samples_per_ui", "samples_per_ui 8", "samples_per_ui is 8"),
    ("pulse_05db", None, "key 'pulse_05db' missing"),
    ("pulse_30db", "pulse_30db 16 0.1", "short record 'pulse_30db'"),
    ("vdd", "vdd 1.8\npulse_user 16 " + " ".join(["0.1"] * 16), "unknown key 'pulse_user'"),
    ("ctle_delay", None, "key 'ctle_delay' missing"),
    ("ctle_delay", "ctle_delay 8 0 0 0", "short record 'ctle_delay'"),
    ("ctle_delay", "ctle_delay 8 0 0 0 -1e-12 0 0 0 0", "ctle_delay of code 3"),
    ("ctle_delay", "ctle_delay 8 0 0 0 0 0 0 0 625e-12", "ctle_delay of code 7"),
])
def test_garbled_parameter_file_fails(compiled, tmp_path, key, replacement, message):
    path = tmp_path / "params.txt"
    path.write_text(garble(PARAMS.read_text(), key, replacement))
    fails(run(compiled, "tb_params", f"+rnm_params={path}"), message)


def test_missing_parameter_file_fails(compiled, tmp_path):
    fails(run(compiled, "tb_params", f"+rnm_params={tmp_path / 'absent.txt'}"), "cannot open parameter file")


@pytest.mark.parametrize("bench, plusarg, message", [
    ("tb_ctle", "+overrange", "beyond ctle_range"),
    ("tb_gain_summer", "+overrange", "beyond summer_range"),
    ("tb_gain_summer", "+unknown_tap", "tap code"),
    ("tb_slicer", "+unknown_trim", "trim"),
    ("tb_channel", "+unknown_select", "channel select"),
    ("tb_channel", "+empty_slot", "no pulse in that slot"),
])
def test_model_assertion_fails_the_run(compiled, bench, plusarg, message):
    fails(run(compiled, bench, plusarg), message)


def test_lane_modes_agree(compiled, tmp_path):
    wave = tmp_path / "wave.txt"
    result = run(compiled, "tb_lane_modes", f"+rnm_wave={wave}")
    passes(result, "tb_lane_modes")
    table = np.loadtxt(wave)
    assert table.shape[1] == 3
    steps = np.diff(table[:, 0])
    assert np.allclose(steps, UI / 16, rtol=1e-6)
    assert 0.2 < np.abs(table[:, 1]).max() < 0.6


def test_lane_sampled_error_free(compiled):
    passes(run(compiled, "tb_lane_sampled"), "tb_lane_sampled")


def test_model_knows_the_characterised_channels():
    text = (ROOT / "model" / "rnm_params.sv").read_text()
    body = text[text.index("function automatic string channel_key"):text.index("endfunction")]
    names = re.findall(r'return "pulse_(\w+)"', body)
    assert names == [*characterise.CHANNELS, characterise.USER]
    keys = [line.split()[0] for line in PARAMS.read_text().splitlines() if line.startswith("pulse_")]
    assert keys == [f"pulse_{loss}" for loss in characterise.CHANNELS]


def test_lane_beyond_reach_has_errors(compiled):
    result = run(compiled, "tb_lane_sampled", "+rnm_channel=pulse_30db", "+cycles=200")
    fails(result, "tb_lane_sampled: FAIL")
    assert "latency 4 cycles" in result.stdout


def test_pulse_and_cursor_dumps(compiled, tmp_path):
    pulses, cursors, samples = tmp_path / "pulses.txt", tmp_path / "cursors.txt", tmp_path / "samples.txt"
    result = run(compiled, "tb_lane_sampled", "+cycles=40", f"+rnm_pulses={pulses}",
                 f"+rnm_cursors={cursors}", f"+rnm_samples={samples}")
    passes(result, "tb_lane_sampled")

    response = np.loadtxt(pulses)
    assert response.shape[1] == 9
    assert np.allclose(response[:, 0], np.arange(len(response)) * UI / 16, rtol=0, atol=1e-15)
    table = np.loadtxt(cursors)
    assert table.shape == (8, 4 + 64)
    for row in table:
        code, phase, delay = int(row[0]), int(row[1]), int(row[2])
        assert phase == delay % 16 and row[3] == pytest.approx(delay * UI / 16)
        assert row[5] == pytest.approx(response[delay, 1 + code], rel=1e-5)
        assert row[4] == pytest.approx(response[delay - 16, 1 + code], rel=1e-5, abs=1e-9)
        assert row[6] == pytest.approx(response[delay + 16, 1 + code], rel=1e-5, abs=1e-9)
        assert abs(response[:, 1 + code]).max() == pytest.approx(row[5], rel=1e-6)

    # dc known answer: the chain's dc gain is 0.5 x 2 x 1 on every code of the test file
    record = next(line.split() for line in PARAMS.read_text().splitlines() if line.startswith("pulse_14db"))
    channel_area = sum(float(value) for value in record[2:]) / 16
    for code in range(8):
        assert response[:, 1 + code].sum() / 16 == pytest.approx(channel_area, rel=0.005)

    rows = np.loadtxt(samples)
    assert rows.shape[1] == 5 and len(rows) >= 16 * 30
    assert np.array_equal(rows[:, 0], np.arange(rows[0, 0], rows[0, 0] + len(rows)))
    assert np.array_equal(rows[:, 1], rows[:, 0] % 2)
    assert np.array_equal(rows[:, 3], (rows[:, 2] > 0).astype(float))


def test_lane_mismatch_plusarg(compiled):
    result = run(compiled, "tb_lane_sampled", "+cycles=100", "+rnm_mismatch_d_even=0.9")
    fails(result, "tb_lane_sampled: FAIL")
    compared, errors = map(int, re.search(r"(\d+) bits compared, (\d+) errors", result.stdout).groups())
    # every even one is lost, about a quarter of the bits
    assert 0.2 * compared < errors < 0.3 * compared


def test_sampled_mode_range_assertion(compiled, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(garble(PARAMS.read_text(), "summer_range", "summer_range 0.2"))
    result = run(compiled, "tb_lane_sampled", "+cycles=40", f"+rnm_params={path}")
    fails(result, "into the summer")
    assert "model assertion failures" in result.stdout + result.stderr


# user pulse

def pulse_record(key="pulse_14db"):
    line = next(line for line in PARAMS.read_text().splitlines() if line.split()[:1] == [key])
    return np.array([float(value) for value in line.split()[2:]])


def user_pulse(path, corner="tt"):
    characterise.write_pulse(path, pulse_record(), corner, ["copy of pulse_14db of the test parameters"])
    return path


def test_user_pulse_known_answer(compiled, tmp_path):
    path = user_pulse(tmp_path / "pulse_user_tt.txt")
    passes(run(compiled, "tb_params", f"+rnm_pulse={path}"), "tb_params")

    # the user slot holds the 14 dB pulse, so the lane's cursors are those of pulse_14db
    cursors = {}
    for name, plusargs in (("family", ["+rnm_channel=pulse_14db"]), ("user", [f"+rnm_pulse={path}"]),
                           ("named", [f"+rnm_pulse={path}", "+rnm_channel=pulse_user"])):
        cursors[name] = tmp_path / f"cursors_{name}.txt"
        result = run(compiled, "tb_lane_sampled", "+cycles=40", f"+rnm_cursors={cursors[name]}", *plusargs)
        passes(result, "tb_lane_sampled")
        if name != "family":
            assert f"pulse_user from {path}" in result.stdout
    assert np.array_equal(np.loadtxt(cursors["family"]), np.loadtxt(cursors["user"]))
    assert np.array_equal(np.loadtxt(cursors["family"]), np.loadtxt(cursors["named"]))


@pytest.mark.parametrize("old, new, message", [
    ("samples_per_ui 16", "samples_per_ui 8", "samples_per_ui is 8"),
    ("samples_per_ui 16", "samples_per_ui 16\nsamples_per_ui 16", "appears twice"),
    ("samples_per_ui 16", "samples_per_ui 16\nvdd 1.8", "unknown key 'vdd' in pulse file"),
    ("corner_index 0", "", "key 'corner_index' missing"),
    ("pulse_user ", "pulse_user 9000 ", "longer than 8192"),
    ("pulse_user 1360 ", "pulse_user 1361 ", "short record 'pulse_user'"),
    ("pulse_user 1360 -1.", "pulse_user 1360 x1.", "short record 'pulse_user'"),
])
def test_garbled_pulse_file_fails(compiled, tmp_path, old, new, message):
    path = user_pulse(tmp_path / "pulse_user_tt.txt")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    fails(run(compiled, "tb_params", f"+rnm_pulse={path}"), message)


def test_pulse_file_of_another_corner_fails(compiled, tmp_path):
    path = user_pulse(tmp_path / "pulse_user_ss_hot.txt", "ss_hot")
    fails(run(compiled, "tb_lane_sampled", "+cycles=40", f"+rnm_pulse={path}"), "is for corner 1")


@pytest.mark.parametrize("plusargs, message", [
    (["+rnm_pulse=absent.txt"], "cannot open pulse file 'absent.txt'"),
    (["+rnm_channel=pulse_user"], "pulse_user needs a pulse file"),
    (["+rnm_channel=pulse_40db"], "unknown channel 'pulse_40db'"),
    (["+rnm_pulse=absent.txt", "+rnm_channel=pulse_17db"], "given with channel pulse_17db"),
])
def test_lane_channel_options_fail(compiled, plusargs, message):
    fails(run(compiled, "tb_lane_sampled", "+cycles=40", *plusargs), message)


# noise and jitter

def lane_noise(compiled, *plusargs):
    result = run(compiled, "tb_lane_noise", *plusargs)
    passes(result, "tb_lane_noise")
    bits = int(re.search(r"(\d+) bits a half", result.stdout).group(1))
    counts = re.search(r"data ones (\d+) (\d+), error ones (\d+) (\d+), "
                       r"data one with error zero (\d+) (\d+)", result.stdout).groups()
    return bits, [int(count) for count in counts], result.stdout


def test_noise_follows_the_peak_gain(compiled):
    _, _, output = lane_noise(compiled, "+cycles=40")
    printed = {int(code): float(value) * 1e-3
               for code, value in re.findall(r"code (\d) .* noise ([\d.]+) mV", output)}
    front_end = stateye.read_front_end(PARAMS)
    assert sorted(printed) == list(range(8))
    # code 0 is flat with a dc gain of 0.5 x 2 x 1
    assert printed[0] == pytest.approx(2e-3, abs=1e-6)
    for code in range(8):
        assert printed[code] == pytest.approx(front_end.noise(code).rms, rel=1e-3)
    assert printed[7] > 2.5 * printed[0]


def test_noise_is_independent_at_each_slicer(compiled):
    # with cal set every sample is zero, so each slicer sees its own noise against its threshold
    sigma = stateye.read_front_end(PARAMS).noise(5).rms
    bits, counts, _ = lane_noise(compiled, "+cal", f"+rnm_mismatch_d_even={sigma}",
                                 f"+rnm_mismatch_d_odd={-sigma}", f"+rnm_mismatch_e_odd={2 * sigma}")
    expected = [ndtr(-1), ndtr(1), 0.5, ndtr(-2), 0.5 * ndtr(-1), ndtr(1) * ndtr(2)]
    assert bits > 7000
    assert np.array(counts) / bits == pytest.approx(expected, abs=0.02)


def test_noise_repeats_with_its_seed(compiled):
    sigma = stateye.read_front_end(PARAMS).noise(5).rms
    plusargs = ["+cal", "+cycles=200", f"+rnm_mismatch_d_even={sigma}"]
    first = lane_noise(compiled, *plusargs)
    again = lane_noise(compiled, *plusargs)
    other = lane_noise(compiled, *plusargs, "+rnm_seed=7")
    noiseless = lane_noise(compiled, *plusargs, "+rnm_noiseless")
    assert first == again
    assert first[1] != other[1] and "seed 7" in other[2]
    assert noiseless[1][0] == 0 and noiseless[1][1] == 0 and "noise and jitter off" in noiseless[2]


def chain_slope(summed, params):
    """Slope of the sampled mode's three limiters against the linear sum."""
    ctle_limit = params["ctle_limit"]
    gain_a0, _, gain_limit = params["gain"]
    summer_a0, _, summer_limit = params["summer"]
    ctle = ctle_limit * np.tanh(summed / (gain_a0 * summer_a0 * ctle_limit))
    gain = gain_limit * np.tanh(gain_a0 * ctle / gain_limit)
    out = summer_limit * np.tanh(summer_a0 * gain / summer_limit)
    slope = (1 - (ctle / ctle_limit) ** 2) * (1 - (gain / gain_limit) ** 2) * (1 - (out / summer_limit) ** 2)
    return out, slope


def test_jitter_acts_through_the_slope(compiled, tmp_path):
    # In the pattern 0011 each even one follows a zero and precedes a one, where h-1 rises and
    # h1 falls, so the jitter adds to the noise there. Even zeros lie far below the threshold.
    code, pattern = 0, 0x3333
    dumps = {name: tmp_path / f"{name}.txt" for name in ("samples", "pulses", "cursors")}
    lane_noise(compiled, f"+code={code}", f"+pattern={pattern:x}", "+cycles=80",
               *[f"+rnm_{name}={path}" for name, path in dumps.items()])
    rows = np.loadtxt(dumps["samples"])
    # the first bits follow a history of -1, so only the settled ones are kept
    ones = rows[(rows[:, 1] == 0) & (rows[:, 3] == 1), 2][-100:]
    assert np.ptp(ones) < 1e-6

    cursors = np.loadtxt(dumps["cursors"])[code]
    delay, cursors = int(cursors[2]), cursors[4:]
    response = np.loadtxt(dumps["pulses"])[:, 1 + code]
    stream = [1.0 if pattern >> (index % 16) & 1 else -1.0 for index in range(64)]
    # cursor i multiplies the bit i - 1 UI before the even one at index 32
    bits = np.array([stream[32 - (i - 1)] for i in range(64)])
    assert stream[32] == 1 and stream[31] == -1 and stream[33] == 1
    positions = delay + 16 * (np.arange(8) - 1)
    slopes = (response[positions + 1] - response[positions - 1]) / (2 * UI / 16)
    params = characterise.read_params(PARAMS)
    value, gain = chain_slope(np.dot(bits, cursors), params)
    assert value == pytest.approx(ones[0], rel=1e-4)

    noise = stateye.read_front_end(PARAMS).noise(code).rms
    jitter = JITTER * np.dot(bits[:8], slopes) * gain
    total = np.hypot(noise, jitter)
    assert total > 1.3 * noise
    bits_counted, counts, _ = lane_noise(compiled, f"+code={code}", f"+pattern={pattern:x}",
                                         f"+rnm_mismatch_d_even={ones[0] + total}")
    assert counts[0] / bits_counted == pytest.approx(0.5 * ndtr(-1), abs=0.015)


MAKEFLAT_RX_BENCH = """
`timescale 1ps/1fs
module makeflat_rx_fault_tb;
  logic pad_p = 1'b0, pad_n = 1'b1, ck_p = 1'b0, ck_n, clk100;
  logic [6:0] generator = 7'h7f;
  real ibias = 100e-6, vdd = 1.8, half_period = 625.0;
  int edges, bad_pad_edge = -1;
  bit ck_n_in_phase;

  makeflat_rx dut (.pad_p, .pad_n, .ck_p, .ck_n, .ibias, .vdd, .clk100, .rst_n(1'b0), .psel(1'b0),
                   .penable(1'b0), .pwrite(1'b0), .paddr(6'd0), .pwdata(16'd0));

  assign ck_n = ck_n_in_phase ? ck_p : ~ck_p;
  always #(half_period) ck_p = ~ck_p;

  always @(ck_p) begin
    edges++;
    generator = {generator[5:0], generator[6] ^ generator[5]};
    pad_p <= generator[0];
    pad_n <= edges == bad_pad_edge ? generator[0] : ~generator[0];
  end

  initial begin
    void'($value$plusargs("half_period=%f", half_period));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("bad_pad_edge=%d", bad_pad_edge));
    ck_n_in_phase = $test$plusargs("ck_n_in_phase");
    #3000000 $display("rx_data %b", dut.rx_data);
    $finish;
  end
endmodule
"""


def compile_makeflat_rx(folder, top, bench, params_dir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the integration model cannot run")
    image = folder / f"{top}.vvp"
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL + ["makeflat_rx"]]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", f'-DRNM_PARAMS_DIR="{params_dir}"', "-s", top,
                             "-o", str(image), *sources, str(bench)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def parameter_folder(folder):
    """A folder holding the test parameters as the set of the corner tt."""
    folder.mkdir()
    shutil.copy(PARAMS, folder / "params_tt.txt")
    return folder


def test_makeflat_rx_assertions_fail_the_run(tmp_path):
    bench = tmp_path / "makeflat_rx_fault_tb.sv"
    bench.write_text(MAKEFLAT_RX_BENCH)
    params_dir = parameter_folder(tmp_path / "params")
    image = compile_makeflat_rx(tmp_path, "makeflat_rx_fault_tb", bench, params_dir)
    elsewhere = tmp_path / "run"
    elsewhere.mkdir()

    # the corner's file is found through the compiled folder, whatever the working folder
    def simulate(*plusargs):
        return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=elsewhere, capture_output=True,
                              text=True)

    clean = simulate()
    output = clean.stdout + clean.stderr
    assert clean.returncode == 0 and "ERROR" not in output and "FATAL" not in output, output
    assert re.search(r"rx_data [01]{8}\n", clean.stdout), output
    assert f"pulse_14db, {params_dir}/params_tt.txt" in clean.stdout

    results = {}
    for plusarg, message in [("+half_period=650", "ck_p edge 25.0 ps off its grid"),
                             ("+half_period=625.5", "ck_p edge 1.5 ps off its grid"),
                             ("+ck_n_in_phase", "is not the complement of ck_p"),
                             ("+bad_pad_edge=900", "is not the complement of pad_p"),
                             ("+vdd=1.65", "vdd 1.650 V or ibias 100.0 uA out of range"),
                             ("+rnm_corner=ss_hot",
                              f"cannot open parameter file '{params_dir}/params_ss_hot.txt'")]:
        results[plusarg] = simulate(plusarg)
        fails(results[plusarg], message)
    for plusarg in list(results)[:5]:
        assert "model assertion failures" in results[plusarg].stdout + results[plusarg].stderr
    assert "rx_data xxxxxxxx" in results["+vdd=1.65"].stdout
    other = parameter_folder(tmp_path / "other")
    moved = simulate(f"+rnm_params_dir={other}")
    assert moved.returncode == 0 and f"{other}/params_tt.txt" in moved.stdout, moved.stdout + moved.stderr


def test_example_fails_on_a_model_assertion(tmp_path):
    params_dir = parameter_folder(tmp_path / "params")
    path = params_dir / "params_tt.txt"
    path.write_text(garble(path.read_text(), "summer_range", "summer_range 0.2"))
    image = compile_makeflat_rx(tmp_path, "makeflat_rx_tb", ROOT / "model" / "makeflat_rx_tb.sv", params_dir)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "makeflat_rx_tb: FAIL" in output and "model assertion failures" in output, output
    assert "PASS" not in output


# limiter shape

def shaped_params(tmp_path, exponents=(3.0, 1.65, 2.2)):
    text = PARAMS.read_text()
    for key, exponent in zip(("ctle_exponent", "gain_exponent", "summer_exponent"), exponents):
        text = garble(text, key, f"{key} {exponent}")
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def test_sv_limiter_equals_the_python_one(compiled, tmp_path):
    path = shaped_params(tmp_path)
    result = run(compiled, "tb_limiter", f"+rnm_params={path}")
    passes(result, "tb_limiter")
    rows = [line.split() for line in result.stdout.splitlines()]
    functions = np.array([[float(field) for field in row[1:]] for row in rows if row[:1] == ["function"]])
    stages = np.array([[float(field) for field in row[1:]] for row in rows if row[:1] == ["stage"]])
    assert functions.shape == (28, 5) and stages.shape == (7, 3)

    for x, exponent, value, inverse, slope in functions:
        assert value == pytest.approx(characterise.limited(x, 1.0, 0.7, exponent), abs=1e-12)
        assert abs(value) <= 0.7 and np.sign(value) == np.sign(x)
        if abs(value) < 0.7 * (1 - 1e-6):
            assert inverse == pytest.approx(abs(x), rel=1e-6, abs=1e-9)
        else:
            assert inverse >= 1e30
        step = 1e-6
        numeric = (characterise.limited(x + step, 1.0, 0.7, exponent)
                   - characterise.limited(x - step, 1.0, 0.7, exponent)) / (2 * step)
        assert slope == pytest.approx(numeric, rel=1e-5, abs=1e-9)

    params = characterise.read_params(path)
    gain_a0, _, gain_limit = params["gain"]
    summer_a0, _, summer_limit = params["summer"]
    for x, gain, summer in stages:
        assert gain == pytest.approx(characterise.limited(x, gain_a0, gain_limit, 1.65), abs=1e-9)
        assert summer == pytest.approx(characterise.limited(x, summer_a0, summer_limit, 2.2), abs=1e-9)
    # the shape is not tanh at these exponents
    assert abs(stages[-1, 1] - gain_limit * np.tanh(gain_a0 * stages[-1, 0] / gain_limit)) > 5e-3


def test_logic_bench_limiters_follow_the_model(compiled, tmp_path):
    from makeflat import logic_bench
    path = shaped_params(tmp_path)
    params = logic_bench.read_params(path)
    chain = logic_bench.limiters(params)
    gain_a0, _, gain_limit = params["gain"]
    summer_a0, _, summer_limit = params["summer"]
    ctle_limit = params["ctle_limit"][0]
    linear = np.array([-1.2, -0.4, 0.0, 0.1, 0.6, 2.0])
    ctle = characterise.limited(linear / (gain_a0 * summer_a0), 1.0, ctle_limit, 3.0)
    gain = characterise.limited(ctle, gain_a0, gain_limit, 1.65)
    expected = characterise.limited(gain, summer_a0, summer_limit, 2.2)
    assert chain(linear) == pytest.approx(expected, abs=1e-12)
    del params["summer_exponent"]
    with pytest.raises(logic_bench.BenchError, match="summer_exponent"):
        logic_bench.limiters(params)


@pytest.mark.parametrize("key, replacement, message", [
    ("gain_exponent", None, "key 'gain_exponent' missing"),
    ("ctle_exponent", "ctle_exponent", "short record 'ctle_exponent'"),
    ("summer_exponent", "summer_exponent 0", "exponent"),
])
def test_garbled_limiter_record_fails(compiled, tmp_path, key, replacement, message):
    path = tmp_path / "params.txt"
    path.write_text(garble(PARAMS.read_text(), key, replacement))
    fails(run(compiled, "tb_params", f"+rnm_params={path}"), message)


def test_sampled_mode_reach_follows_the_shape(compiled, tmp_path):
    # a ctle that clips below gain_range keeps the gain stage within range whatever the sum
    text = garble(shaped_params(tmp_path).read_text(), "ctle_limit", "ctle_limit 0.3")
    path = tmp_path / "clipped.txt"
    path.write_text(garble(text, "summer_range", "summer_range 0.9"))
    passes(run(compiled, "tb_lane_sampled", "+cycles=40", f"+rnm_params={path}"), "tb_lane_sampled")
    path.write_text(garble(text, "gain_range", "gain_range 0.1"))
    fails(run(compiled, "tb_lane_sampled", "+cycles=40", f"+rnm_params={path}"), "into the gain stage")


def without(tmp_path, key):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in PARAMS.read_text().splitlines()
                              if line.split()[:1] != [key]) + "\n")
    return path


# rnm_gain at low gain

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


# rnm_lane at low gain

def low_gain_lane(compiled, tmp_path, name, *plusargs):
    cursors, samples = tmp_path / f"cursors_{name}.txt", tmp_path / f"samples_{name}.txt"
    result = run(compiled, "tb_lane_gain_low", "+rnm_noiseless", f"+rnm_cursors={cursors}",
                 f"+rnm_samples={samples}", *plusargs)
    passes(result, "tb_lane_gain_low")
    header = cursors.read_text().splitlines()[0]
    return header, np.loadtxt(cursors), np.loadtxt(samples)


def test_lane_cursors_follow_the_setting(compiled, tmp_path):
    high_header, high, high_samples = low_gain_lane(compiled, tmp_path, "high")
    low_header, low, low_samples = low_gain_lane(compiled, tmp_path, "low", "+low")
    assert high_header.endswith("gain_low 0") and low_header.endswith("gain_low 1")
    assert high.shape == low.shape == (8, 4 + 64)
    # half the gain and twice the pole: h0 a little above half, at every code
    ratio = low[:, 5] / high[:, 5]
    assert np.all((ratio > 0.48) & (ratio < 0.56)), ratio
    # the sampled mode uses the same set, so the samples shrink with it
    ratio = np.abs(low_samples[:, 2]).mean() / np.abs(high_samples[:, 2]).mean()
    assert 0.45 < ratio < 0.6


def test_lane_dumps_follow_a_change_of_setting(compiled, tmp_path):
    _, low, _ = low_gain_lane(compiled, tmp_path, "low", "+low")
    header, switched, samples = low_gain_lane(compiled, tmp_path, "switched", "+switch=30")
    assert header.endswith("gain_low 1")
    assert np.array_equal(switched, low)
    # the samples of ctle code 1 shrink once the switch has passed the latency
    before = np.abs(samples[samples[:, 0] < 16 * 25, 2]).mean()
    after = np.abs(samples[samples[:, 0] > 16 * 35, 2]).mean()
    assert 0.45 < after / before < 0.6


def test_lane_with_an_unknown_setting_fails(compiled):
    fails(run(compiled, "tb_lane_gain_low", "+unknown_low", "+cycles=40"), "gain_low is unknown")
