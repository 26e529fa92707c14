import re
from pathlib import Path

import numpy as np
import pytest

from makeflat import characterise, eye, lane, ngspice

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


def slicer_trim_run_end():
    return seconds(re.search(r"^\s*tran \S+ (\S+)$", slicer_trim_text(), re.M).group(1))


def test_slicer_trim_run_ends_450_ps_after_the_clock_edge():
    text = slicer_trim_text()
    edge = re.search(r"^vck ck_src 0 pulse\(0 \{vdd\} \{(\S+)-edge/2\}", text, re.M)
    assert edge and len(re.findall(r"^\s*tran ", text, re.M)) == 1
    assert slicer_trim_run_end() - seconds(edge.group(1)) == pytest.approx(450e-12)


def test_slicer_trim_stops_a_run_only_on_a_settled_decision_before_its_last_point():
    stops = re.findall(r"^stop (.*)$", slicer_trim_text(), re.M)
    assert len(stops) == 2
    for high, low, side in (("d_even", "db_even", "ol"), ("db_even", "d_even", "or")):
        stop = next(stop for stop in stops if stop.startswith(f"when v({high}) > "))
        assert f"when v({low}) < " in stop and f"when v(xslc_de.{side}) < " in stop
        assert seconds(re.search(r"when time < (\S+)", stop).group(1)) < slicer_trim_run_end()


def test_slicer_trim_takes_its_sign_from_the_first_run_at_zero_input():
    text = slicer_trim_text()
    setup = text[text.index("setplot const"):text.index("while phase")]
    for name in ("probe", "magnitude", "sign"):
        assert re.search(rf"^let {name} = 0$", setup, re.M)
    assert re.search(r"if runs eq 1\n\s+let first = decision\n", text)
    assert re.search(r"^\s+let sign = first eq 0$", text, re.M)


# a behavioural latch whose threshold follows the trim code and whose strongarm outputs
# part at the times that the search reads as distance
def slicer_trim_on_latch(tmp_path, offset, lsb):
    text = slicer_trim_text()
    trim = "".join(f"vtr{bit} tr{bit} 0 0\n" for bit in range(6))
    deck = f"""slicer_trim search on a behavioural latch
.subckt latch in_p in_n t5 t4 t3 t2 t1 t0 q qb
bx x 0 v = v(in_p) - v(in_n) - {offset} - (1 - 2 * v(t5) / 1.8) * {lsb}
+ * (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4)) / 1.8
bgap gap 0 v = min(1.8, 200 * abs(v(x)) * exp((time - 272.5e-12) / 30e-12))
bol ol 0 v = v(x) > 0 ? 1.8 - v(gap) : 1.8
bor or 0 v = v(x) > 0 ? 1.8 : 1.8 - v(gap)
bq q 0 v = v(x) > 0 ? min(1.8, 1.2 * v(gap)) : 0
bqb qb 0 v = v(x) > 0 ? 0 : min(1.8, 1.2 * v(gap))
.ends
vvdd vdd 0 1.8
vtp slc_p 0 dc 0
vtn 0 slc_n dc 0
{trim}xslc_de slc_p slc_n tr5 tr4 tr3 tr2 tr1 tr0 d_even db_even latch
{text[text.index(".control"):]}"""
    ngspice.run(tmp_path, "slicer_trim.sp", deck, [])
    log = (tmp_path / "slicer_trim.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return figures, log.count("Doing analysis")


@pytest.mark.parametrize("offset, lsb, code", [
    (7.3e-3, 2.26e-3, -3), (-39.3e-3, 2.0e-3, 19), (75e-3, 2.26e-3, -31)])
def test_slicer_trim_search_finds_code_and_offsets_of_a_known_latch(tmp_path, offset, lsb, code):
    figures, runs = slicer_trim_on_latch(tmp_path, offset, lsb)
    assert runs <= 12
    assert figures["trim_code"] == code
    assert figures["offset_untrimmed_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.125)
    residual = abs(offset) - abs(code) * lsb
    assert figures["offset_trimmed_mv"] == pytest.approx(residual * 1e3, abs=0.125)


@pytest.mark.parametrize("offset, lsb, words", [
    (150e-3, 2.26e-3, "untrimmed offset beyond"), (95e-3, 1.5e-3, "trimmed offset beyond")])
def test_slicer_trim_search_quits_on_a_threshold_outside_its_range(tmp_path, offset, lsb, words):
    with pytest.raises(ngspice.SimulationError, match="exit 1"):
        slicer_trim_on_latch(tmp_path, offset, lsb)
    log = (tmp_path / "slicer_trim.log").read_text()
    assert re.search(rf"^{words}", log, re.M) and "offset_untrimmed_mv" not in log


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
    lead = float(re.search(r"let i0 = floor\(\(tstart - (\S+)\) / dt\)", text).group(1))
    points = int(re.search(r"^let ix = vector\((\d+)\)$", text, re.M).group(1))
    edge = seconds(params["tstart"])
    first = edge - lead
    last = first + (points - 1) * grid

    # clk_even crosses about 180 ps after the ck_p edge starts at the slow corners
    assert first < edge
    assert edge + 200e-12 < last < stop


def test_demux_runs_keep_their_steps_and_grids():
    runs = demux_runs(demux_text())
    assert len(runs) == 2
    (_, buffer_step, buffer_grid), (_, main_step, main_grid) = runs
    assert buffer_grid == pytest.approx(1e-12) and buffer_step <= 5e-12
    assert main_grid == pytest.approx(5e-12) and main_step <= 20e-12


def test_demux_edge_count_ends_with_the_main_run():
    text = demux_text()
    stop = demux_runs(text)[1][0]
    end = re.search(r"^let nedge = floor\(\((\S+) - t0\) / tck\) - 4$", text, re.M)
    assert end and float(end.group(1)) == pytest.approx(stop)


# channel deck

def test_channel_deck_resets_between_the_sweep_and_the_low_point():
    lines = characterise.channel_deck(characterise.family_channels()).splitlines()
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


# lane clock search

def clock_search_deck(arrival):
    edge, period = lane.CLOCK_EDGE, lane.CLOCK_PERIOD
    pulse = f"{edge:.3e} {edge:.3e} {lane.UI - edge:.6e} {period:.6e}"
    return f"""clock search on an rc buffer
.subckt buffer ck
r_buffer ck clk_even 1k
c_buffer clk_even 0 60f
.ends
v_ck_p ck_p 0 PULSE(0 1.8 0 {pulse})
v_ck_n ck_n 0 PULSE(1.8 0 0 {pulse})
xlane ck_p buffer
r_load ck_n 0 1k
.control
set num_threads=1
{lane.clock_search(1.8, arrival)}save v(xlane.clk_even)
{lane.DEFAULT_INTEGRATION.tran(10e-9)}
write lane.raw v(xlane.clk_even)
quit 0
.endc
.end
"""


@pytest.mark.parametrize("arrival", [9.7e-9, 10.3e-9])
def test_clock_search_puts_the_even_clock_on_the_arrival(tmp_path, arrival):
    raws, _ = ngspice.run(tmp_path, "lane.sp", clock_search_deck(arrival), ["clock.raw", "lane.raw"])
    first = raws["clock.raw"]
    delay = lane.buffer_delay(first["time"], np.real(first["v(xlane.clk_even)"]), 1.8, 0.0)
    assert 30e-12 < delay < 60e-12

    expected = lane.sampling_delay(arrival, delay)
    applied = lane.applied_clock_delay(tmp_path / "lane.log")
    assert applied == pytest.approx(expected, abs=lane.CLOCK_TOLERANCE)

    second = raws["lane.raw"]
    edges = eye_crossings(second)
    phase = (edges - (lane.HOLD + arrival)) % lane.CLOCK_PERIOD
    assert np.all(np.minimum(phase, lane.CLOCK_PERIOD - phase) < 0.1e-12)


def eye_crossings(waves):
    edges = eye.crossings(np.real(waves["time"]), np.real(waves["v(xlane.clk_even)"]), 0.9)
    return edges[edges > 2e-9]


def test_applied_clock_delay_needs_one_clean_line(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("clock_delay_ps = 877.039\n")
    assert lane.applied_clock_delay(log) == pytest.approx(877.039e-12)
    for text in ("", "clock_delay_ps = 1\nclock_delay_ps = 2\n", "clock_delay_ps = nan?\n"):
        log.write_text(text)
        with pytest.raises(lane.LaneError):
            lane.applied_clock_delay(log)
    log.unlink()
    with pytest.raises(lane.LaneError):
        lane.applied_clock_delay(log)
