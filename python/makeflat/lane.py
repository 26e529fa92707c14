"""Transistor lane bench: PRBS7 through a channel into rx_lane, compared with what was sent."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from makeflat import characterise, eye, model_bench, ngspice, prbs, replay, spiceio, train

ROOT = ngspice.ROOT
CELLS = ["rx_pad", "rx_term", "ctle", "gain_stage", "summer", "slicer", "demux4", "clk_div",
         "clk_buf", "bias"]
STANDINS = ROOT / "lane" / "standins.spice"
PLACEHOLDER_CHANNEL = ROOT / "tests" / "cases" / "lane_chan_placeholder.spice"

UI = 625e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
RATE = 1.0 / UI
HOLD = 20e-9
TX_EDGE = 60e-12
TX_SWING = 1.0
TX_COMMON = 0.9
CLOCK_EDGE = 50e-12
RESET_END = 3e-9
BASELINE_LIMIT = 5e-3
BASELINE_TAPS = 96
BASELINE_SPAN = 127 * UI
PULSE_START = 5e-9
PULSE_WINDOW = 20e-9
LATENCY_WORDS = 3
DECISION_DELAY = 0.7 * CLOCK_PERIOD
DEFAULT_CTLE_CODE = 5
REPLAY_LEAD = 60e-9
SLICERS = ("d_even", "d_odd", "e_even", "e_odd")
# three even clock edges after 2 ns, the fewest that buffer_delay takes, and a margin
CLOCK_RUN = 6e-9
# the deck's printout carries six digits
CLOCK_TOLERANCE = 0.05e-12

# the model's channel, CTLE, gain stage and summer each register their output once a sample
MODEL_PIPELINE = 3
MODEL_SAMPLES_PER_UI = 16
MODEL_CYCLES = 120
MODEL_FIRST_BIT = 640

CORNERS = ngspice.CORNERS


class LaneError(RuntimeError):
    pass


# integration

METHODS = ("trap", "gear")
MAX_STEP_RANGE = (1e-12, CLOCK_EDGE)
RELTOL_RANGE = (1e-6, 1e-2)
ABSTOL_RANGE = (1e-15, 1e-5)
VNTOL_RANGE = (1e-9, 1e-3)


@dataclasses.dataclass(frozen=True)
class Integration:
    """Method, maximum step and tolerances of every lane deck, its clock run included.

    The defaults are the cheapest setting whose eye held within 2% and whose model agreement
    held within 2 points at half the step, at ff_cold and ss_cold on the 14 dB and 2 dB channels
    (make convergence).
    """
    method: str = "trap"
    max_step: float = 10e-12
    reltol: float = 1e-3
    abstol: float = 1e-6
    vntol: float = 1e-5

    def check(self):
        if self.method not in METHODS:
            raise LaneError(f"integration method {self.method!r} is not one of {', '.join(METHODS)}")
        for name, value, (low, high) in (("maximum step", self.max_step, MAX_STEP_RANGE),
                                          ("reltol", self.reltol, RELTOL_RANGE),
                                          ("abstol", self.abstol, ABSTOL_RANGE),
                                          ("vntol", self.vntol, VNTOL_RANGE)):
            if not low <= value <= high:
                raise LaneError(f"{name} {value:g} is outside {low:g} to {high:g}")
        return self

    def options(self):
        order = " maxord=2" if self.method == "gear" else ""
        return (f".option klu method={self.method}{order} reltol={self.reltol:g} "
                f"abstol={self.abstol:g} vntol={self.vntol:g}")

    def tran(self, stop):
        return f"tran 1p {stop:.6e} 0 {self.max_step * 1e12:g}p"

    def label(self):
        return (f"{self.method} {self.max_step * 1e12:g} ps, reltol {self.reltol:g}, "
                f"abstol {self.abstol:g}, vntol {self.vntol:g}")


DEFAULT_INTEGRATION = Integration()


# codes

def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def tap_bits(tap):
    """Signed tap as sign and magnitude, most significant bit first."""
    magnitude = abs(tap)
    if magnitude > 63:
        raise ValueError(f"tap {tap} is beyond the 6-bit magnitude")
    return [1 if tap < 0 else 0] + code_bits(magnitude, 6)


def trim_bits(trim):
    """Signed trim as sign and magnitude, most significant bit first."""
    magnitude = abs(trim)
    if magnitude > 31:
        raise ValueError(f"trim {trim} is beyond the 5-bit magnitude")
    return [1 if trim < 0 else 0] + code_bits(magnitude, 5)


def codes_from_pulse(time, response, launch, tap_lsb, level_lsb):
    """Sampling delay, cursors and codes from the pulse response at the summer output.

    The tap cancels h1 (a positive tap for a positive post-cursor) and the level sits at h0.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    after = time >= launch
    if np.count_nonzero(after) < 3:
        raise LaneError("the pulse response holds no points after the launch")
    peak_index = np.flatnonzero(after)[np.argmax(response[after])]
    peak_time = time[peak_index]
    if peak_time + UI > time[-1]:
        raise LaneError("the pulse response ends before its first post-cursor")
    h0 = float(response[peak_index])
    h1 = float(np.interp(peak_time + UI, time, response))
    if h0 <= 0:
        raise LaneError(f"the pulse response has no positive main cursor (h0 = {h0 * 1e3:.1f} mV)")
    tap = int(np.clip(np.round(h1 / tap_lsb), -63, 63))
    level = int(np.clip(np.round(h0 / level_lsb), 0, 127))
    return {"delay": peak_time - launch, "h0": h0, "h1": h1, "tap": tap, "level": level}


def sampling_delay(peak_delay, buffer_delay):
    """Delay of the bench clock that puts the even clock edge at the slicer on the pulse peak."""
    return (HOLD + peak_delay - buffer_delay - CLOCK_EDGE / 2) % CLOCK_PERIOD


def ctle_code_from_budget(channel, table):
    """CTLE code that the budget fits to the channel's Touchstone file, from a code table."""
    from makeflat import budget

    touchstone = Path(channel).with_suffix(".s4p")
    try:
        freq, sdd21 = budget.read_sdd21(str(touchstone))
        fit = budget.fit_channel(freq, sdd21)
        return budget.choose_code(fit, budget.read_codes(str(table))).code
    except budget.BudgetError as failure:
        raise LaneError(f"budget: {failure}") from None


# compare

def decode_words(time, lines, instants, threshold):
    """Bits of the eight rx_data lines at each word instant, rx_data[0] first."""
    if len(lines) != 8:
        raise ValueError("a word has eight lines")
    columns = [eye.sample(time, line, instants) > threshold for line in lines]
    return np.stack(columns, axis=1).reshape(-1).astype(np.int8)


def compare(received, sent):
    """Errors of received against sent at the best global offset, with the polarity found."""
    offset, inverted, errors = prbs.align(received, sent)
    if inverted:
        errors = len(received) - errors
    return {"offset": offset, "inverted": inverted, "errors": errors, "bits": len(received)}


def align_half(decisions, sent):
    """Offset of one half's decisions in the sent stream, every other bit."""
    best = None
    for parity in (0, 1):
        offset, inverted, errors = prbs.align(decisions, sent[parity::2])
        if inverted:
            errors = len(decisions) - errors
        if best is None or errors < best[1]:
            best = (parity + 2 * offset, errors)
    return best[0]


# model channel

def family_member(channel):
    """Member name (02db) of a family netlist in channel/ whose pulse the model holds, else None."""
    path = Path(channel).resolve()
    match = re.fullmatch(r"chan_(\d\d)db\.spice", path.name)
    if match is None or path.parent != (ROOT / "channel").resolve():
        return None
    member = f"{match.group(1)}db"
    return member if member in characterise.CHANNELS else None


def train_on_channel(model_dir, corner, signoff, channel):
    """Characterise and train on the lane's channel, a family member or a user's netlist.

    Returns the parameter file, the parameters, the block figures, the training result and the
    plusargs that select the same pulse in the model's waveform run.
    """
    member = family_member(channel)
    if member is not None:
        params_path, params, figures, results = model_bench.train_at_corner(
            model_dir, corner, signoff, losses=(member,))
        return params_path, params, figures, results[member], [f"+rnm_channel=pulse_{member}"]
    params_path, params, figures, results = model_bench.train_at_corner(
        model_dir, corner, signoff, losses=(), netlist=channel)
    pulse = characterise.user_pulse_path(params_path.parent, corner).resolve()
    return params_path, params, figures, results[characterise.USER], [f"+rnm_pulse={pulse}"]


# pad baseline

def pad_baseline(time, pad, levels, start, instants, taps=BASELINE_TAPS, span=BASELINE_SPAN):
    """Offset of the pad's differential voltage from its response to the data, at each instant.

    The pad is sampled once a UI and fitted by a constant and its linear response to the last
    taps levels sent (each level held for a UI from start, the midpoint before it). The residual
    without the constant, averaged over the span before an instant, is the baseline there. A plain
    average would keep the data's own mean, about 4 mV over a PRBS7 period and far more over part
    of one.
    """
    time = np.asarray(time, dtype=float)
    levels = np.asarray(levels, dtype=float)
    first = int(np.ceil((time[0] - start) / UI - 0.5))
    last = min(int(np.floor((time[-1] - start) / UI - 0.5)), len(levels) - 1)
    if last - first < 2 * (taps + 1):
        raise LaneError(f"the pad holds {max(last - first + 1, 0)} UI of data, "
                        f"{2 * (taps + 1)} needed for its baseline")
    bits = np.arange(first, last + 1)
    moments = start + (bits + 0.5) * UI
    samples = np.interp(moments, time, pad)
    history = bits[:, None] - np.arange(taps)[None, :]
    inside = (history >= 0) & (history < len(levels))
    recent = np.where(inside, levels[np.clip(history, 0, len(levels) - 1)], 0.0)
    matrix = np.hstack([np.ones((len(bits), 1)), recent])
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < matrix.shape[1]:
        raise LaneError("the data sent cannot separate the pad baseline from the pad's response")
    residual = samples - recent @ solution[1:]

    baselines = []
    for instant in np.asarray(instants, dtype=float):
        chosen = (moments > instant - span) & (moments <= instant)
        if not chosen.any():
            raise LaneError(f"no pad sample before {instant * 1e9:.2f} ns for its baseline")
        baselines.append(float(np.mean(residual[chosen])))
    return np.array(baselines)


def compare_window(instants, baselines, words):
    """The first words instants from the first whose baseline is settled, and the worst baseline."""
    baselines = np.asarray(baselines, dtype=float)
    if not len(baselines):
        raise LaneError("no word instant after the data reaches the slicers")
    settled = np.flatnonzero(np.abs(baselines) <= BASELINE_LIMIT)
    if not len(settled):
        raise LaneError(f"the pad baseline never settles within {BASELINE_LIMIT * 1e3:g} mV "
                        f"(smallest {np.min(np.abs(baselines)) * 1e3:.1f} mV)")
    opening = settled[0]
    window = np.asarray(instants)[opening:opening + words]
    if len(window) < words:
        raise LaneError(f"only {len(window)} words after the window opens, {words} needed")
    return window, float(np.max(np.abs(baselines[opening:opening + words])))


# bench decks

def transmitter_pwl(levels, start, sign):
    """PWL points of one side: midpoint before start, then one level (+1, 0, -1) a UI."""
    points = [(0.0, TX_COMMON)]
    previous = 0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        edge = start + index * UI
        points.append((edge, TX_COMMON + sign * 0.5 * TX_SWING * previous))
        points.append((edge + TX_EDGE, TX_COMMON + sign * 0.5 * TX_SWING * level))
        previous = level
    text = " ".join(f"{moment:.6e} {value:.4f}" for moment, value in points)
    return _wrap(text)


def _wrap(text, width=100):
    lines, current = [], ""
    for word in text.split():
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def code_sources(codes):
    nets = []
    nets += [(f"ctle_code{bit}", value)
             for bit, value in zip(range(2, -1, -1), code_bits(codes["ctle"], 3))]
    nets += [(f"dfe_tap{bit}", value)
             for bit, value in zip(range(6, -1, -1), tap_bits(codes["tap"]))]
    nets += [(f"dlev{bit}", value)
             for bit, value in zip(range(6, -1, -1), code_bits(codes["level"], 7))]
    trims = codes.get("trims", {})
    for slicer in SLICERS:
        nets += [(f"trim_{slicer}{bit}", value)
                 for bit, value in zip(range(5, -1, -1), trim_bits(trims.get(slicer, 0)))]
    nets.append(("cal", 0))
    nets.append(("gain_low", codes.get("gain_low", 0)))
    return "\n".join(f"v_{net} {net} 0 {'{vdd}' if value else 0}" for net, value in nets)


LANE_PORTS = (
    "pad_p pad_n ck_p ck_n rst ibias_in cal gain_low ctle_code2 ctle_code1 ctle_code0 "
    + " ".join(f"dfe_tap{bit}" for bit in range(6, -1, -1)) + " "
    + " ".join(f"dlev{bit}" for bit in range(6, -1, -1)) + " "
    + " ".join(f"trim_{slicer}{bit}" for slicer in ("d_even", "d_odd", "e_even", "e_odd")
               for bit in range(5, -1, -1)) + " "
    + " ".join(f"rx_data{bit}" for bit in range(7, -1, -1)) + " "
    + " ".join(f"rx_err{bit}" for bit in range(7, -1, -1)) + " clk100 vdd 0"
)

PROBES = {
    "pad_p": "v(pad_p)", "pad_n": "v(pad_n)", "rx_p": "v(rx_p)", "rx_n": "v(rx_n)",
    "sum_even_p": "v(xlane.xafe.sum_even_p)", "sum_even_n": "v(xlane.xafe.sum_even_n)",
    "sum_odd_p": "v(xlane.xafe.sum_odd_p)", "sum_odd_n": "v(xlane.xafe.sum_odd_n)",
    "clk_even": "v(xlane.clk_even)", "clk_odd": "v(xlane.clk_odd)", "clk200": "v(xlane.clk200)",
    "data_even": "v(xlane.data_even)", "data_odd": "v(xlane.data_odd)",
    "supply": "i(v_vdd_lane)", "clk100": "v(clk100)",
    **{f"rx_data{bit}": f"v(rx_data{bit})" for bit in range(8)},
}


def bench_deck(title, includes, vdd, levels, start, clock_delay, codes, stop, raw_name, channel,
               arrival=None, setting=DEFAULT_INTEGRATION):
    """The lane deck. With an arrival, the deck first runs CLOCK_RUN with the bench clock at 0,
    finds the buffer delay and moves the bench clock to sampling_delay(arrival, delay)."""
    includes_text = "\n".join(f".include {path}" for path in includes)
    probes = " ".join(PROBES.values())
    loads = "\n".join(f"c_logic_{net} {net} 0 5f"
                      for net in [f"rx_data{bit}" for bit in range(8)]
                      + [f"rx_err{bit}" for bit in range(8)] + ["clk100"])
    return f"""{title}
{includes_text}

v_vdd_lane vdd 0 {{vdd}}
i_bias vdd ibias_in 100u

* transmitter
v_tx_p tx_source_p 0 PWL({transmitter_pwl(levels, start, +1)})
v_tx_n tx_source_n 0 PWL({transmitter_pwl(levels, start, -1)})
r_tx_p tx_source_p tx_p 50
r_tx_n tx_source_n tx_n 50
c_tx_pad_p tx_p 0 200f
c_tx_pad_n tx_n 0 200f
xchannel tx_p tx_n rx_p rx_n {channel}
c_couple_p rx_p pad_p 100n
c_couple_n rx_n pad_n 100n

* clocks and reset
v_ck_p ck_source_p 0 PULSE(0 {{vdd}} {clock_delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {UI - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e})
v_ck_n ck_source_n 0 PULSE({{vdd}} 0 {clock_delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {UI - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e})
r_ck_p ck_source_p ck_p 50
r_ck_n ck_source_n ck_n 50
v_rst rst_source 0 PWL(0 {{vdd}} {RESET_END:.3e} {{vdd}} {RESET_END + 100e-12:.3e} 0)
r_rst rst_source rst 50

* codes
{code_sources(codes)}

{_wrap('xlane ' + LANE_PORTS + ' rx_lane')}

* logic input estimates
{loads}

* device bypass would be faster, but it finds a false operating point at the cold corners
{setting.options()}
.control
set num_threads=1
set filetype=binary
{clock_search(vdd, arrival, setting) if arrival is not None else ""}save {probes}
{setting.tran(stop)}
write {raw_name} {probes}
quit 0
.endc
.end
"""


# netlists

subckt_blocks = ngspice.subckt_blocks


def write_standins(path, cells):
    blocks = subckt_blocks(STANDINS.read_text())
    chosen = [blocks[name] for name in blocks if name.startswith("standin_")]
    chosen += [blocks[cell] for cell in cells]
    path.write_text("* stand-ins copied by makeflat.lane from lane/standins.spice\n"
                    + "\n".join(chosen))


def prepare_netlists(run_dir, signoff, forced, allow_standins, corner):
    """Header and cell includes for the decks, and the cells that run as stand-ins."""
    run_dir = Path(run_dir).resolve()
    try:
        includes, vdd, missing = ngspice.netlist_includes(run_dir, CELLS, corner, signoff)
    except ngspice.SimulationError as failure:
        raise LaneError(str(failure)) from None
    standins = [cell for cell in CELLS if cell in missing or cell in forced]
    if signoff:
        if standins and not allow_standins:
            raise LaneError("stand-ins refused in a signoff run (--allow-standins overrides): "
                            + " ".join(standins))
        if standins:
            header, netlist = includes
            kept = "\n".join(block for name, block in subckt_blocks(netlist.read_text()).items()
                             if name not in standins)
            netlist = run_dir / "cells_without_standins.spice"
            netlist.write_text(kept)
            includes = [header, netlist]
    else:
        includes = [path for path in includes if path.stem not in forced]
        if standins and not allow_standins:
            raise LaneError("stand-ins needed for " + " ".join(standins)
                            + " (--allow-standins permits them)")
    if standins:
        path = run_dir / "standins.spice"
        write_standins(path, standins)
        includes.append(path)
    includes += [ROOT / "lane" / "rx_afe.spice", ROOT / "lane" / "rx_lane.spice"]
    return includes, vdd, standins


# simulation

def run_ngspice(run_dir, deck_name, deck_text, raw_name):
    try:
        raws, cpu = ngspice.run(run_dir, deck_name, deck_text, [raw_name])
        waves = raws[raw_name]
        vectors = ngspice.pick(waves, PROBES, Path(run_dir) / raw_name)
    except ngspice.SimulationError as failure:
        raise LaneError(str(failure)) from None
    vectors["time"] = waves["time"]
    return vectors, cpu


def buffer_delay(time, clock, vdd, clock_delay):
    """Delay from the bench clock's ideal midpoint to the even clock at the slicers, the median
    over the first three rising edges after 2 ns."""
    edges = eye.crossings(time, clock, vdd / 2)
    edges = edges[edges > 2e-9][:3]
    if len(edges) < 3:
        raise LaneError("the even clock does not toggle")
    source = clock_delay + CLOCK_EDGE / 2
    return float(np.median((edges - source) % CLOCK_PERIOD))


def clock_search(vdd, arrival, setting=DEFAULT_INTEGRATION):
    """Control lines that set the bench clock from a first run, as buffer_delay and
    sampling_delay do, in the same ngspice run as the lane, so the netlist is expanded once."""
    pulse = f"{CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {UI - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e}"
    lines = ["save v(xlane.clk_even)", setting.tran(CLOCK_RUN),
             "write clock.raw v(xlane.clk_even)", "let offsets = vector(3)"]
    for index in range(3):
        lines += [f"meas tran clock_edge{index} when v(xlane.clk_even)={vdd / 2:.6g} "
                  f"rise={index + 1} td=2e-9",
                  f"let offsets[{index}] = clock_edge{index} - {CLOCK_EDGE / 2:.6e}"]
    lines += [f"let offsets = offsets - floor(offsets / {CLOCK_PERIOD:.6e}) * {CLOCK_PERIOD:.6e}",
              "let delay = offsets[0] + offsets[1] + offsets[2] - vecmax(offsets) - vecmin(offsets)",
              f"let clock_delay = {HOLD + arrival - CLOCK_EDGE / 2:.9e} - delay",
              f"let clock_delay = clock_delay - floor(clock_delay / {CLOCK_PERIOD:.6e}) * {CLOCK_PERIOD:.6e}",
              "let clock_delay_ps = clock_delay * 1e12",
              'echo "clock_delay_ps = $&clock_delay_ps"',
              f"alter @v_ck_p[pulse] = [ 0 {vdd:.6g} $&clock_delay {pulse} ]",
              f"alter @v_ck_n[pulse] = [ {vdd:.6g} 0 $&clock_delay {pulse} ]"]
    return "\n".join(lines) + "\n"


def pulse_run(run_dir, includes, vdd, ctle_code, channel, setting=DEFAULT_INTEGRATION):
    codes = {"ctle": ctle_code, "tap": 0, "level": 0}
    deck = bench_deck("* makeflat lane pulse response", includes, vdd, [1, 0], PULSE_START, 0.0,
                      codes, PULSE_START + PULSE_WINDOW, "pulse.raw", channel, setting=setting)
    waves, cpu = run_ngspice(run_dir, "pulse.sp", deck, "pulse.raw")
    time = waves["time"]
    summed = waves["sum_even_p"] - waves["sum_even_n"]

    # the reference is averaged over two whole clock periods before the launch, so the
    # offset and the slicers' kickback drop out
    before = (time >= PULSE_START - 2 * CLOCK_PERIOD) & (time < PULSE_START)
    reference = np.trapezoid(summed[before], time[before]) / (time[before][-1] - time[before][0])
    grid = np.arange(PULSE_START - UI, time[-1], 2e-12)
    response = np.interp(grid, time, summed) - reference
    delay = buffer_delay(time, waves["clk_even"], vdd, 0.0)
    return grid, response, delay, cpu


def lane_run(run_dir, includes, vdd, codes, clock_delay, bit_count, arrival, channel,
             setting=DEFAULT_INTEGRATION):
    """The lane on PRBS7. With clock_delay None the deck sets its own bench clock from a first run,
    and the delay it applied is checked against buffer_delay and sampling_delay on that run."""
    words = -(-bit_count // 8)
    stop = HOLD + arrival + (LATENCY_WORDS + words + 1) * WORD_PERIOD
    sent_count = int((stop - HOLD) / UI) + 2
    sent = prbs.prbs7(sent_count)
    levels = [1 if bit else -1 for bit in sent]
    search = clock_delay is None
    deck = bench_deck("* makeflat lane prbs7", includes, vdd, levels, HOLD,
                      0.0 if search else clock_delay, codes, stop, "lane.raw", channel,
                      arrival if search else None, setting)
    raw_names = ["lane.raw", "clock.raw"] if search else ["lane.raw"]
    try:
        raws, cpu = ngspice.run(run_dir, "lane.sp", deck, raw_names)
        waves = ngspice.pick(raws["lane.raw"], PROBES, Path(run_dir) / "lane.raw")
    except ngspice.SimulationError as failure:
        raise LaneError(str(failure)) from None
    waves["time"] = raws["lane.raw"]["time"]
    delay = None
    if search:
        clock = raws["clock.raw"]
        try:
            even = ngspice.pick(clock, {"clk_even": "v(xlane.clk_even)"}, Path(run_dir) / "clock.raw")
        except ngspice.SimulationError as failure:
            raise LaneError(str(failure)) from None
        delay = buffer_delay(clock["time"], even["clk_even"], vdd, 0.0)
        clock_delay = sampling_delay(arrival, delay)
        applied = applied_clock_delay(Path(run_dir) / "lane.log")
        difference = (applied - clock_delay + CLOCK_PERIOD / 2) % CLOCK_PERIOD - CLOCK_PERIOD / 2
        if abs(difference) > CLOCK_TOLERANCE:
            raise LaneError(f"the deck moved its bench clock to {applied * 1e12:.3f} ps where its "
                            f"clock run gives {clock_delay * 1e12:.3f} ps")
    return waves, sent, cpu, stop, clock_delay, delay


def applied_clock_delay(log):
    """The bench clock delay that the deck printed before its lane run, in seconds."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    values = re.findall(r"^clock_delay_ps = (\S+)$", text, re.M)
    if len(values) != 1:
        raise LaneError(f"{log}: {len(values)} clock_delay_ps lines, one expected")
    try:
        return float(values[0]) * 1e-12
    except ValueError:
        raise LaneError(f"{log}: garbled clock_delay_ps '{values[0]}'") from None


def analyse(waves, sent, vdd, bit_count, arrival):
    time = waves["time"]

    # window
    word_instants = eye.crossings(time, waves["clk200"], vdd / 2, rising=False)
    words = -(-bit_count // 8)
    candidates = word_instants[word_instants >= HOLD + arrival + LATENCY_WORDS * WORD_PERIOD]
    levels = 2 * np.asarray(sent, dtype=float) - 1
    baselines = pad_baseline(time, waves["pad_p"] - waves["pad_n"], levels, HOLD, candidates)
    window, baseline = compare_window(candidates, baselines, words)
    opening, closing = window[0], window[-1]

    # compare
    lines = [waves[f"rx_data{bit}"] for bit in range(8)]
    received = decode_words(time, lines, window, vdd / 2)
    result = compare(received, sent)

    # eye at the sampling instants
    halves = []
    for half in ("even", "odd"):
        edges = eye.crossings(time, waves[f"clk_{half}"], vdd / 2)
        edges = edges[(edges >= opening - WORD_PERIOD) & (edges <= closing)]
        summed = waves[f"sum_{half}_p"] - waves[f"sum_{half}_n"]
        values = eye.sample(time, summed, edges)
        decisions = (eye.sample(time, waves[f"data_{half}"], edges + DECISION_DELAY)
                     > vdd / 2).astype(np.int8)
        offset = align_half(decisions, sent)
        labels = sent[offset + 2 * np.arange(len(edges))]
        halves.append((values, labels, edges, summed, offset))
    worst, each = eye.worst_eye([half[:2] for half in halves])

    # supply and summer swing
    inside = (time >= opening) & (time <= closing)
    swing = max(float(np.max(np.abs(summed[inside]))) for _, _, _, summed, _ in halves)
    span = time[inside][-1] - time[inside][0]
    current = -np.trapezoid(waves["supply"][inside], time[inside]) / span
    energy = current * vdd / RATE

    return {
        "errors": result["errors"], "bits": result["bits"], "inverted": result["inverted"],
        "offset": result["offset"], "eye": worst, "eye_halves": each,
        "baseline": baseline, "swing": swing, "energy": energy,
        "current": current, "opening": opening, "closing": closing, "halves": halves,
    }


def model_wave_run(image, folder, params_path, codes, channel_plusargs):
    """The model's summer outputs at 16 points a UI on PRBS7 with the trained codes held."""
    trims = codes["trims"]
    magnitude = lambda value, width: (1 << (width - 1) if value < 0 else 0) | abs(value)
    plusargs = [f"+rnm_params={params_path}", *channel_plusargs, "+rnm_mode=waveform",
                "+rnm_wave=model_wave.txt", "+rnm_samples=model_samples.txt",
                f"+limit={MODEL_CYCLES}", "+mode=forced", "+run_to_limit",
                f"+reg_08={codes['ctle']}", f"+reg_09={magnitude(codes['tap'], 7)}",
                f"+reg_0a={codes['level']}", f"+reg_0e={codes['gain_low'] << 8}",
                f"+reg_0b={magnitude(trims['d_even'], 6) | magnitude(trims['d_odd'], 6) << 8}",
                f"+reg_0c={magnitude(trims['e_even'], 6) | magnitude(trims['e_odd'], 6) << 8}"]
    train.run(image, folder, plusargs, "model_wave")
    wave = np.loadtxt(folder / "model_wave.txt", ndmin=2)
    samples = np.loadtxt(folder / "model_samples.txt", ndmin=2)
    if wave.shape[1] != 3 or samples.shape[1] != 5 or len(samples) < 2 * MODEL_FIRST_BIT:
        raise LaneError("the model's waveform run wrote short or garbled files")
    return wave, samples


def model_eye(wave, samples, halves, lane_delays):
    """Inner eye of the model at the lane's own sampling instants, bit for bit.

    Each lane sample of sent bit j taken lane_delay after its launch is matched with the model's
    bit of the same PRBS7 phase, read lane_delay after that bit's start plus the model's
    pipeline, on the summer of the same half.
    """
    bits = samples[:, 0].astype(int)
    decisions = samples[:, 3].astype(np.int8)
    settled = bits >= MODEL_FIRST_BIT
    # against a whole period more than the window, so that every phase has an offset, whatever
    # the length of the lane's own run; the stream repeats every 127 bits, as sent does
    period = 127
    offset, inverted, errors = prbs.align(decisions[settled][:254], prbs.prbs7(254 + period))
    if inverted or errors:
        raise LaneError(f"the model's own decisions differ from PRBS7 in {errors} bits")
    # model bit k carries sent[k - shift], modulo the period
    shift = int(bits[settled][0]) - offset
    sample_period = UI / MODEL_SAMPLES_PER_UI
    last = int(bits.max()) - 8
    eyes = []
    for (_, labels, edges, _, first), lane_delay in zip(halves, lane_delays):
        values = []
        for index, _ in enumerate(edges):
            lane_bit = first + 2 * index
            model_bit = lane_bit + shift
            while model_bit < MODEL_FIRST_BIT:
                model_bit += period
            if model_bit > last:
                raise LaneError("the model's waveform run is too short for the lane's window")
            moment = model_bit * UI + lane_delay[index] + MODEL_PIPELINE * sample_period
            column = 1 if model_bit % 2 == 0 else 2
            values.append(float(np.interp(moment, wave[:, 0], wave[:, column])))
        eyes.append(eye.inner_eye(values, labels))
    return min(eyes), eyes


def replay_start(opening):
    """First instant of the replay's words, for a compare window opening at a word instant.

    A word written on a falling clk100 edge holds the bytes of the two edges before it, and these
    edges fall within a few hundred ps of the word instants. Starting halfway between two instants
    makes the first word's older byte the window's first byte (its second where clk100 rises at
    the opening), never one before the window, whether clk100 leads or lags.
    """
    return opening + 1.5 * WORD_PERIOD


def replay_run(run_dir, waves, sent, vdd, opening, label, case=None):
    """The lane's rx_data lines and clk100 from the compare window on, through the real logic."""
    time = waves["time"]
    lines = [waves[f"rx_data{bit}"] for bit in range(8)]
    keep = time >= opening - REPLAY_LEAD
    replay_path = run_dir / "replay_lines.txt"
    replay.write_lines(replay_path, *decimated_lines(time[keep], waves["clk100"][keep],
                                                     [line[keep] for line in lines], vdd))
    start = replay_start(opening)
    body = replay_path.read_text()
    replay_path.write_text(
        f"# generated by makeflat.lane at {label}: rx_data and clk100 of the transistor lane, "
        f"at the changes only\n# start_s = {start:.6e}\n" + body)
    replayed = replay.replay(replay_path, sent, run_dir / "replay", vdd=vdd, start=start)
    if case is not None:
        case.write_text(replay_path.read_text())
    return replayed


def decimated_lines(time, clk100, lines, vdd):
    """Only the time points on either side of a change of any digitised line."""
    signals = np.vstack([clk100, *lines]) > vdd / 2
    changes = np.flatnonzero(np.any(signals[:, 1:] != signals[:, :-1], axis=0))
    keep = np.unique(np.concatenate([[0, len(time) - 1], changes, changes + 1]))
    return time[keep], clk100[keep], [line[keep] for line in lines]


def plot_eye(path, time, halves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-UI, UI, 201)
    for (values, labels, edges, summed, _), colour, name in zip(halves, ("tab:blue", "tab:orange"),
                                                               ("even", "odd")):
        traces = np.interp(edges[:, None] + offsets[None, :], time, summed) * 1e3
        axes.plot(offsets * 1e12, traces.T, color=colour, linewidth=0.4, alpha=0.35)
        axes.plot([], [], color=colour, label=f"{name} summer")
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the sampling edge (ps)")
    axes.set_ylabel("summer output, differential (mV)")
    axes.set_title(title)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# settings and reuse

def integration_from(options):
    return Integration(options.method, options.maxstep_ps * 1e-12, options.reltol,
                       options.abstol, options.vntol).check()


def reused_training(folder, corner, channel):
    """Deck includes, supply, parameters, training result and model plusargs of an earlier lane
    run at the same corner and channel.

    The includes are those of the earlier lane deck, so the transistors are the netlists that
    were characterised, whether that run was under signoff or not.
    """
    folder = Path(folder).resolve()
    model_dir = folder / "model"
    params_path = model_dir / "characterise" / f"params_{corner}.txt"
    if not params_path.is_file():
        raise LaneError(f"{folder} holds no characterisation at {corner}")
    deck = folder / "lane.sp"
    if not deck.is_file():
        raise LaneError(f"{folder} holds no lane deck, so its netlists are unknown")
    includes = [Path(line.split(None, 1)[1].strip())
                for line in deck.read_text().splitlines() if line.startswith(".include ")]
    if channel not in includes:
        raise LaneError(f"{folder} ran on another channel than {channel}")
    absent = [str(path) for path in includes if not path.is_file()]
    if absent:
        raise LaneError(f"{folder}: the lane deck's includes are gone: {' '.join(absent)}")
    vdd = header_supply(includes[0], corner)

    member = family_member(channel)
    name = member if member is not None else characterise.USER
    result_path = model_dir / f"train_{name}_result.txt"
    if not result_path.is_file():
        raise LaneError(f"{folder} holds no training on {name}")
    params = characterise.read_params(params_path)
    trained = train.parse_result(result_path)
    trained["cursors"] = model_bench.read_cursors(model_dir / f"cursors_{name}.txt")
    if member is not None:
        plusargs = [f"+rnm_channel=pulse_{member}"]
    else:
        pulse = characterise.user_pulse_path(params_path.parent, corner)
        if not pulse.is_file():
            raise LaneError(f"{folder} holds no user pulse at {corner}")
        plusargs = [f"+rnm_pulse={pulse}"]
    return includes, vdd, params_path, params, trained, plusargs


def header_supply(header, corner):
    """The supply that a deck header sets, checked against the corner's."""
    text = Path(header).read_text(errors="replace")
    values = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if len(values) != 1:
        raise LaneError(f"{header}: {len(values)} vdd parameters, one expected")
    try:
        vdd = float(values[0])
    except ValueError:
        raise LaneError(f"{header}: garbled vdd '{values[0]}'") from None
    if abs(vdd - CORNERS[corner][1]) > 1e-9:
        raise LaneError(f"{header} sets vdd {vdd:g}, {corner} has {CORNERS[corner][1]:g}")
    return vdd


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.lane", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, help="run folder (SIGNOFF_DIR under signoff)")
    parser.add_argument("--channel", type=Path, default=ROOT / "channel" / "chan_14db.spice",
                        help="channel netlist; the model trains on a family member's own pulse "
                        "and on any other netlist as a user channel")
    parser.add_argument("--bits", type=int, default=256,
                        help="bits to compare, whole words of at least two PRBS7 periods")
    parser.add_argument("--method", choices=METHODS, default=DEFAULT_INTEGRATION.method,
                        help="integration method of every run in the deck (gear at order 2)")
    parser.add_argument("--maxstep-ps", type=float, default=DEFAULT_INTEGRATION.max_step * 1e12,
                        help="maximum time step")
    parser.add_argument("--reltol", type=float, default=DEFAULT_INTEGRATION.reltol)
    parser.add_argument("--abstol", type=float, default=DEFAULT_INTEGRATION.abstol,
                        help="current tolerance in A")
    parser.add_argument("--vntol", type=float, default=DEFAULT_INTEGRATION.vntol,
                        help="voltage tolerance in V")
    parser.add_argument("--trained-from", type=Path, metavar="RUN_FOLDER",
                        help="convergence runs outside signoff: the characterisation, trained codes "
                        "and netlists of an earlier lane run at the same corner and channel")
    parser.add_argument("--ctle-code", type=int,
                        help="with --pulse-codes, the CTLE code (default: the budget's choice with --codes, "
                        f"else {DEFAULT_CTLE_CODE})")
    parser.add_argument("--codes", type=Path, help="CTLE code table (code, fz, boost) for the budget")
    parser.add_argument("--tap", type=int, help="signed DFE tap code (default: from the pulse)")
    parser.add_argument("--level", type=int, help="error level code (default: from the pulse)")
    parser.add_argument("--phase-ps", type=float, help="bench clock delay (default: pulse peak)")
    parser.add_argument("--pulse-codes", action="store_true",
                        help="design aid outside signoff: codes from a transistor pulse run in "
                        "place of training on the model")
    parser.add_argument("--tap-lsb-mv", type=float, default=3.5)
    parser.add_argument("--level-lsb-mv", type=float, default=6.0)
    parser.add_argument("--replay-case", type=Path,
                        help="also write the replay lines to this file (the logic bench's case)")
    parser.add_argument("--standin", action="append", default=[], choices=CELLS,
                        help="run this block as its stand-in even when its netlist exists")
    parser.add_argument("--allow-standins", action="store_true",
                        help="permit stand-ins for blocks without a netlist under signoff")
    parser.add_argument("--plot", type=Path,
                        help="eye plot of the summer outputs (default: eye.png in the run folder)")
    options = parser.parse_args(argv)

    signoff = "SIGNOFF_DIR" in os.environ
    try:
        return _run(options, signoff)
    except (LaneError, spiceio.RawFileError, ngspice.SimulationError, train.TrainError,
            replay.ReplayError, model_bench.ModelBenchError, characterise.CharacterisationError,
            KeyError, ValueError, OSError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1


def _run(options, signoff):
    if options.bits < 254:
        raise LaneError("the compare needs two PRBS7 periods (254 bits) at least")
    setting = integration_from(options)
    if options.trained_from is not None:
        if signoff:
            raise LaneError("--trained-from reuses an earlier run's training and is refused "
                            "under signoff")
        if options.pulse_codes:
            raise LaneError("--trained-from and --pulse-codes exclude each other")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if signoff else options.out
    if run_dir is None:
        run_dir = ROOT / "build" / "lane" / options.corner
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    print(f"integration: {setting.label()}")

    channel = options.channel.resolve()
    if not channel.is_file():
        if signoff or options.trained_from is not None:
            raise LaneError(f"no channel netlist {channel}")
        print(f"note: {channel} is missing, the placeholder ladder stands in", file=sys.stderr)
        channel = PLACEHOLDER_CHANNEL
    channel_name = characterise.channel_subckt(channel)
    corner = os.environ["SIGNOFF_CORNER"] if signoff else options.corner

    if options.trained_from is not None:
        includes, vdd, params_path, params, trained, channel_plusargs = reused_training(
            options.trained_from, corner, channel)
        block_figures = None
        standins = [path.name for path in includes if path.name == "standins.spice"]
        print(f"trained from: {options.trained_from.resolve()}")
    else:
        includes, vdd, standins = prepare_netlists(run_dir, signoff, set(options.standin),
                                                   options.allow_standins or (not signoff),
                                                   options.corner)
        includes.append(channel)
    print("stand-ins: " + (" ".join(standins) if standins else "none"))

    if options.pulse_codes:
        if signoff:
            raise LaneError("pulse-response codes are a design aid and are refused under signoff")
        return _run_on_pulse_codes(options, run_dir, includes, vdd, channel, channel_name, setting)

    # training on the model at this corner, over the same channel
    model_dir = run_dir / "model"
    if options.trained_from is None:
        params_path, params, block_figures, trained, channel_plusargs = train_on_channel(
            model_dir, corner, signoff, channel)
    print(f"model channel: {' '.join(channel_plusargs)}")
    if not trained["trained"]:
        raise LaneError(f"training on the model failed (cause {trained['fail_cause']}), "
                        "so there are no trained codes")
    codes = {"ctle": trained["ctle_code"], "gain_low": trained["gain_low"],
             "tap": trained["dfe_tap"], "level": trained["dlev"],
             "trims": {slicer: trained[f"trim_{slicer}"] for slicer in SLICERS}}
    peak_delay, _ = trained["cursors"][codes["ctle"]]
    arrival = peak_delay - MODEL_PIPELINE * UI / MODEL_SAMPLES_PER_UI

    # transistor lane, with the sampling phase found in the same run
    waves, sent, lane_cpu, stop, clock_delay, delay = lane_run(
        run_dir, includes, vdd, codes, None, options.bits, arrival, channel_name, setting)
    result = analyse(waves, sent, vdd, options.bits, arrival)
    plot_eye(options.plot or run_dir / "eye.png", waves["time"], result["halves"],
             f"summer output at {options.corner}, {result['bits']} bits, trained codes")

    # model eye on the same bits and instants
    lane_delays = [edges - (HOLD + (first + 2 * np.arange(len(edges))) * UI)
                   for _, _, edges, _, first in result["halves"]]
    image = train.compile_bench(model_dir / "wave")
    wave, samples = model_wave_run(image, model_dir / "wave", params_path, codes, channel_plusargs)
    model_worst, model_halves = model_eye(wave, samples, result["halves"], lane_delays)
    model_error = abs(model_worst - result["eye"]) / result["eye"] * 100 if result["eye"] > 0 else 100.0

    # replay of the lines through the logic
    replayed = replay_run(run_dir, waves, sent, vdd, result["opening"],
                          f"{options.corner} on trained codes", options.replay_case)

    figures = {
        "ctle_code": codes["ctle"], "gain_low": codes["gain_low"], "dfe_tap": codes["tap"],
        "dlev": codes["level"], **{f"trim_{slicer}": codes["trims"][slicer] for slicer in SLICERS},
        "model_h0_mv": trained["cursors"][codes["ctle"]][1][1] * 1e3,
        "model_h1_mv": trained["cursors"][codes["ctle"]][1][2] * 1e3,
        "arrival_ps": arrival * 1e12,
        "clock_delay_ps": clock_delay * 1e12, "buffer_delay_ps": delay * 1e12,
        "sampling_delay_ps": float(np.median(np.concatenate(lane_delays))) * 1e12,
        "errors": result["errors"], "bits": result["bits"],
        "eye_mv": result["eye"] * 1e3,
        "eye_even_mv": result["eye_halves"][0] * 1e3, "eye_odd_mv": result["eye_halves"][1] * 1e3,
        "model_eye_mv": model_worst * 1e3,
        "model_eye_even_mv": model_halves[0] * 1e3, "model_eye_odd_mv": model_halves[1] * 1e3,
        "model_eye_error_pct": model_error, "summer_swing_mv": result["swing"] * 1e3,
        "replay_errors": replayed["errors"], "replay_bits": replayed["bits"],
        "energy_pj_per_bit": result["energy"] * 1e12,
        "supply_ma": result["current"] * 1e3,
        "baseline_mv": result["baseline"] * 1e3,
        **(block_gains(params, block_figures, codes["ctle"], codes["gain_low"])
           if block_figures is not None else {}),
        "cpu_s_per_bit": lane_cpu / (stop / UI),
        "lane_cpu_s": lane_cpu,
        "cpu_s": lane_cpu + (block_figures.get("cpu_s", 0.0) + trained["cpu_s"]
                             if block_figures is not None else 0.0),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if result["inverted"]:
        print("lane bench failed: the received stream is inverted", file=sys.stderr)
        return 1
    return 0


def block_gains(params, block_figures, code, gain_low=0):
    """Each block's DC and 800 MHz gain, from the transistors beside the model's."""
    a0, fz, fp1, fp2 = params["ctle"][code]
    at = 1j * 800e6
    ctle_model = abs(a0 * (1 + at / fz) / ((1 + at / fp1) * (1 + at / fp2)))
    stage = "gain_low" if gain_low else "gain"
    gain_a0, gain_pole, _ = params[stage]
    summer_a0, summer_pole, _ = params["summer"]
    db = lambda value: 20 * np.log10(abs(value))
    return {
        "ctle_dc_db": block_figures[f"ctle_a0_db_code{code}"],
        "ctle_800mhz_db": block_figures[f"ctle_a0_db_code{code}"]
        + block_figures[f"ctle_boost_db_code{code}"],
        "model_ctle_dc_db": db(a0), "model_ctle_800mhz_db": db(ctle_model),
        "gain_dc_db": block_figures[f"{stage}_db"],
        "model_gain_dc_db": db(gain_a0), "model_gain_800mhz_db": db(gain_a0 / (1 + at / gain_pole)),
        "summer_dc_db": block_figures["summer_db"],
        "model_summer_dc_db": db(summer_a0),
        "model_summer_800mhz_db": db(summer_a0 / (1 + at / summer_pole)),
    }


def _run_on_pulse_codes(options, run_dir, includes, vdd, channel, channel_name, setting):
    ctle_code = options.ctle_code
    if ctle_code is None and options.codes is not None:
        ctle_code = ctle_code_from_budget(channel, options.codes)
    if ctle_code is None:
        ctle_code = DEFAULT_CTLE_CODE
        print(f"note: no CTLE code table, code {ctle_code} is assumed", file=sys.stderr)

    grid, response, delay, pulse_cpu = pulse_run(run_dir, includes, vdd, ctle_code, channel_name,
                                                 setting)
    np.savetxt(run_dir / "pulse.txt", np.column_stack([grid, response]),
               header="time response_at_summer")
    found = codes_from_pulse(grid, response, PULSE_START, options.tap_lsb_mv * 1e-3,
                             options.level_lsb_mv * 1e-3)
    codes = {
        "ctle": ctle_code,
        "tap": found["tap"] if options.tap is None else options.tap,
        "level": found["level"] if options.level is None else options.level,
    }
    if options.phase_ps is None:
        clock_delay = sampling_delay(found["delay"], delay)
    else:
        clock_delay = options.phase_ps * 1e-12

    waves, sent, lane_cpu, stop, _, _ = lane_run(run_dir, includes, vdd, codes, clock_delay,
                                                 options.bits, found["delay"], channel_name,
                                                 setting)
    result = analyse(waves, sent, vdd, options.bits, found["delay"])
    plot_eye(options.plot or run_dir / "eye.png", waves["time"], result["halves"],
             f"summer output at {options.corner}, {result['bits']} bits, pulse-response codes")
    replayed = replay_run(run_dir, waves, sent, vdd, result["opening"],
                          f"{options.corner} on pulse-response codes", options.replay_case)

    figures = {
        "ctle_code": ctle_code, "dfe_tap": codes["tap"], "dlev": codes["level"],
        "pulse_h0_mv": found["h0"] * 1e3, "pulse_h1_mv": found["h1"] * 1e3,
        "clock_delay_ps": clock_delay * 1e12, "buffer_delay_ps": delay * 1e12,
        "errors": result["errors"], "bits": result["bits"], "eye_mv": result["eye"] * 1e3,
        "summer_swing_mv": result["swing"] * 1e3,
        "replay_errors": replayed["errors"], "replay_bits": replayed["bits"],
        "energy_pj_per_bit": result["energy"] * 1e12, "baseline_mv": result["baseline"] * 1e3,
        "cpu_s_per_bit": lane_cpu / (stop / UI), "cpu_s": lane_cpu + pulse_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if result["inverted"] else 0


if __name__ == "__main__":
    sys.exit(main())
