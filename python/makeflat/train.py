"""Training testbench: the real logic closed around the real-number model in Icarus Verilog."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
MODEL = ["rnm_params", "rnm_channel", "rnm_ctle", "rnm_gain", "rnm_summer", "rnm_slicer", "rnm_lane"]
BENCH = ROOT / "model" / "train_tb.sv"
PARAMS_DIR = ROOT / "model" / "params"
CYCLE_NS = 10.0

INTEGER = "integer"
OPTIONAL = "optional"
TEXT = "text"

# kind and count of values for each key, where an optional value reads na if its event never happened
KEYS = {
    "status": (TEXT, 1),
    "model_failures": (INTEGER, 1),
    "cycles": (INTEGER, 1),
    "trained": (INTEGER, 1),
    "train_fail": (INTEGER, 1),
    "prbs_lock": (INTEGER, 1),
    "state": (INTEGER, 1),
    "fail_cause": (INTEGER, 1),
    "lock_seen": (INTEGER, 1),
    "errors": (INTEGER, 1),
    "train_cycles": (INTEGER, 1),
    "fail_cycles": (INTEGER, 1),
    "ctle_code": (INTEGER, 1),
    "gain_low": (INTEGER, 1),
    "dfe_tap": (INTEGER, 1),
    "dlev": (INTEGER, 1),
    "trim_d_even": (INTEGER, 1),
    "trim_d_odd": (INTEGER, 1),
    "trim_e_even": (INTEGER, 1),
    "trim_e_odd": (INTEGER, 1),
    "best_eye": (INTEGER, 1),
    **{f"eye_{code}": (INTEGER, 1) for code in range(8)},
    "timeouts": (INTEGER, 4),
    "wait_cycles": (INTEGER, 1),
    "latency": (INTEGER, 1),
    "offset1_trims": (OPTIONAL, 4),
    "offset2_trims": (OPTIONAL, 4),
    "ctle_exit_tap": (OPTIONAL, 1),
    "ctle_passes": (INTEGER, 1),
    "lms_cycles": (OPTIONAL, 1),
    "lms_end_state": (OPTIONAL, 1),
    "watch_changes": (INTEGER, 1),
    "fail_changes": (OPTIONAL, 1),
    **{f"freeze{index}_{name}": (OPTIONAL, 1) for index in (1, 2)
       for name in ("cycle", "state", "changes")},
    "trained_tap": (OPTIONAL, 1),
    "trained_dlev": (OPTIONAL, 1),
    "step_cycle": (OPTIONAL, 1),
    "step_dlev": (OPTIONAL, 1),
    "done_tap_range": (OPTIONAL, 2),
    "done_dlev_range": (OPTIONAL, 2),
    "done_moves": (INTEGER, 2),
    "done_untrained": (INTEGER, 1),
    "flip_sent": (INTEGER, 1),
    "flip_errors_before": (OPTIONAL, 1),
}
STATUSES = ("complete", "timeout")

TRACE_COLUMNS = ["cycle", "state", "ctle_code", "gain_low", "dfe_tap", "dlev", "trim_d_even",
                 "trim_d_odd", "trim_e_even", "trim_e_odd", "trained", "train_fail"]
STATE_NAMES = ["IDLE", "WAIT", "OFFSET", "CTLE", "OFFSET2", "LMS", "CHECK", "DONE"]


class TrainError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise TrainError(f"{name} is not installed, so the training testbench cannot run")
    return path


def sources():
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise TrainError(f"no logic sources in {ROOT / 'rtl'}")
    files = [ROOT / "model" / f"{name}.sv" for name in MODEL] + logic + [BENCH]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TrainError(f"training testbench sources missing: {', '.join(missing)}")
    return files


def compile_bench(folder):
    """Compile rx_logic, the model and train_tb into folder/train_tb.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "train_tb.vvp"
    command = [tool("iverilog"), "-g2012", f'-DRNM_PARAMS_DIR="{PARAMS_DIR}"', "-s", "train_tb",
               "-o", str(image), *[str(path) for path in sources()]]
    tool("vvp")
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "compile.log").write_text(log)
    if result.returncode != 0 or not image.is_file():
        raise TrainError(f"iverilog failed on the training testbench:\n{log[-4000:]}")
    return image


def _value(text, kind, key):
    if kind == TEXT:
        return text
    if kind == OPTIONAL and text == "na":
        return None
    try:
        return int(text)
    except ValueError:
        raise TrainError(f"result key '{key}' has a garbled value '{text}'") from None


def parse_result(path):
    """Every key of the result file, exactly once, with its values checked."""
    path = Path(path)
    if not path.is_file():
        raise TrainError(f"no result file {path}")
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, equals, text = stripped.partition("=")
        key = key.strip()
        if not equals or key not in KEYS:
            raise TrainError(f"{path}:{number}: unparsed line '{stripped}'")
        if key in result:
            raise TrainError(f"{path}:{number}: key '{key}' appears twice")
        kind, count = KEYS[key]
        fields = text.split()
        if len(fields) != count:
            raise TrainError(f"{path}:{number}: '{key}' needs {count} value(s), has {len(fields)}")
        values = [_value(field, kind, key) for field in fields]
        result[key] = values[0] if count == 1 else values
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise TrainError(f"{path}: keys missing: {', '.join(missing)}")
    if result["status"] not in STATUSES:
        raise TrainError(f"{path}: status '{result['status']}' is neither complete nor timeout")
    result["train_us"] = (result["train_cycles"] * CYCLE_NS / 1000.0
                          if result["train_cycles"] >= 0 else None)
    result["eyes"] = [result[f"eye_{code}"] for code in range(8)]
    return result


def run(image, folder, plusargs=(), name="train"):
    """One vvp run in folder; returns the parsed result with the run's files and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{name}_result.txt"
    trace_path = folder / f"{name}_trace.txt"
    log_path = folder / f"{name}.log"
    result_path.unlink(missing_ok=True)
    command = [tool("vvp"), "-n", str(Path(image).resolve()), f"+result={result_path.name}",
               f"+trace={trace_path.name}", *plusargs]
    with open(log_path, "w") as log_file:
        log_file.write(" ".join(command) + "\n")
        log_file.flush()
        process = subprocess.Popen(command, stdout=log_file, stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        status = "no result file"
        if result_path.is_file():
            try:
                status = f"status {parse_result(result_path)['status']}"
            except TrainError as failure:
                status = str(failure)
        tail = "\n".join(line for line in log.splitlines()[-6:])
        raise TrainError(f"{name}: vvp exited with {process.returncode} ({status}):\n{tail}")
    result = parse_result(result_path)
    if result["status"] != "complete" or result["model_failures"] != 0:
        raise TrainError(f"{name}: status {result['status']}, {result['model_failures']} model "
                         "assertion failures, yet vvp exited with 0")
    result["trace"] = trace_path
    result["log"] = log_path
    result["cpu_s"] = cpu
    return result


def read_trace(path):
    """The trace file as a dict of integer columns."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise TrainError(f"{path}:{number}: {len(fields)} columns, {len(TRACE_COLUMNS)} expected")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise TrainError(f"{path}:{number}: garbled row '{line.strip()}'") from None
    if not rows:
        raise TrainError(f"{path}: no trace rows")
    table = np.array(rows, dtype=np.int64)
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def plot_trace(trace_path, png_path, title="training on the real-number model"):
    """Codes and state against time, a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read_trace(trace_path)
    time_us = trace["cycle"] * CYCLE_NS / 1000.0
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.step(time_us, trace["dfe_tap"], where="post", label="DFE tap")
    upper.step(time_us, trace["dlev"], where="post", label="level")
    for name in ("trim_d_even", "trim_d_odd", "trim_e_even", "trim_e_odd"):
        upper.step(time_us, trace[name], where="post", linewidth=0.7, alpha=0.7,
                   label=name.replace("_", " "))
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=6, ncol=3)
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)

    lower.step(time_us, trace["state"], where="post", color="black", label="state")
    lower.set_yticks(range(8))
    lower.set_yticklabels(STATE_NAMES, fontsize=6)
    lower.set_ylim(-0.5, 7.5)
    lower.set_xlabel("time from reset release (us)")
    lower.grid(alpha=0.3)
    code_axis = lower.twinx()
    code_axis.step(time_us, trace["ctle_code"], where="post", color="tab:green", label="CTLE code")
    code_axis.set_ylim(-0.5, 7.5)
    code_axis.set_yticks(range(8))
    code_axis.tick_params(labelsize=6)
    code_axis.set_ylabel("CTLE code", fontsize=7, color="tab:green")
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)
    return Path(png_path)
