import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["rnm_params", "rnm_channel", "rnm_ctle", "rnm_gain", "rnm_summer", "rnm_slicer", "rnm_lane"]
BENCHES = ["tb_params", "tb_channel", "tb_ctle", "tb_gain_summer", "tb_slicer", "tb_lane_modes",
           "tb_lane_sampled"]
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
UI = 625e-12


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


def test_makeflat_rx_assertions_fail_the_run(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the integration model cannot run")
    bench = tmp_path / "makeflat_rx_fault_tb.sv"
    bench.write_text(MAKEFLAT_RX_BENCH)
    image = tmp_path / "makeflat_rx_fault_tb.vvp"
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL + ["makeflat_rx"]]
    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "makeflat_rx_fault_tb", "-o", str(image),
                             *sources, str(bench)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    def simulate(*plusargs):
        return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True,
                              text=True)

    clean = simulate()
    output = clean.stdout + clean.stderr
    assert clean.returncode == 0 and "ERROR" not in output and "FATAL" not in output, output
    assert re.search(r"rx_data [01]{8}\n", clean.stdout), output

    results = {}
    for plusarg, message in [("+half_period=650", "ck_p edge 25.0 ps off its grid"),
                             ("+half_period=625.5", "ck_p edge 1.5 ps off its grid"),
                             ("+ck_n_in_phase", "is not the complement of ck_p"),
                             ("+bad_pad_edge=900", "is not the complement of pad_p"),
                             ("+vdd=1.65", "vdd 1.650 V or ibias 100.0 uA out of range")]:
        results[plusarg] = simulate(plusarg)
        fails(results[plusarg], message)
        assert "model assertion failures" in results[plusarg].stdout + results[plusarg].stderr
    assert "rx_data xxxxxxxx" in results["+vdd=1.65"].stdout
