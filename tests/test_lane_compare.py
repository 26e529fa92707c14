import numpy as np
import pytest

from makeflat import lane, prbs

UI = lane.UI
WORD = lane.WORD_PERIOD


def demux_lines(bits, vdd=1.8):
    """rx_data[0..7] waveforms holding one word each WORD, sampled mid-word."""
    words = np.asarray(bits).reshape(-1, 8)
    time = np.arange(len(words) * 64) * WORD / 64
    lines = [np.repeat(words[:, line], 64) * vdd for line in range(8)]
    instants = (np.arange(len(words)) + 0.5) * WORD
    return time, lines, instants


def received(sent, start, count):
    time, lines, instants = demux_lines(sent[start:start + count])
    return lane.decode_words(time, lines, instants, 0.9)


def test_clean_stream_at_an_offset():
    sent = prbs.prbs7(500)
    result = lane.compare(received(sent, 21, 304), sent)
    assert result == {"offset": 21, "inverted": False, "errors": 0, "bits": 304}


def test_one_error_at_a_known_place():
    sent = prbs.prbs7(500)
    stream = received(sent, 40, 304)
    stream[100] ^= 1
    result = lane.compare(stream, sent)
    assert (result["offset"], result["errors"]) == (40, 1)
    assert np.flatnonzero(stream != sent[40:40 + 304]).tolist() == [100]


def test_inverted_stream_is_a_failure():
    sent = prbs.prbs7(500)
    result = lane.compare(1 - received(sent, 3, 304), sent)
    assert result["inverted"]
    assert result["errors"] == 304


def test_even_and_odd_lines_swapped_fail():
    sent = prbs.prbs7(500)
    time, lines, instants = demux_lines(sent[8:8 + 304])
    swapped = [lines[line ^ 1] for line in range(8)]
    result = lane.compare(lane.decode_words(time, swapped, instants, 0.9), sent)
    assert result["errors"] > 50


def test_word_map_order():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0])
    time, lines, instants = demux_lines(bits)
    assert lane.decode_words(time, lines, instants, 0.9).tolist() == bits.tolist()


def test_half_alignment():
    sent = prbs.prbs7(600)
    odd_decisions = sent[51:51 + 2 * 150:2]
    assert lane.align_half(odd_decisions, sent) % 127 == 51


def pulse(h0, h1, h2, peak_delay):
    time = np.arange(0, 12e-9, 2e-12)
    cursors = {peak_delay: h0, peak_delay + UI: h1, peak_delay + 2 * UI: h2}
    response = np.zeros_like(time)
    for centre, height in cursors.items():
        response += height * np.maximum(0, 1 - np.abs(time - centre) / UI)
    return time, response


def test_codes_from_a_known_pulse():
    time, response = pulse(0.300, 0.064, 0.010, 5.2e-9)
    found = lane.codes_from_pulse(time, response, 1e-9, 3.2e-3, 3.9e-3)
    assert found["delay"] == pytest.approx(4.2e-9, abs=3e-12)
    assert found["h0"] == pytest.approx(0.300, abs=1e-3)
    assert found["h1"] == pytest.approx(0.064, abs=1e-3)
    assert (found["tap"], found["level"]) == (20, 77)


def test_negative_post_cursor_gives_a_negative_tap():
    time, response = pulse(0.200, -0.032, 0.0, 3e-9)
    found = lane.codes_from_pulse(time, response, 0.0, 3.2e-3, 3.9e-3)
    assert found["tap"] == -10
    assert lane.tap_bits(found["tap"]) == [1, 0, 0, 1, 0, 1, 0]
    assert lane.tap_bits(10) == [0, 0, 0, 1, 0, 1, 0]


def test_pulse_without_main_cursor_fails():
    time, response = pulse(-0.1, 0.0, 0.0, 3e-9)
    with pytest.raises(lane.LaneError):
        lane.codes_from_pulse(time, response, 0.0, 3.2e-3, 3.9e-3)


def test_sampling_delay_lands_on_the_peak():
    delay = lane.sampling_delay(9.7e-9, 80e-12)
    edge = delay + lane.CLOCK_EDGE / 2 + 80e-12
    assert 0 <= delay < lane.CLOCK_PERIOD
    assert (edge - (lane.HOLD + 9.7e-9)) % lane.CLOCK_PERIOD == pytest.approx(0, abs=1e-15)


def test_standins_refused_under_signoff(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_pad pad_p pad_n VDD VSS\n.ends rx_pad\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(lane.LaneError, match="refused"):
        lane.prepare_netlists(tmp_path, True, set(), False, "tt")
    includes, _, standins = lane.prepare_netlists(tmp_path, True, set(), True, "tt")
    assert "rx_pad" not in standins and "ctle" in standins


def test_missing_code_table_fails(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.ctle_code_from_budget(tmp_path / "chan.spice", tmp_path / "codes.csv")


def pad_wave(baseline, bits=400, gain=0.45, flight=5e-9, tau=150e-12, step=2e-12):
    """Pad voltage of a PRBS7 through a delayed single pole, plus baseline(time)."""
    levels = 2.0 * prbs.prbs7(bits) - 1
    time = np.arange(0, lane.HOLD + (bits + 4) * UI, step)
    index = np.floor((time - lane.HOLD - flight) / UI).astype(int)
    source = np.where((index >= 0) & (index < bits), levels[np.clip(index, 0, bits - 1)], 0.0)
    weight = step / (tau + step)
    pad = np.zeros_like(time)
    for k in range(1, len(time)):
        pad[k] = pad[k - 1] + weight * (gain * source[k] - pad[k - 1])
    return time, pad + baseline(time), levels


# the pad alone counts, so a channel that holds a constant voltage across the coupling
# capacitors at the operating point (0.1 mV at the pad) opens the window at once
@pytest.mark.parametrize("offset", [3e-3, -3e-3, 0.1e-3])
def test_pad_baseline_known_offset(offset):
    time, pad, levels = pad_wave(lambda time: np.full_like(time, offset))
    instants = lane.HOLD + np.arange(60, 380, 8) * UI
    baselines = lane.pad_baseline(time, pad, levels, lane.HOLD, instants)
    assert baselines == pytest.approx(offset, abs=0.2e-3)
    window, worst = lane.compare_window(instants, baselines, 30)
    assert window[0] == instants[0]

    # the data's own mean over a window is larger than the limit, so a plain average fails
    plain = [np.mean(pad[(time > instant - 127 * UI) & (time <= instant)]) for instant in instants]
    assert np.max(np.abs(np.array(plain) - offset)) > 2e-3


def test_pad_baseline_that_never_settles_fails():
    time, pad, levels = pad_wave(lambda time: np.full_like(time, -12e-3))
    instants = lane.HOLD + np.arange(60, 380, 8) * UI
    baselines = lane.pad_baseline(time, pad, levels, lane.HOLD, instants)
    assert baselines == pytest.approx(-12e-3, abs=0.2e-3)
    with pytest.raises(lane.LaneError, match="never settles"):
        lane.compare_window(instants, baselines, 30)


def test_window_opens_when_the_baseline_settles():
    time, pad, levels = pad_wave(lambda time: 40e-3 * np.exp(-time / 40e-9))
    instants = lane.HOLD + np.arange(60, 380, 8) * UI
    baselines = lane.pad_baseline(time, pad, levels, lane.HOLD, instants)
    window, worst = lane.compare_window(instants, baselines, 20)
    opening = int(np.flatnonzero(instants == window[0])[0])
    assert abs(baselines[opening]) <= 5e-3 < abs(baselines[opening - 1])
    assert 2e-3 < worst <= 5e-3


@pytest.mark.parametrize("baselines", [[9e-3, 2e-3, -4e-3, 3e-3], [9e-3, 2e-3, 3e-3, -4e-3],
                                       [9e-3, 2e-3, 4e-3, -3e-3]])
def test_worst_baseline_in_the_window_in_either_order(baselines):
    window, worst = lane.compare_window(np.arange(4.0), baselines, 3)
    assert window.tolist() == [1.0, 2.0, 3.0]
    assert worst == pytest.approx(4e-3)


def test_pad_record_too_short_fails():
    time, pad, levels = pad_wave(lambda time: np.zeros_like(time), bits=120)
    with pytest.raises(lane.LaneError, match="needed for its baseline"):
        lane.pad_baseline(time, pad, levels, lane.HOLD, [lane.HOLD + 100 * UI])


def test_window_without_enough_words_fails():
    with pytest.raises(lane.LaneError, match="only 2 words"):
        lane.compare_window(np.arange(4.0), [9e-3, 9e-3, 1e-3, 1e-3], 3)


def test_family_member_only_for_the_project_channels(tmp_path):
    assert lane.family_member(lane.ROOT / "channel" / "chan_14db.spice") == "14db"
    copy = tmp_path / "chan_14db.spice"
    copy.write_text((lane.ROOT / "channel" / "chan_14db.spice").read_text())
    assert lane.family_member(copy) is None
    assert lane.family_member(lane.ROOT / "channel" / "chan_02db.spice") == "02db"
    assert lane.family_member(lane.ROOT / "channel" / "chan_07db.spice") is None


@pytest.mark.parametrize("gain_low, level", [(1, "{vdd}"), (0, "0")])
def test_gain_low_pin_follows_the_trained_setting(gain_low, level):
    sources = lane.code_sources({"ctle": 3, "gain_low": gain_low, "tap": -5, "level": 40}).splitlines()
    assert f"v_gain_low gain_low 0 {level}" in sources
    assert "v_ctle_code1 ctle_code1 0 {vdd}" in sources and "v_ctle_code2 ctle_code2 0 0" in sources


def test_gain_low_pin_sits_after_cal_and_defaults_to_high_gain():
    ports = lane.LANE_PORTS.split()
    assert ports[ports.index("cal") + 1] == "gain_low"
    assert ports.count("gain_low") == 1
    assert "v_gain_low gain_low 0 0" in lane.code_sources({"ctle": 0, "tap": 0, "level": 0})


def test_block_gains_follow_the_gain_setting():
    params = {"ctle": [[0.5, 1e9, 2e9, 4e9]], "gain": [2.0, 4e9, 0.7], "gain_low": [1.0, 4e9, 0.7],
              "summer": [1.0, 4e9, 0.7]}
    figures = {"ctle_a0_db_code0": -6.0, "ctle_boost_db_code0": 1.0, "gain_db": 6.1,
               "gain_low_db": 0.2, "summer_db": 0.1}
    high = lane.block_gains(params, figures, 0)
    low = lane.block_gains(params, figures, 0, gain_low=1)
    assert high["model_gain_dc_db"] == pytest.approx(6.0206, abs=1e-3)
    assert low["model_gain_dc_db"] == pytest.approx(0.0, abs=1e-9)
    assert (high["gain_dc_db"], low["gain_dc_db"]) == (6.1, 0.2)
    assert low["model_ctle_dc_db"] == high["model_ctle_dc_db"]
