"""Self-checking logic bench: rx_logic trained on the real-number model, one line a case."""

import argparse
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from makeflat import prbs, replay, train

ROOT = train.ROOT
PARAMS = ROOT / "model" / "params" / "params_tt.txt"
LANE_REPLAY = ROOT / "tests" / "cases" / "lane_replay_tt.txt"
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
SEQUENCER_BENCH = ROOT / "tests" / "rtl" / "sequencer_tb.sv"
SEARCH_MONITOR = ROOT / "tests" / "rtl" / "search_monitor.sv"

LIMIT = 150000
SHORT_WAIT = 200
MISMATCH = {"d_even": 0.020, "d_odd": -0.015, "e_even": 0.025, "e_odd": -0.010}
FORCED = {"ctle_code": 4, "gain_low": 1, "dfe_tap": -9, "dlev": 40, "trims": (3, -5, -7, 2)}
FORCED_CYCLES = 20000
TRACK_STEP = 0.030
FINE_TAP_SCALE = 0.5
HELD_TAP = 15
ZERO_TIMEOUT_CTLE = 400
FLIP_WORD = 1500
FLIP_BIT = 5
REPLAY_CYCLES = 400
REPLAY_START = 200e-9
MODEL_EYE_SHARE = 0.9
NO_RESULT = 127
# a code whose h1 after the limiters is below this share of its main cursor is not eligible
POST_LIMIT = -1 / 8
# LMS settles within this many tap codes of the tap that cancels h1, so a code this close to the
# limit may go either way
TAP_MARGIN = 2
# written in the probe of the ratio case as well, so that both runs take the same register writes
RESET_RATIO = 138
# the eligibility test sees the level of the word before the one that ends the run-down, so a test on
# the live level can read the inner eye one code higher
LIVE_SLACK = 1
FAMILY_CHANNEL = "pulse_05db"
SHORT_CHANNEL = "pulse_02db"
# well under the 2 dB member's code-0 level at tt (78 with the committed parameters), so that it
# switches to low gain there
LOW_KNEE = 64
# the shortened level table puts code 0 high in the level's range, and a knee above full scale keeps
# that case at high gain, where its main cursors were worked out
KNEE_OFF = 255
SHORT_CODE_MAX = 1
LOW_GAIN_KEYS = ("gain_low", "gain_low_exponent")
SEARCH_COLUMNS = ("pass", "code", "tap", "level", "eye", "ineligible")


class BenchError(RuntimeError):
    pass


# parameter files

def read_params(path):
    records = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            records[fields[0]] = [float(field) for field in fields[1:]]
    for key, count in (("tap", 128), ("level", 128)):
        if key not in records or len(records[key]) != count + 1:
            raise BenchError(f"{path}: record '{key}' missing or short")
    return records


def scaled_params(source, target, key, scale, note):
    """Copy of a parameter file with one table scaled, marked as derived."""
    lines = [f"# derived by makeflat.logic_bench from {source}: {note}"]
    for line in Path(source).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            values = [float(field) * scale for field in fields[2:]]
            line = " ".join([key, fields[1]] + [f"{value:.6e}" for value in values])
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def sign_magnitude(value, width):
    return (1 << (width - 1)) | -value if value < 0 else value


# model's view of the channel

def read_cursors(path):
    cursors = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 + 64:
            raise BenchError(f"{path}: a cursor row has {len(fields)} columns, 68 expected")
        cursors[int(fields[0])] = np.array([float(field) for field in fields[4:]])
    if sorted(cursors) != list(range(8)):
        raise BenchError(f"{path}: cursors of codes {sorted(cursors)}, 0 to 7 expected")
    return cursors


def limiter(x, limit, exponent):
    """L sign(x) tanh(|x / L|^p)^(1/p), the model's limiter."""
    x = np.asarray(x, dtype=float)
    return limit * np.sign(x) * np.tanh(np.abs(x / limit) ** exponent) ** (1.0 / exponent)


def limiters(params):
    """The sampled model's three limiters, as a function of the linear summer output."""
    shapes = {"ctle_limit": 1, "ctle_exponent": 1, "gain": 3, "gain_exponent": 1, "summer": 3,
              "summer_exponent": 1}
    for key, count in shapes.items():
        if key not in params or len(params[key]) != count:
            raise BenchError(f"record '{key}' missing or not {count} numbers")
    ctle_limit, ctle_exponent = params["ctle_limit"][0], params["ctle_exponent"][0]
    gain_a0, _, gain_limit = params["gain"]
    summer_a0, _, summer_limit = params["summer"]
    gain_exponent, summer_exponent = params["gain_exponent"][0], params["summer_exponent"][0]

    def chain(linear):
        ctle = limiter(np.asarray(linear, dtype=float) / (gain_a0 * summer_a0), ctle_limit, ctle_exponent)
        gain = limiter(gain_a0 * ctle, gain_limit, gain_exponent)
        return limiter(summer_a0 * gain, summer_limit, summer_exponent)

    return chain


def signed_tap(index):
    """Signed tap code of a tap table index, which is the sign and magnitude code."""
    return -(index - 64) if index >= 64 else index


def model_reference(cursors, params):
    """Inner eye, main cursor, h1, tap and eligibility of each code over a PRBS7 period (V)."""
    chain = limiters(params)
    taps = np.array(params["tap"][1:])
    step = taps[63] / 63
    bits = 2.0 * prbs.prbs7(127 * 3).astype(float) - 1.0
    present, previous = bits[127:254], bits[126:253]
    ones = present > 0
    reference = {name: [] for name in ("eye", "main", "post", "h1", "tap", "tap_index", "eligible",
                                       "marginal")}
    for code in range(8):
        weights = cursors[code]
        # cursor j multiplies the bit j - 1 UI before the one sampled
        sums = np.array([weights @ bits[n + 1 - np.arange(64)] for n in range(127, 254)])
        output = chain(sums)

        # the tap is added after the limiters, so it meets h1 as they compress it (0.77 of the
        # linear h1 on the 14 dB channel at code 7), and the nearest table entry keeps it within
        # the DAC's range
        h1 = (output[ones & (previous > 0)].mean() - output[ones & (previous < 0)].mean()) / 2
        index = int(np.argmin(np.abs(taps - h1)))
        main = float(chain(weights[1]))
        limit = POST_LIMIT * main
        reference["eye"].append(float((output[ones] - taps[index] * previous[ones]).min()))
        reference["main"].append(main)
        reference["post"].append(float(weights[2]))
        reference["h1"].append(float(h1))
        reference["tap"].append(signed_tap(index))
        reference["tap_index"].append(index)
        reference["eligible"].append(bool(h1 >= limit))
        reference["marginal"].append(bool(abs(h1 - limit) <= TAP_MARGIN * step))
    return {name: np.array(values) for name, values in reference.items()}


TIE_STEPS = 1


def has_low_gain(params):
    return all(key in params for key in LOW_GAIN_KEYS)


def best_code(eyes, allowed, tie=TIE_STEPS):
    """Code kept by the search among those allowed: a later code replaces the kept one only if its
    eye is wider by more than the tie, TIE_STEPS for eyes in level codes."""
    kept = None
    for code in range(len(eyes)):
        if allowed[code] and (kept is None or eyes[code] > eyes[kept] + tie):
            kept = code
    return kept


def level_tie(table):
    """TIE_STEPS level steps in volts, the tie of the search for the reference's eyes."""
    levels = table["level"][1:]
    return TIE_STEPS * (levels[-1] - levels[0]) / (len(levels) - 1)


def negative_rows(rows):
    return [row for row in rows if row["eye"] != NO_RESULT and row["tap"] < 0]


def marked_codes(rows, ratio):
    """Codes that the rule marks, on the tap and level stored for each code."""
    return [row["code"] for row in negative_rows(rows) if -row["tap"] * ratio > 32 * row["level"]]


def between_codes(rows, ratio):
    """Codes that the rule keeps eligible but a test on the run-down inner eye would mark."""
    return [row["code"] for row in negative_rows(rows)
            if 32 * (row["eye"] + LIVE_SLACK) < -row["tap"] * ratio <= 32 * row["level"]]


def between_ratio(rows):
    """TAP_RATIO that marks at least one code and leaves another between the two tests, the one
    whose code between them lies farthest from both."""
    chosen, widest = None, None
    for ratio in range(1, 256):
        between = between_codes(rows, ratio)
        if not between or not marked_codes(rows, ratio):
            continue
        margin = max(min(-row["tap"] * ratio - 32 * (row["eye"] + LIVE_SLACK),
                         32 * row["level"] + row["tap"] * ratio)
                     for row in rows if row["code"] in between)
        if widest is None or margin > widest:
            chosen, widest = ratio, margin
    if chosen is None:
        raise BenchError("no TAP_RATIO marks a code and leaves another between the test on the inner "
                         "eye and the test on the stored level")
    return chosen


def read_search(path):
    """Rows of the search monitor, one for each code that the search finished."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no search log {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(SEARCH_COLUMNS):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, {len(SEARCH_COLUMNS)} expected")
        try:
            rows.append(dict(zip(SEARCH_COLUMNS, (int(field) for field in fields))))
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled row '{line.strip()}'") from None
    return rows


def search_table(rows):
    """The latest row of each code, as the logic's eye table holds them."""
    latest = {row["code"]: row for row in rows}
    if sorted(latest) != list(range(8)):
        raise BenchError(f"the search finished codes {sorted(latest)}, 0 to 7 expected")
    return [latest[code] for code in range(8)]


def trace_entry(trace_path, state):
    trace = train.read_trace(trace_path)
    rows = np.flatnonzero(trace["state"] == state)
    return int(trace["cycle"][rows[0]]) if len(rows) else None


# runs

class Bench:
    def __init__(self, folder, params, jobs, replay_file, replay_start):
        self.folder = folder
        self.params = params
        self.jobs = jobs
        self.replay_file = replay_file
        self.replay_start = replay_start
        self.image = None
        self.results = {}
        self.failures = {}
        self.notes = {}
        self.outputs = {}

    def run(self, name, plusargs):
        search = self.folder / f"{name}_search.txt"
        try:
            self.results[name] = train.run(self.image, self.folder,
                                           [*plusargs, f"+search_log={search.name}"], name)
            self.results[name]["search"] = search
        except train.TrainError as failure:
            self.failures[name] = str(failure).splitlines()[0]
        return self.results.get(name)

    def common(self, params=None, channel="pulse_14db", limit=LIMIT):
        return [f"+rnm_params={params or self.params}", f"+rnm_channel={channel}", f"+limit={limit}"]

    def probe(self):
        """Cursors of the 14 dB channel, which set the derived cases' values."""
        cursors_path = self.folder / "cursors_14db.txt"
        self.run("probe", self.common(limit=2) + ["+mode=forced", "+run_to_limit",
                                                 f"+rnm_cursors={cursors_path.name}"])
        if "probe" in self.failures:
            raise BenchError(f"cursor probe failed: {self.failures['probe']}")
        self.cursors = read_cursors(cursors_path)
        self.table = read_params(self.params)
        self.reference = model_reference(self.cursors, self.table)
        self.model_main = self.reference["main"]

    def forced_codes(self):
        """Best eligible model code with its reference tap, level and trims at zero."""
        code = best_code(self.reference["eye"], self.reference["eligible"], level_tie(self.table))
        if code is None:
            raise BenchError("the model finds no eligible code on the 14 dB channel")
        return code, int(self.reference["tap_index"][code])

    def runs(self):
        mismatch = [f"+rnm_mismatch_{name}={value}" for name, value in MISMATCH.items()]
        short = f"+wait_cycles={SHORT_WAIT}"
        code, tap_index = self.forced_codes()
        forced_mode = ["+mode=forced", f"+reg_08={code}", f"+reg_09={tap_index}", "+run_to_limit"]

        fine_tap = scaled_params(self.params, self.folder / "params_fine_tap.txt", "tap",
                                 FINE_TAP_SCALE, f"tap table times {FINE_TAP_SCALE}")
        try:
            level_scale, self.short_scale = self.short_level()
        except BenchError as failure:
            self.failures["short_level"] = str(failure)
            level_scale = None
        trims = FORCED["trims"]
        trim_d = sign_magnitude(trims[0], 6) | sign_magnitude(trims[1], 6) << 8
        trim_e = sign_magnitude(trims[2], 6) | sign_magnitude(trims[3], 6) << 8

        plan = {
            "auto_14db": self.common() + ["+rnm_cursors=cursors_auto_14db.txt"],
            "auto_17db": self.common(channel="pulse_17db") + [short],
            "beyond_30db": self.common(channel="pulse_30db") + [short],
            "forced": self.common(limit=FORCED_CYCLES) + [
                short, "+mode=forced", f"+reg_08={FORCED['ctle_code']}",
                f"+reg_09={sign_magnitude(FORCED['dfe_tap'], 7)}", f"+reg_0a={FORCED['dlev']}",
                f"+reg_0b={trim_d}", f"+reg_0c={trim_e}", f"+reg_0e={FORCED['gain_low'] << 8}",
                "+run_to_limit", "+watch_from=100"],
            "frozen_tracking": self.common() + [short, "+mode=tracking", "+freeze1_state=5",
                                                "+freeze1_delay=64", "+freeze1_cycles=2000",
                                                "+freeze1_resume=tracking", f"+step_e={TRACK_STEP}",
                                                "+step_delay=500", "+freeze2_state=7",
                                                "+freeze2_delay=3000", "+freeze2_cycles=2000",
                                                "+hold=10"],
            "fine_tap": self.common(params=fine_tap) + [short, "+stop_state=5", *mismatch],
            "zero_stream": self.common() + [short, "+tx_zero", f"+reg_04={ZERO_TIMEOUT_CTLE}"],
            "inverted_stream": self.common() + [short, "+tx_invert"],
            "single_error": self.common(limit=2 * FLIP_WORD) + forced_mode + [
                f"+flip_word={FLIP_WORD}", f"+flip_bit={FLIP_BIT}"],
            "replay_source": self.common(limit=REPLAY_CYCLES) + forced_mode + [
                "+lines=replay_digital.txt"],
        }
        if level_scale is not None:
            short_level = scaled_params(self.params, self.folder / "params_short_level.txt", "level",
                                        level_scale, f"level table times {level_scale:.4f}")
            plan["short_level"] = self.common(params=short_level) + [short, "+stop_state=4",
                                                                     f"+reg_0e={KNEE_OFF}"]
        if FAMILY_CHANNEL in self.table:
            plan["family_5db"] = self.common(channel=FAMILY_CHANNEL) + [short,
                                                                         "+rnm_cursors=cursors_5db.txt"]
        if SHORT_CHANNEL in self.table and has_low_gain(self.table):
            plan["short_low_gain"] = self.common(channel=SHORT_CHANNEL) + [short, f"+reg_0e={LOW_KNEE}"]
        return plan

    def short_level(self):
        """Level scale that puts full scale between the two lowest main cursors."""
        order = np.argsort(self.model_main)
        low, next_low = self.model_main[order[0]], self.model_main[order[1]]
        if next_low < 1.15 * low:
            raise BenchError(f"the two lowest main cursors ({low * 1e3:.0f} and {next_low * 1e3:.0f} mV) "
                             "are too close to place the level's full scale between them")
        full_scale = float(np.sqrt(low * next_low))
        return full_scale / self.table["level"][128], full_scale

    def testbench(self, top, source, log, plusargs=()):
        """Output of one of the logic's own testbenches, whose pass lines the cases look for."""
        image = self.folder / f"{top}.vvp"
        logic = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        compiled = subprocess.run([train.tool("iverilog"), "-g2012", "-s", top, "-o", str(image),
                                   *logic, str(source)], capture_output=True, text=True)
        if compiled.returncode != 0:
            last = compiled.stderr.strip().splitlines()[-1:]
            raise BenchError(f"{top} does not compile: {last}")
        completed = subprocess.run([train.tool("vvp"), "-n", str(image), *plusargs], capture_output=True,
                                   text=True, cwd=self.folder)
        output = completed.stdout + completed.stderr
        (self.folder / log).write_text(output)
        return output

    def ratio_runs(self):
        """The ratio case, at a TAP_RATIO chosen from a probe that is the same run at the reset value."""
        arguments = self.common() + [f"+wait_cycles={SHORT_WAIT}", "+stop_state=4"]
        self.run("ratio_probe", arguments + [f"+reg_0d={RESET_RATIO}"])
        if "ratio_probe" not in self.results:
            return
        try:
            rows = search_table(read_search(self.results["ratio_probe"]["search"]))
            self.notes["ratio"] = between_ratio(rows)
        except BenchError as failure:
            self.failures["between_ratio"] = str(failure)
            return
        self.run("between_ratio", arguments + [f"+reg_0d={self.notes['ratio']}"])

    def replay_model(self):
        if "replay_source" not in self.results:
            return False, f"model run failed: {self.failures.get('replay_source', 'not run')}"
        lines = replay.synthesise(self.folder / "replay_digital.txt", self.folder / "replay_model_lines.txt")
        result = replay.replay(lines, prbs.prbs7(16 * (REPLAY_CYCLES + 127)), self.folder / "replay_model",
                               start=REPLAY_START)
        ok = result["errors"] == 0 and result["bits"] >= 254
        return ok, f"{result['errors']} errors in {result['bits']} bits at offset {result['offset']}"

    def replay_lane(self):
        if self.replay_file is None or not Path(self.replay_file).is_file():
            return False, "no transistor replay file"
        start = self.replay_start
        if start is None:
            start = replay_start(self.replay_file)
        sent = prbs.prbs7(16 * 4096)
        result = replay.replay(self.replay_file, sent, self.folder / "replay_lane", start=start)
        ok = result["errors"] == 0 and result["bits"] >= 254
        return ok, f"{result['errors']} errors in {result['bits']} bits at offset {result['offset']}"

    def execute(self):
        self.image = compile_bench(self.folder)
        self.probe()
        plan = self.runs()
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            # the chained ratio runs and sequencer_tb are long, so they start first
            futures = [pool.submit(self.ratio_runs)]
            benches = {"sequencer_tb": pool.submit(self.testbench, "sequencer_tb", SEQUENCER_BENCH,
                                                   "min_eye.log", ["+min_eye_only"])}
            futures += [pool.submit(self.run, name, plusargs) for name, plusargs in plan.items()]
            benches["reset_tb"] = pool.submit(self.testbench, "reset_tb", RESET_BENCH, "reset.log")
            for future in futures:
                future.result()
            for name, future in benches.items():
                try:
                    self.outputs[name] = future.result()
                except (BenchError, train.TrainError, OSError) as failure:
                    self.failures[name] = str(failure).splitlines()[0]


def compile_bench(folder):
    """train_tb with the search monitor beside it as a second top level."""
    image = Path(folder) / "train_tb.vvp"
    if not SEARCH_MONITOR.is_file():
        raise BenchError(f"no search monitor {SEARCH_MONITOR}")
    command = [train.tool("iverilog"), "-g2012", "-s", "train_tb", "-s", "search_monitor", "-o",
               str(image), *[str(path) for path in train.sources()], str(SEARCH_MONITOR)]
    train.tool("vvp")
    compiled = subprocess.run(command, capture_output=True, text=True)
    log = compiled.stdout + compiled.stderr
    (Path(folder) / "compile.log").write_text(log)
    if compiled.returncode != 0 or not image.is_file():
        raise train.TrainError(f"iverilog failed on the training testbench:\n{log[-4000:]}")
    return image


def replay_start(path):
    """The compare window's opening, from the '# start_s = ' line that the lane bench writes."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# start_s ="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                break
    raise BenchError(f"{path} gives no start_s line")


# cases

def need(bench, name):
    if name not in bench.results:
        raise BenchError(f"run {name} failed: {bench.failures.get(name, 'not run')}")
    return bench.results[name]


def check_auto_14db(bench):
    result = need(bench, "auto_14db")
    ok = (result["trained"] == 1 and result["train_fail"] == 0 and result["state"] == 7
          and result["errors"] == 0 and result["prbs_lock"] == 1)
    bench.notes["train_us"] = result["train_us"]
    return ok, (f"trained {result['trained']}, train_fail {result['train_fail']}, state "
                f"{result['state']}, {result['errors']} errors, lock {result['prbs_lock']}, "
                f"train_us {result['train_us']}, codes {codes_text(result)}")


def check_auto_17db(bench):
    result = need(bench, "auto_17db")
    ok = result["trained"] == 1 and result["train_fail"] == 0 and result["errors"] == 0
    return ok, (f"trained {result['trained']}, train_fail {result['train_fail']}, cause "
                f"{result['fail_cause']}, lms_cycles {result['lms_cycles']}, "
                f"codes {codes_text(result)}, {search_text(result)}")


def check_beyond_30db(bench):
    result = need(bench, "beyond_30db")
    entry = trace_entry(result["trace"], 3)
    in_ctle = None if entry is None or result["fail_cycles"] < 0 else result["fail_cycles"] - entry
    limit = 16 * result["timeouts"][1]
    ok = (result["trained"] == 0 and result["train_fail"] == 1 and result["fail_cause"] == 3
          and result["fail_changes"] == 0 and in_ctle is not None and in_ctle >= limit)
    return ok, (f"train_fail {result['train_fail']}, cause {result['fail_cause']}, {in_ctle} cycles "
                f"in CTLE against a time-out of {limit}, {result['ctle_passes']} passes, "
                f"{result['fail_changes']} code changes after train_fail")


def check_forced(bench):
    result = need(bench, "forced")
    trims = tuple(result[name] for name in ("trim_d_even", "trim_d_odd", "trim_e_even", "trim_e_odd"))
    ok = (result["ctle_code"] == FORCED["ctle_code"] and result["gain_low"] == FORCED["gain_low"]
          and result["dfe_tap"] == FORCED["dfe_tap"]
          and result["dlev"] == FORCED["dlev"] and trims == FORCED["trims"]
          and result["watch_changes"] == 0 and result["state"] == 0 and result["trained"] == 0
          and result["train_fail"] == 0)
    return ok, (f"codes {codes_text(result)}, {result['watch_changes']} changes over "
                f"{result['cycles'] - 100} cycles, state {result['state']}")


def check_frozen(bench):
    result = need(bench, "frozen_tracking")
    ok = (result["freeze1_state"] == 5 and result["freeze1_changes"] == 0
          and result["freeze2_state"] == 7 and result["freeze2_changes"] == 0)
    return ok, (f"frozen in state {result['freeze1_state']} with {result['freeze1_changes']} "
                f"changes, from tracking in state {result['freeze2_state']} with "
                f"{result['freeze2_changes']} changes, 2000 cycles each")


def check_tracking(bench):
    result = need(bench, "frozen_tracking")
    if result["step_dlev"] is None or result["trained_tap"] is None:
        return False, f"never trained (cause {result['fail_cause']})"
    levels = np.array(bench.table["level"][1:])
    target = levels[result["step_dlev"]] - TRACK_STEP
    expected = int(np.argmin(np.abs(levels - target)))
    tap_low, tap_high = result["done_tap_range"]
    ok = (result["trained"] == 1 and result["done_untrained"] == 0
          and abs(result["dlev"] - expected) <= 2 and result["done_moves"][1] > 0
          and tap_low >= result["trained_tap"] - 3 and tap_high <= result["trained_tap"] + 3)
    return ok, (f"level {result['step_dlev']} to {result['dlev']} after a {TRACK_STEP * 1e3:.0f} mV "
                f"step (expected {expected}), tap {result['trained_tap']} stayed in {tap_low} to "
                f"{tap_high}, {result['done_moves'][0]} tap and {result['done_moves'][1]} level "
                f"moves, trained {result['trained']}")


def check_lms_dither(bench):
    result = need(bench, "auto_14db")
    limit = 16 * result["timeouts"][2]
    ok = result["lms_end_state"] == 6 and result["lms_cycles"] is not None and result["lms_cycles"] < limit
    return ok, f"LMS left for state {result['lms_end_state']} after {result['lms_cycles']} of {limit} cycles"


def check_offset2(bench):
    result = need(bench, "fine_tap")
    first, second = result["offset1_trims"], result["offset2_trims"]
    tap = result["ctle_exit_tap"]
    if None in first or None in second or tap is None:
        return False, f"second offset pass not reached (state {result['state']}, cause {result['fail_cause']})"
    ok = (abs(tap) >= HELD_TAP and all(value != 0 for value in first)
          and all(abs(a - b) <= 1 for a, b in zip(first, second)))
    return ok, f"tap {tap} at the end of CTLE, trims {first} then {second}"


def rank_against_model(bench, result, cursors_name):
    """The search's verdicts and kept code against the model's reference from the run's own cursors."""
    eyes = result["eyes"]
    table = search_table(read_search(result["search"]))
    logged = [row["eye"] for row in table]
    if logged != eyes:
        return False, f"the search log's eyes {logged} differ from EYE_CODE {eyes}"
    flagged = [bool(row["ineligible"]) for row in table]
    allowed_codes = [eyes[code] != NO_RESULT and not flagged[code] for code in range(8)]
    widest = best_code(eyes, allowed_codes)
    if widest is None:
        return False, "no eligible code has a result"
    widest_eye = max(eyes[code] for code in range(8) if allowed_codes[code])
    kept = result["ctle_code"]
    reference = model_reference(read_cursors(bench.folder / cursors_name), bench.table)
    model_best = best_code(reference["eye"], reference["eligible"], level_tie(bench.table))
    if model_best is None:
        return False, "the model finds no eligible code"
    share = reference["eye"][kept] / reference["eye"][model_best]
    # a code near the limit may go either way, any other must be judged as the model judges it
    disagree = [code for code in range(8) if eyes[code] != NO_RESULT and not reference["marginal"][code]
                and flagged[code] == reference["eligible"][code]]
    allowed = reference["eligible"][kept] or reference["marginal"][kept]
    ok = (kept == widest and result["best_eye"] == widest_eye and share >= MODEL_EYE_SHARE
          and allowed and not disagree)
    taps = [int(tap) for tap in reference["tap"]]
    return ok, (f"kept code {kept}, LEVEL[14:8] {result['best_eye']}, {search_text(result)}, model "
                f"ranks code {model_best} best and the kept code at {share * 100:.0f}% of it, model "
                f"taps {taps}, not eligible in the model {codes_where(~reference['eligible'])}, near the "
                f"limit {codes_where(reference['marginal'])}, judged otherwise by the logic {disagree}")


def check_inner_eye(bench):
    return rank_against_model(bench, need(bench, "auto_14db"), "cursors_auto_14db.txt")


def check_level_no_result(bench):
    result = need(bench, "short_level")
    full_scale = bench.short_scale
    above = [code for code in range(8) if bench.model_main[code] > 1.05 * full_scale]
    below = [code for code in range(8) if bench.model_main[code] < 0.95 * full_scale]
    eyes = result["eyes"]
    ok = (bool(above) and all(eyes[code] == NO_RESULT for code in above)
          and all(eyes[code] != NO_RESULT for code in below))
    return ok, (f"level full scale {full_scale * 1e3:.0f} mV, main cursor above it at codes {above}, "
                f"eyes {eyes}")


def check_negative_tap(bench):
    result = need(bench, "auto_14db")
    kept = result["ctle_code"]
    post = bench.cursors[kept][2]
    if post >= 0:
        return False, f"kept code {kept} has h1 of {post * 1e3:.1f} mV, not an over-equalising code"
    ok = result["dfe_tap"] < 0 and result["trained"] == 1
    return ok, f"code {kept}, h1 {post * 1e3:.1f} mV, tap {result['dfe_tap']}"


def check_ineligible_code(bench):
    if "between_ratio" in bench.failures:
        raise BenchError(bench.failures["between_ratio"])
    need(bench, "ratio_probe")
    result = need(bench, "between_ratio")
    ratio = bench.notes["ratio"]
    table = search_table(read_search(result["search"]))
    eyes = [row["eye"] for row in table]
    flagged = [bool(row["ineligible"]) for row in table]
    marked = marked_codes(table, ratio)
    between = between_codes(table, ratio)
    expected = [code in marked for code in range(8)]
    widest = best_code(eyes, [eyes[code] != NO_RESULT and not flagged[code] for code in range(8)])
    kept = result["ctle_code"]
    ok = bool(marked) and bool(between) and flagged == expected and kept == widest and result["state"] == 4
    return ok, (f"TAP_RATIO {ratio}, kept code {kept} in state {result['state']}, {search_text(result)}, "
                f"marks expected at {marked}, between the test on the inner eye and the rule at "
                f"{between}")


def check_family_5db(bench):
    if FAMILY_CHANNEL not in bench.table:
        return False, f"{bench.params.name} holds no {FAMILY_CHANNEL} pulse"
    result = need(bench, "family_5db")
    ranked, ranking = rank_against_model(bench, result, "cursors_5db.txt")
    ok = ranked and result["trained"] == 1 and result["train_fail"] == 0 and result["gain_low"] == 0
    return ok, (f"trained {result['trained']}, train_fail {result['train_fail']}, cause "
                f"{result['fail_cause']}, codes {codes_text(result)}, {ranking}")


def check_gain_high_14db(bench):
    result = need(bench, "auto_14db")
    ok = result["trained"] == 1 and result["gain_low"] == 0
    return ok, f"trained {result['trained']}, gain_low {result['gain_low']}, codes {codes_text(result)}"


def check_short_low_gain(bench):
    if SHORT_CHANNEL not in bench.table:
        return False, f"{bench.params.name} holds no {SHORT_CHANNEL} pulse"
    if not has_low_gain(bench.table):
        return False, f"{bench.params.name} holds no low-gain records ({', '.join(LOW_GAIN_KEYS)})"
    result = need(bench, "short_low_gain")
    trace = train.read_trace(result["trace"])
    rows = np.flatnonzero((trace["state"] == 3) & (trace["gain_low"] == 1))
    if not len(rows):
        return False, f"the search never set gain_low, codes {codes_text(result)}"
    switch = rows[0]
    ok = (result["trained"] == 1 and result["train_fail"] == 0 and result["gain_low"] == 1
          and result["ctle_code"] <= SHORT_CODE_MAX and trace["ctle_code"][switch] == 0)
    return ok, (f"knee {LOW_KNEE}, trained {result['trained']}, train_fail {result['train_fail']}, "
                f"cause {result['fail_cause']}, gain_low set at cycle {trace['cycle'][switch]} on "
                f"code {trace['ctle_code'][switch]}, codes {codes_text(result)}, {search_text(result)}")


def check_tap_cancels_h1(bench):
    result = need(bench, "auto_14db")
    if result["trained"] != 1:
        return False, f"not trained (cause {result['fail_cause']})"
    kept = result["ctle_code"]
    cursors = read_cursors(bench.folder / "cursors_auto_14db.txt")
    reference = model_reference(cursors, bench.table)
    target = int(reference["tap"][kept])
    ok = abs(result["dfe_tap"] - target) <= TAP_MARGIN
    return ok, (f"code {kept}, trained tap {result['dfe_tap']}, h1 after the limiters "
                f"{reference['h1'][kept] * 1e3:.1f} mV (before them "
                f"{reference['post'][kept] * 1e3:.1f} mV), cancelled by tap {target}")


def reset_case(bench, line):
    output = bench.outputs.get("reset_tb")
    if output is None:
        raise BenchError(f"reset_tb did not run: {bench.failures.get('reset_tb', 'not run')}")
    found = [text for text in output.splitlines() if text.startswith(line)]
    if found:
        return True, found[0][len("pass  "):]
    lines = [text for text in output.splitlines() if text.startswith("FAIL") or "FATAL" in text]
    return False, f"reset_tb: {lines[0] if lines else 'no pass line'}"


def check_min_eye_tie(bench):
    output = bench.outputs.get("sequencer_tb")
    if output is None:
        raise BenchError(f"sequencer_tb did not run: {bench.failures.get('sequencer_tb', 'not run')}")
    lines = output.splitlines()
    failed = [text for text in lines if text.startswith("FAIL") or "FATAL" in text]
    ties = [text for text in lines if text.startswith("      pass ")]
    figures = [text.strip() for text in lines if text.startswith("      ")]
    ok = not failed and len(ties) == 2 and "sequencer: every case passed" in lines
    return ok, "; ".join(figures + failed[:1]) or "no output from sequencer_tb"


def check_zero_stream(bench):
    result = need(bench, "zero_stream")
    ok = (result["lock_seen"] == 0 and result["trained"] == 0 and result["train_fail"] == 1
          and result["fail_cause"] in (3, 6))
    return ok, (f"lock seen {result['lock_seen']}, train_fail {result['train_fail']}, cause "
                f"{result['fail_cause']} (CTLE time-out cut to {ZERO_TIMEOUT_CTLE})")


def check_inverted_stream(bench):
    result = need(bench, "inverted_stream")
    ok = result["trained"] == 0 and result["train_fail"] == 1 and result["fail_cause"] == 6
    return ok, f"trained {result['trained']}, train_fail {result['train_fail']}, cause {result['fail_cause']}"


def check_single_error(bench):
    result = need(bench, "single_error")
    before = result["flip_errors_before"]
    if before is None:
        return False, "the bit was never flipped"
    counted = result["errors"] - before
    ok = result["prbs_lock"] == 1 and result["lock_seen"] == 1 and counted == 1
    return ok, (f"{counted} errors counted for one flipped bit ({before} before it), lock "
                f"{result['prbs_lock']}")


def codes_where(flags):
    return [code for code in range(len(flags)) if flags[code]]


def search_text(result):
    table = search_table(read_search(result["search"]))
    column = {name: [row[name] for row in table] for name in SEARCH_COLUMNS}
    return (f"eyes {column['eye']}, not eligible {codes_where(column['ineligible'])}, "
            f"stored taps {column['tap']}, levels {column['level']}")


def codes_text(result):
    trims = " ".join(str(result[name]) for name in ("trim_d_even", "trim_d_odd", "trim_e_even", "trim_e_odd"))
    return (f"ctle {result['ctle_code']} gain_low {result['gain_low']} tap {result['dfe_tap']} "
            f"level {result['dlev']} trims {trims}")


CASES = [
    ("auto_14db", check_auto_14db),
    ("auto_17db", check_auto_17db),
    ("beyond_30db", check_beyond_30db),
    ("forced", check_forced),
    ("frozen", check_frozen),
    ("tracking", check_tracking),
    ("lms_dither", check_lms_dither),
    ("offset2_tap_held", check_offset2),
    ("inner_eye_rank", check_inner_eye),
    ("level_no_result", check_level_no_result),
    ("negative_tap", check_negative_tap),
    ("zero_stream", check_zero_stream),
    ("inverted_stream", check_inverted_stream),
    ("single_error", check_single_error),
    ("reset", lambda bench: reset_case(bench, "pass  no unknown output")),
    ("replay_model", lambda bench: bench.replay_model()),
    ("replay_lane", lambda bench: bench.replay_lane()),
    ("family_5db", check_family_5db),
    ("tap_cancels_h1", check_tap_cancels_h1),
    ("reset_write", lambda bench: reset_case(bench, "pass  writes at edges")),
    ("ineligible_code", check_ineligible_code),
    ("gain_high_14db", check_gain_high_14db),
    ("short_low_gain", check_short_low_gain),
    ("min_eye_tie", check_min_eye_tie),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.logic_bench", description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--replay", type=Path, default=LANE_REPLAY,
                        help="rx_data and clk100 lines of the transistor lane")
    parser.add_argument("--replay-start", type=float,
                        help="time (s) from which the replayed words are compared "
                        "(default: the file's start_s line)")
    parser.add_argument("--plot", type=Path, help="training trace of auto_14db (default: in the run folder)")
    options = parser.parse_args(argv)

    folder = options.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder, options.params.resolve(), max(1, min(options.jobs, 3)), options.replay,
                  options.replay_start)
    started = time.time()

    crashed = None
    try:
        if not bench.params.is_file():
            raise BenchError(f"no model parameter file {bench.params}")
        bench.execute()
    except (BenchError, train.TrainError, replay.ReplayError, OSError) as failure:
        crashed = str(failure).splitlines()[0]
        print(f"logic bench: {crashed}", file=sys.stderr)

    failures = 0
    for name, check in CASES:
        try:
            if crashed is not None:
                raise BenchError(crashed)
            ok, reason = check(bench)
        except (BenchError, train.TrainError, replay.ReplayError, OSError, KeyError,
                TypeError, ValueError) as failure:
            ok, reason = False, f"could not run: {failure}"
        failures += not ok
        print(f"case {name:18s} {'pass' if ok else 'FAIL'}  {reason}")

    if "auto_14db" in bench.results:
        plot = options.plot or folder / "train_14db.png"
        train.plot_trace(bench.results["auto_14db"]["trace"], plot,
                         "auto-train, 14 dB model channel, tt parameters")
        print(f"training trace plotted in {plot}")
    for name, result in bench.results.items():
        print(f"run {name:18s} {result['cycles']:7d} cycles  {result['cpu_s']:6.1f} s CPU")
    for name, failure in bench.failures.items():
        print(f"run {name:18s} failed: {failure}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulations {len(bench.results)} ran, {len(bench.failures)} failed to run, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, {time.time() - started:.0f} s wall")
    if bench.notes.get("train_us") is not None:
        print(f"train_us = {bench.notes['train_us']:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    return 1 if crashed is not None or bench.failures else 0


if __name__ == "__main__":
    sys.exit(main())
