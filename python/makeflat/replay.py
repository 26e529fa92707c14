"""Replay of a lane's rx_data lines and clk100 through the real logic, word against sent bits."""

import subprocess
from pathlib import Path

import numpy as np

from makeflat import train

BENCH = train.ROOT / "benches" / "logic" / "replay_tb.sv"
SIGNALS = ["clk100"] + [f"rx_data{bit}" for bit in range(8)]
RESET_EDGES = 3


class ReplayError(RuntimeError):
    pass


def write_lines(path, time, clk100, data_lines):
    """Time (s), clk100 and rx_data[0] to rx_data[7] (V), one row a time point."""
    if len(data_lines) != 8:
        raise ReplayError("rx_data needs eight lines")
    table = np.column_stack([time, clk100, *data_lines])
    header = "time_s " + " ".join(SIGNALS) + "  (V)"
    np.savetxt(path, table, fmt=["%.12e"] + ["%.6e"] * len(SIGNALS), header=header)
    return Path(path)


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"no line file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 1 + len(SIGNALS):
            raise ReplayError(f"{path}:{number}: {len(fields)} columns, {1 + len(SIGNALS)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReplayError(f"{path}:{number}: garbled row '{line.strip()}'") from None
    if len(rows) < 2:
        raise ReplayError(f"{path}: fewer than two rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ReplayError(f"{path}: time does not increase")
    return time, table[:, 1:]


def crossings(time, values, threshold):
    """Initial logic level, then the times and new levels at each crossing of threshold."""
    high = values > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])
    moments = []
    for index in changes:
        span = values[index + 1] - values[index]
        fraction = (threshold - values[index]) / span
        moments.append(time[index] + fraction * (time[index + 1] - time[index]))
    return bool(high[0]), np.array(moments), high[changes + 1]


def events(time, signals, threshold):
    """(time in ps, clk100, rx_data byte) at every change of any digitised line."""
    levels = []
    changes = []
    for column in range(signals.shape[1]):
        first, moments, new = crossings(time, signals[:, column], threshold)
        levels.append(first)
        changes += [(moment, column, level) for moment, level in zip(moments, new)]
    changes.sort()
    rows = []

    def emit(moment):
        byte = sum(1 << bit for bit in range(8) if levels[1 + bit])
        picoseconds = round(moment * 1e12, 3)
        if rows and rows[-1][0] == picoseconds:
            rows[-1] = (picoseconds, int(levels[0]), byte)
        else:
            rows.append((picoseconds, int(levels[0]), byte))

    emit(max(time[0], 0.0))
    for moment, column, level in changes:
        levels[column] = bool(level)
        emit(moment)
    return rows


def compile_replay(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "replay_tb.vvp"
    logic = sorted((train.ROOT / "rtl").glob("*.sv"))
    if not logic or not BENCH.is_file():
        raise ReplayError("replay testbench or logic sources missing")
    command = [train.tool("iverilog"), "-g2012", "-s", "replay_tb", "-o", str(image),
               *[str(path) for path in logic], str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "replay_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ReplayError(f"iverilog failed on the replay testbench:\n{result.stderr[-3000:]}")
    return image


def errors_at_best_offset(received, sent):
    """Fewest errors of received against sent[offset:], same polarity, and that offset."""
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if len(received) == 0 or len(sent) < len(received):
        raise ReplayError(f"cannot align {len(received)} received bits against {len(sent)} sent")
    windows = np.lib.stride_tricks.sliding_window_view(sent, len(received))
    mismatches = np.count_nonzero(windows != received, axis=1)
    offset = int(np.argmin(mismatches))
    return int(mismatches[offset]), offset


def replay(lines_path, sent, folder, vdd=1.8, start=0.0, count=None):
    """Drive rx_logic with the digitised lines and compare its words with the sent bits.

    Words captured before start (s) are skipped, and count words are compared (all by default).
    """
    folder = Path(folder)
    time, signals = read_lines(lines_path)
    rows = events(time, signals, vdd / 2)
    _, rising, new = crossings(time, signals[:, 0], vdd / 2)
    rising = rising[new]
    if len(rising) <= RESET_EDGES:
        raise ReplayError(f"{lines_path}: only {len(rising)} rising edges of clk100")

    image = compile_replay(folder)
    events_path = folder / "replay_events.txt"
    words_path = folder / "replay_words.txt"
    events_path.write_text("".join(f"{moment:.3f} {clock} {byte:08b}\n" for moment, clock, byte in rows))
    release = rising[RESET_EDGES - 1] * 1e12 + 1000.0
    command = [train.tool("vvp"), "-n", str(image.resolve()), f"+events={events_path.name}",
               f"+words={words_path.name}", f"+release_ps={release:.3f}"]
    completed = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "replay.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise ReplayError(f"replay_tb exited with {completed.returncode}: {completed.stderr[-2000:]}")

    captured = []
    for line in words_path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        moment, value = line.split()
        captured.append((float(moment) * 1e-12, int(value, 16)))
    captured = [(moment, value) for moment, value in captured if moment >= start]
    if count is not None:
        if len(captured) < count:
            raise ReplayError(f"only {len(captured)} words captured after {start:.3e} s, {count} needed")
        captured = captured[:count]
    if not captured:
        raise ReplayError("no word captured")
    received = np.array([(value >> bit) & 1 for _, value in captured for bit in range(16)],
                        dtype=np.int8)
    errors, offset = errors_at_best_offset(received, sent)
    return {"words": len(captured), "bits": len(received), "errors": errors, "offset": offset,
            "events": len(rows)}


def synthesise(digital_path, lines_path, vdd=1.8, edge=100e-12):
    """Line file with edges of the given width from train_tb's +lines dump of clk100 and rx_data."""
    moments = []
    states = []
    for line in Path(digital_path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        moment, clock, data = line.split()
        bits = [int(clock)] + [int(data[7 - bit]) for bit in range(8)]
        if moments and abs(float(moment) * 1e-12 - moments[-1]) < 1e-15:
            states[-1] = bits
        else:
            moments.append(float(moment) * 1e-12)
            states.append(bits)
    if len(moments) < 2:
        raise ReplayError(f"{digital_path}: fewer than two events")
    time = [moments[0]]
    levels = [states[0]]
    for index in range(1, len(moments)):
        time += [moments[index] - edge / 2, moments[index] + edge / 2]
        levels += [states[index - 1], states[index]]
    table = np.array(levels, dtype=float) * vdd
    return write_lines(lines_path, np.array(time), table[:, 0], [table[:, 1 + bit] for bit in range(8)])
