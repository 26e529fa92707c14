import re
from pathlib import Path

import numpy as np
import pytest

from makeflat import characterise, lane, ngspice

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([munpf]?)", text)
    if not match:
        raise ValueError(f"{text} is not a time")
    return float(match.group(1)) * SCALE[match.group(2)]


def test_seconds_reads_suffixes_and_exponents():
    assert seconds("450p") == pytest.approx(450e-12)
    assert seconds("0.55n") == pytest.approx(550e-12)
    assert seconds("100e-12") == pytest.approx(100e-12)
    with pytest.raises(ValueError):
        seconds("{tck}")


# slicer_trim

def slicer_trim_text():
    return (ROOT / "benches" / "slicer_trim.sp").read_text()


def test_slicer_trim_runs_end_450_ps_after_the_clock_edge():
    text = slicer_trim_text()
    edge = re.search(r"^vck ck_src 0 pulse\(0 \{vdd\} \{(\S+)-edge/2\}", text, re.M)
    stops = [seconds(stop) for stop in re.findall(r"^\s*tran \S+ (\S+)$", text, re.M)]
    assert edge and len(stops) == 3
    for stop in stops:
        assert stop - seconds(edge.group(1)) == pytest.approx(450e-12)


def test_slicer_trim_takes_its_sign_from_the_first_step_at_zero_input():
    text = slicer_trim_text()
    search = text[text.index("untrimmed offset by bisection"):]
    lower = float(re.search(r"^let lower = (\S+)$", search, re.M).group(1))
    upper = float(re.search(r"^let upper = (\S+)$", search, re.M).group(1))
    assert (lower + upper) / 2 == 0
    assert re.search(r"if step eq 0\n\s+let first = decision\n", search)
    assert "let first = qfinal" not in text


# demux

def demux_text():
    return (ROOT / "benches" / "demux.sp").read_text()


def demux_runs(text):
    """(stop, largest step, linearize grid) of each tran in the demux deck."""
    runs = re.findall(r"^tran \S+ (\S+) 0 (\S+)\nlinearize .*\nlet dt = (\S+)$", text, re.M)
    return [(seconds(stop), seconds(step), float(grid)) for stop, step, grid in runs]


def test_demux_buffer_run_covers_the_edge_it_reads():
    text = demux_text()
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    stop, _, grid = demux_runs(text)[0]
    lead = float(re.search(r"let i0 = floor\(\(tstart \+ 2 \* tck - (\S+)\) / dt\)", text).group(1))
    points = int(re.search(r"^let ix = vector\((\d+)\)$", text, re.M).group(1))
    last = seconds(params["tstart"]) + 2 * seconds(params["tck"]) - lead + (points - 1) * grid
    assert last < stop


def test_demux_runs_step_at_most_twice_their_grid():
    runs = demux_runs(demux_text())
    assert len(runs) == 2
    for _, step, grid in runs:
        assert grid < step <= 2 * grid


# channel deck

def test_channel_deck_resets_between_the_sweep_and_the_low_point():
    lines = characterise.channel_deck([], characterise.family_channels()).splitlines()
    sweep = lines.index("ac lin 1024 12.5meg 12.8g")
    low = lines.index("ac lin 1 1meg 1meg")
    assert sweep < lines.index("reset") < low


def test_reset_between_two_ac_runs_keeps_the_answer(tmp_path):
    deck = ("diode on a divider\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nd1 b 0 small\nc1 b 0 1n\n"
            ".model small d is=1e-14\n.control\nset num_threads=1\n"
            "ac lin 1 100k 100k\nwrite before.raw v(b)\nreset\n"
            "ac lin 1 100k 100k\nwrite after.raw v(b)\n.endc\n.end\n")
    raws, _ = ngspice.run(tmp_path, "reset.sp", deck, ["before.raw", "after.raw"])
    before = complex(raws["before.raw"]["v(b)"][0])
    after = complex(raws["after.raw"]["v(b)"][0])

    # small-signal answer at the diode's operating point
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    diode = 0.6
    for _ in range(50):
        current = 1e-14 * (np.exp(diode / thermal) - 1)
        diode -= (diode - 1 + 1e3 * current) / (1 + 1e3 * current / thermal)
    resistance = thermal / (1e-14 * np.exp(diode / thermal))
    load = 1 / (1 / resistance + 2j * np.pi * 100e3 * 1e-9)
    assert before == pytest.approx(load / (load + 1e3), rel=0.01)
    assert after == pytest.approx(before, rel=1e-9)


# lane clock deck

def clock_wave(delay, stop, vdd=1.8, step=2e-12):
    time = np.arange(0, stop, step)
    phase = (time - lane.CLOCK_EDGE / 2 - delay) % lane.CLOCK_PERIOD
    return time, np.where(phase < lane.UI, vdd, 0.0)


@pytest.mark.parametrize("delay", [100e-12, 300e-12])
def test_clock_run_holds_three_edges_of_a_slow_buffer(delay):
    time, clock = clock_wave(delay, lane.CLOCK_RUN)
    assert lane.buffer_delay(time, clock, 1.8, 0.0) == pytest.approx(delay, abs=2e-12)


def test_clock_run_too_short_for_three_edges_fails():
    time, clock = clock_wave(100e-12, 4.5e-9)
    with pytest.raises(lane.LaneError, match="does not toggle"):
        lane.buffer_delay(time, clock, 1.8, 0.0)
