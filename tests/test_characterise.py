from pathlib import Path

import numpy as np
import pytest

from makeflat import characterise, ngspice

UI = characterise.UI
STEP = 12.5e6
FREQUENCY = STEP * np.arange(1, 1025)
SAMPLE = UI / 16


def ramp_response(time, tau):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def rc_pulse(time, tau, delay, edge=characterise.TX_EDGE):
    """Exact response of a single pole to the 1 V trapezoid pulse, delayed."""
    start = time - delay
    return (ramp_response(start, tau) - ramp_response(start - edge, tau)
            - ramp_response(start - UI, tau) + ramp_response(start - UI - edge, tau)) / edge


def rc_gain(frequency, corner, delay, dc=1.0):
    return dc * np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / corner)


# pulse response

def test_single_pole_pulse_matches_the_exact_answer():
    corner, delay = 1e9, 5e-9
    pulse = characterise.pulse_response(FREQUENCY, rc_gain(FREQUENCY, corner, delay), 1.0)
    time = np.arange(len(pulse)) * SAMPLE
    exact = rc_pulse(time, 1 / (2 * np.pi * corner), delay)
    assert len(pulse) == 2048
    assert np.max(np.abs(pulse - exact)) < 0.005 * np.max(exact)
    assert np.argmax(pulse) == np.argmax(exact)
    assert time[np.argmax(pulse)] == pytest.approx(delay + UI, abs=3 * SAMPLE)


def test_gain_scales_the_pulse():
    gain = rc_gain(FREQUENCY, 2e9, 3e-9, dc=0.4)
    pulse = characterise.pulse_response(FREQUENCY, gain, 0.4)
    exact = 0.4 * rc_pulse(np.arange(2048) * SAMPLE, 1 / (2 * np.pi * 2e9), 3e-9)
    assert np.max(pulse) == pytest.approx(np.max(exact), rel=0.01)


def test_reversed_phase_moves_the_pulse():
    gain = np.conj(rc_gain(FREQUENCY, 1e9, 5e-9))
    pulse = characterise.pulse_response(FREQUENCY, gain, 1.0)
    assert np.argmax(pulse) * SAMPLE > 60e-9


def test_uneven_grid_fails():
    frequency = FREQUENCY.copy()
    frequency[100] *= 1.01
    with pytest.raises(characterise.CharacterisationError, match="even grid"):
        characterise.pulse_response(frequency, rc_gain(frequency, 1e9, 5e-9), 1.0)


def test_grid_with_another_sample_time_fails():
    frequency = 2 * FREQUENCY
    with pytest.raises(characterise.CharacterisationError, match="samples"):
        characterise.pulse_response(frequency, rc_gain(frequency, 1e9, 5e-9), 1.0)


def test_gain_that_is_not_finite_fails():
    gain = rc_gain(FREQUENCY, 1e9, 5e-9)
    gain[5] = np.nan
    with pytest.raises(characterise.CharacterisationError, match="finite"):
        characterise.pulse_response(FREQUENCY, gain, 1.0)


def test_tail_fraction_sees_both_ends():
    pulse = np.zeros(2048)
    pulse[400] = 0.2
    pulse[-1] = -0.002
    assert characterise.tail_fraction(pulse) == pytest.approx(0.01)
    pulse[-1] = 0
    pulse[3] = 0.0004
    assert characterise.tail_fraction(pulse) == pytest.approx(0.002)


def test_pulse_without_peak_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.tail_fraction(-np.ones(2048))


# fits

def test_limiter_fit_recovers_a_known_tanh():
    x = np.linspace(-0.8, 0.8, 81)
    gain, limit, error = characterise.limiter_fit(x, 0.6 * np.tanh(2.2 * x / 0.6))
    assert gain == pytest.approx(2.2, rel=0.01)
    assert limit == pytest.approx(0.6, rel=0.01)
    assert error < 1e-4


def test_limiter_fit_keeps_an_inverting_sign():
    x = np.linspace(-0.5, 0.5, 41)
    gain, limit, _ = characterise.limiter_fit(x, 0.4 * np.tanh(-1.5 * x / 0.4))
    assert gain == pytest.approx(-1.5, rel=0.01)
    assert limit == pytest.approx(0.4, rel=0.01)


def test_limiter_fit_of_a_linear_transfer_stops_at_ten_times_its_output():
    x = np.linspace(-0.8, 0.8, 81)
    gain, limit, _ = characterise.limiter_fit(x, 0.47 * x)
    assert gain == pytest.approx(0.47, rel=0.01)
    assert limit == pytest.approx(10 * 0.47 * 0.8, rel=1e-3)


def test_limiter_fit_refuses_a_garbled_sweep():
    x = np.linspace(-0.5, 0.5, 41)
    x[10], x[11] = x[11], x[10]
    with pytest.raises(characterise.CharacterisationError, match="monotonic"):
        characterise.limiter_fit(x, x)


# ctle delay

DELAY_FREQUENCY = np.logspace(6, np.log10(40e9), 93)
BIQUAD = -0.47 * (1 + 1j * DELAY_FREQUENCY / 300e6) / ((1 + 1j * DELAY_FREQUENCY / 1.2e9)
                                                       * (1 + 1j * DELAY_FREQUENCY / 3e9))


def delayed(response, delay, frequency=DELAY_FREQUENCY):
    return response * np.exp(-2j * np.pi * frequency * delay)


@pytest.mark.parametrize("delay", [0.0, 11.5e-12, 31e-12, 250e-12])
def test_ctle_delay_recovers_a_known_delay(delay):
    found, spread = characterise.ctle_delay(DELAY_FREQUENCY, delayed(BIQUAD, delay), BIQUAD,
                                            np.ones(len(DELAY_FREQUENCY)))
    assert found == pytest.approx(delay, abs=0.02e-12)
    assert spread < 0.01


def test_ctle_delay_ahead_of_its_fit_stops_at_zero():
    found, spread = characterise.ctle_delay(DELAY_FREQUENCY, delayed(BIQUAD, -10e-12), BIQUAD,
                                            np.ones(len(DELAY_FREQUENCY)))
    assert found == 0.0
    assert spread > 1.0


@pytest.mark.parametrize("low, high", [(12e-12, 35e-12), (35e-12, 12e-12)])
def test_ctle_delay_follows_its_weight(low, high):
    split = DELAY_FREQUENCY < 400e6
    response = np.where(split, delayed(BIQUAD, low), delayed(BIQUAD, high))
    weights = {"low": np.where(split, 1.0, 1e-6), "high": np.where(split, 1e-6, 1.0)}
    found = {band: characterise.ctle_delay(DELAY_FREQUENCY, response, BIQUAD, weight)[0]
             for band, weight in weights.items()}
    assert found["low"] == pytest.approx(low, abs=1e-12)
    assert found["high"] == pytest.approx(high, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda f, g, w: (f, np.where(f > 1e8, np.nan, g), w), "not finite"),
    (lambda f, g, w: (f, g[:-1], w), "one gain, fit and weight"),
    (lambda f, g, w: (f[::-1], g, w), "do not rise"),
    (lambda f, g, w: (f, g, -w), "negative weight"),
    (lambda f, g, w: (f, g, np.zeros(len(w))), "fewer than 10 weighted points"),
    (lambda f, g, w: (f, delayed(g, 700e-12), w), "a UI or more"),
])
def test_ctle_delay_refuses_a_garbled_response(change, message):
    frequency, gain, weight = change(DELAY_FREQUENCY, BIQUAD, np.ones(len(DELAY_FREQUENCY)))
    fitted = BIQUAD[:len(gain)] if len(gain) == len(BIQUAD) else BIQUAD
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.ctle_delay(frequency, gain, fitted, weight)


def test_family_weight_of_an_impulse_is_flat_and_scale_free():
    impulse = np.zeros(256)
    impulse[0] = 1.0
    frequency = np.array([1e6, 1e8, 1e9, 5e9])
    weight = characterise.family_weight(frequency, [impulse, 10 * impulse])
    assert weight == pytest.approx(np.full(4, 2 / 129), rel=1e-9)
    # a one-sample step in time leaves the energy where it was
    assert characterise.family_weight(frequency, [np.roll(impulse, 3)]) == pytest.approx(weight / 2)


def test_family_weight_favours_where_a_pulse_lies():
    time = np.arange(2048) * SAMPLE
    slow = rc_pulse(time, 1 / (2 * np.pi * 0.2e9), 5e-9)
    fast = rc_pulse(time, 1 / (2 * np.pi * 2e9), 5e-9)
    frequency = np.array([50e6, 800e6])
    slow_weight = characterise.family_weight(frequency, [slow])
    fast_weight = characterise.family_weight(frequency, [fast])
    assert slow_weight[1] / slow_weight[0] < fast_weight[1] / fast_weight[0] / 10


@pytest.mark.parametrize("pulses, message", [
    ([], "at least one pulse"),
    ([np.ones(8)], "short"),
    ([np.where(np.arange(64) == 3, np.inf, 0.0)], "not finite"),
])
def test_family_weight_refuses_garbled_pulses(pulses, message):
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.family_weight(np.array([1e8, 1e9]), pulses)


def test_single_pole_at_the_3db_point():
    frequency = np.logspace(6, np.log10(40e9), 93)
    a0, pole = characterise.single_pole(frequency, -2.2 / (1 + 1j * frequency / 5.6e9))
    assert a0 == pytest.approx(-2.2, rel=1e-3)
    assert pole == pytest.approx(5.6e9, rel=0.02)


def test_single_pole_beyond_the_sweep_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(characterise.CharacterisationError, match="3 dB"):
        characterise.single_pole(frequency, 1 / (1 + 1j * frequency / 20e9))


def test_flat_ctle_code_cancels_its_zero():
    frequency = np.logspace(6, 10, 81)
    a0, fz, fp1, fp2, _ = characterise.ctle_parameters(frequency, -0.47 / (1 + 1j * frequency / 6e9))
    assert a0 == pytest.approx(-0.47, rel=0.01)
    assert fz == fp1 == fp2 == pytest.approx(6e9, rel=0.02)


def test_boosting_ctle_code():
    frequency = np.logspace(6, 10, 81)
    gain = 0.47 * (1 + 1j * frequency / 200e6) / ((1 + 1j * frequency / 800e6)
                                                   * (1 + 1j * frequency / 3e9))
    a0, fz, fp1, fp2, _ = characterise.ctle_parameters(frequency, gain)
    assert (a0, fz, fp1, fp2) == pytest.approx((0.47, 200e6, 800e6, 3e9), rel=0.02)


# tables

def test_table_is_linear_between_measured_codes():
    table = characterise.fill_table([0, 64, 127], [0.0, 0.40, 0.80], 128)
    assert table[32] == pytest.approx(0.20)
    assert table[127] == pytest.approx(0.80)
    assert table[96] == pytest.approx(0.40 + 0.40 * 32 / 63)


def test_table_without_its_end_code_fails():
    with pytest.raises(characterise.CharacterisationError, match="127"):
        characterise.fill_table([0, 16, 96], [0, 0.1, 0.6], 128)


def test_trim_table_puts_negative_codes_in_the_upper_half():
    table = characterise.trim_table({0: 0.0, 16: 0.038, 31: 0.073, -16: -0.037, -31: -0.072})
    assert len(table) == 64
    assert table[16] == pytest.approx(0.038)
    assert table[31] == pytest.approx(0.073)
    assert table[32] == 0
    assert table[32 + 16] == pytest.approx(-0.037)
    assert table[63] == pytest.approx(-0.072)
    assert table[8] == pytest.approx(0.019)


MIRROR_CODES = np.array([64.0, 85, 106, 127])


def mirror_outputs(lsb, offset):
    return offset + lsb * (MIRROR_CODES - 64)


def test_tap_table_is_the_drop_from_code_zero_and_its_mirror():
    outputs = -0.0035 * np.arange(64) + 0.001
    tap = characterise.tap_table(np.arange(64), outputs, MIRROR_CODES, mirror_outputs(0.0035, 0.001))
    assert tap[0] == 0
    assert tap[1] == pytest.approx(0.0035)
    assert tap[63] == pytest.approx(0.0035 * 63)
    assert tap[64 + 21] == pytest.approx(-0.0035 * 21)


def test_tap_sign_off_its_mirror_fails():
    outputs = -0.0035 * np.arange(64)
    with pytest.raises(characterise.CharacterisationError, match="mirror"):
        characterise.tap_table(np.arange(64), outputs, MIRROR_CODES, mirror_outputs(0.0030, 0))


def test_tap_sweep_out_of_order_fails():
    codes = np.arange(64.0)
    codes[[3, 4]] = codes[[4, 3]]
    with pytest.raises(characterise.CharacterisationError):
        characterise.tap_table(codes, np.zeros(64), MIRROR_CODES, np.zeros(4))


def test_thresholds_split_by_kind():
    waves = {"case_kind": np.array([0, 1, 1, 2]), "case_trim": np.array([0, 31, -31, 0]),
             "case_level": np.array([0, 0, 0, 127]),
             "threshold": np.array([-0.002, 0.07, -0.075, 0.79])}
    trims, levels = characterise.thresholds(waves)
    assert trims == {0: -0.002, 31: 0.07, -31: -0.075}
    assert levels == {0: -0.002, 127: 0.79}
    waves["threshold"][3] = characterise.FAILED_THRESHOLD
    with pytest.raises(characterise.CharacterisationError):
        characterise.thresholds(waves)


# decks

def test_deck_template_is_filled():
    text = characterise.fill_deck("title\n@includes@\n@cases@\n.end\n", ["/a.spice"], cases="let x = 1")
    assert text == "title\n.include /a.spice\nlet x = 1\n.end\n"


def test_deck_template_with_a_field_left_fails():
    with pytest.raises(characterise.CharacterisationError, match="@cases@"):
        characterise.fill_deck("title\n@includes@\n@cases@\n", [])


def test_every_deck_template_is_complete():
    for name in ("frontend_ac.sp", "frontend_dc.sp"):
        characterise.fill_deck((characterise.DECKS / name).read_text(), [])
    characterise.fill_deck((characterise.DECKS / "slicer.sp").read_text(), [],
                           cases=characterise.slicer_cases())
    characterise.receiver_deck([])
    characterise.channel_deck(characterise.family_channels())


# channels

def test_channel_list_follows_the_generator():
    assert characterise.CHANNELS == ("02db", "05db", "08db", "11db", "14db", "17db", "30db")
    assert [f"pulse_{loss}" for loss in characterise.CHANNELS] == [
        key for key in characterise.RECORDS if key.startswith("pulse_")]


def test_channel_deck_has_one_block_a_channel():
    channels = characterise.family_channels() + [characterise.user_channel(
        characterise.ROOT / "channel" / "chan_17db.spice", characterise.family_channels())]
    lines = characterise.channel_deck(channels).splitlines()

    # the user's netlist is the family's 17 dB file, so it is read once, and no kit file is read
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f".include {path.resolve()}" for _, _, path in characterise.family_channels()]
    suffixes = (*characterise.CHANNELS, "user")
    for suffix, subckt in [*((loss, f"chan_{loss}") for loss in characterise.CHANNELS),
                           ("user", "chan_17db")]:
        assert f"xchannel_{suffix} tx_p_{suffix} tx_n_{suffix} rx_p_{suffix} rx_n_{suffix} {subckt}" in lines
        assert f"ginject_p_{suffix} 0 rx_p_{suffix} inject_p 0 1" in lines
        assert f"ginject_n_{suffix} 0 rx_n_{suffix} inject_n 0 1" in lines
    vectors = " ".join(f"v(rx_{side}_{suffix})" for suffix in suffixes for side in "pn")
    assert lines.count(f".save {vectors}") == 1
    assert [line.split()[1] for line in lines if line.startswith("write ")] == characterise.CHANNEL_RAWS
    assert all(line.endswith(vectors) for line in lines if line.startswith("write "))


def test_receiver_deck_writes_each_drive():
    lines = characterise.receiver_deck(["/header.spice", "/cells.spice"]).splitlines()
    assert lines[1:3] == [".include /header.spice", ".include /cells.spice"]
    writes = [line.split()[1] for line in lines if line.startswith("write ")]
    assert writes == ["receiver_p.raw", "receiver_n.raw", "receiver_n_low.raw", "receiver_p_low.raw"]
    assert sorted(writes) == sorted(characterise.RECEIVER_RAWS)
    assert "reset" not in lines


def write_netlist(path, text):
    path.write_text(text)
    return path


def test_user_channel_names_its_subcircuit(tmp_path):
    netlist = write_netlist(tmp_path / "backplane.spice",
                            "* fitted\n.subckt pole a b\nr1 a b 1\n.ends\n"
                            ".SUBCKT Backplane_A tx_p tx_n\n+ rx_p rx_n\nr1 tx_p rx_p 50\n.ends\n")
    assert characterise.user_channel(netlist, characterise.family_channels()) == (
        "user", "Backplane_A", netlist.resolve())


@pytest.mark.parametrize("text, message", [
    (".subckt backplane tx_p tx_n rx_n rx_p\n.ends\n", "0 subcircuits with the ports"),
    (".subckt one tx_p tx_n rx_p rx_n\n.ends\n.subckt two tx_p tx_n rx_p rx_n\n.ends\n",
     "2 subcircuits with the ports"),
    ("r1 a b 50\n", "subcircuits: none"),
    (".subckt chan_14db tx_p tx_n rx_p rx_n\n.ends\n", "has the name of the family's chan_14db.spice"),
])
def test_user_channel_refuses_a_wrong_netlist(tmp_path, text, message):
    netlist = write_netlist(tmp_path / "backplane.spice", text)
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.user_channel(netlist, characterise.family_channels())


def test_missing_user_channel_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="no such channel netlist"):
        characterise.user_channel(tmp_path / "absent.spice")


def test_pulse_only_refuses_a_wrong_netlist_before_simulating(tmp_path, monkeypatch):
    netlist = write_netlist(tmp_path / "backplane.spice", ".subckt backplane a b c d\n.ends\n")
    monkeypatch.setattr(characterise.ngspice, "run", lambda *args: pytest.fail("ngspice ran"))
    with pytest.raises(characterise.CharacterisationError, match="0 subcircuits"):
        characterise.characterise_pulse(tmp_path / "run", "tt", False, netlist)


def test_ngspice_error_is_a_failure(tmp_path):
    deck = "broken\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\nlet x = v(nowhere)\n" \
           "write out.raw x\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "broken.sp", deck, ["out.raw"])


def test_ngspice_runs_a_small_deck(tmp_path):
    deck = "divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 4\n.control\nset num_threads=1\nop\n" \
           "let out = v(a) - v(b)\nwrite out.raw out\n.endc\n.end\n"
    raws, cpu = ngspice.run(tmp_path, "divider.sp", deck, ["out.raw"])
    assert raws["out.raw"]["out"][0] == pytest.approx(1.0)
    assert cpu >= 0


# parameter file

def example_params():
    rng = np.random.default_rng(7)
    return {
        "corner_index": 2, "vdd": 1.71, "samples_per_ui": 16,
        **{f"pulse_{loss}": rng.normal(size=2048 if loss != "30db" else 1024)
           for loss in characterise.CHANNELS},
        "ctle": np.column_stack([np.full(8, -0.47), np.linspace(2e8, 1.4e8, 8),
                                 np.linspace(8e8, 6e8, 8), np.full(8, 3e9)]),
        "ctle_delay": np.linspace(11e-12, 32e-12, 8),
        "ctle_limit": 0.69, "ctle_exponent": 3.1, "ctle_range": 0.8, "gain": [2.18, 5.65e9, 0.72],
        "gain_exponent": 1.63, "gain_range": 0.8, "gain_low": [1.09, 1.1e10, 0.36],
        "gain_low_exponent": 1.41, "summer": [1.0, 1.05e10, 0.63],
        "summer_exponent": 2.19, "summer_range": 1.2, "tap": 0.0035 * np.arange(128),
        "slicer_offset": -0.0022, "trim": np.linspace(-0.07, 0.07, 64),
        "level": np.linspace(0, 0.79, 128), "clock_to_q": 2.05e-10,
    }


def test_parameter_file_round_trip(tmp_path):
    params = example_params()
    path = tmp_path / "params_ss_cold.txt"
    characterise.write_params(path, params, ["generated here", "second line"])
    text = path.read_text().splitlines()
    assert text[0] == "# generated here"
    assert text[5].startswith("pulse_02db 2048 ")
    assert text[9].startswith("pulse_14db 2048 ")
    back = characterise.read_params(path)
    assert set(back) == set(characterise.RECORDS)
    for key, value in params.items():
        assert np.allclose(back[key], value, rtol=1e-6, atol=0), key
    assert back["ctle"].shape == (8, 4)
    assert back["ctle"][5, 1] == pytest.approx(params["ctle"][5, 1], rel=1e-6)


def test_missing_key_fails(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(path, example_params())
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("clock_to_q")))
    with pytest.raises(characterise.CharacterisationError, match="clock_to_q"):
        characterise.read_params(path)


@pytest.mark.parametrize("key, change", [
    ("tap", lambda fields: fields[:-1]),
    ("gain", lambda fields: fields[:-1]),
    ("gain_low", lambda fields: fields[:-1]),
    ("gain_low_exponent", lambda fields: fields + ["2.0"]),
    ("ctle", lambda fields: fields[:-4]),
    ("ctle_delay", lambda fields: fields[:-1]),
    ("level", lambda fields: fields[:5] + ["0.1x"] + fields[6:]),
    ("vdd", lambda fields: fields + fields[1:]),
    ("trim", lambda fields: [fields[0], "65"] + fields[2:]),
])
def test_short_or_garbled_record_fails(tmp_path, key, change):
    path = tmp_path / "params.txt"
    characterise.write_params(path, example_params())
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        lines.append(" ".join(change(fields)) if fields[0] == key else line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.CharacterisationError, match=key):
        characterise.read_params(path)


def test_missing_family_pulse_fails(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(path, example_params())
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("pulse_08db")))
    with pytest.raises(characterise.CharacterisationError, match="missing pulse_08db"):
        characterise.read_params(path)


def test_repeated_or_unknown_key_fails(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(path, example_params())
    text = path.read_text()
    path.write_text(text + "vdd 1.8\n")
    with pytest.raises(characterise.CharacterisationError, match="twice"):
        characterise.read_params(path)
    path.write_text(text + "gian 1 2 3\n")
    with pytest.raises(characterise.CharacterisationError, match="unknown"):
        characterise.read_params(path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="corner"):
        characterise.characterise_corner(tmp_path, "tt_nokit", False)


def test_netlist_without_a_cell_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle in_p in_n vcm cal c2 c1 c0 out_p out_n ibias VDD VSS\n.ends ctle\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(characterise.CharacterisationError, match="slicer"):
        characterise.characterise_corner(tmp_path / "run", "tt", True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="no such"):
        characterise.read_params(tmp_path / "params_tt.txt")


def test_writer_refuses_a_value_that_is_not_finite(tmp_path):
    params = example_params()
    params["trim"][5] = np.inf
    with pytest.raises(characterise.CharacterisationError, match="trim"):
        characterise.write_params(tmp_path / "params.txt", params)


# user pulse file

def test_pulse_file_round_trip(tmp_path):
    pulse = np.random.default_rng(3).normal(size=1200) * 0.1
    path = tmp_path / "pulse_user_ss_hot.txt"
    characterise.write_pulse(path, pulse, "ss_hot", ["made here"])
    lines = path.read_text().splitlines()
    assert lines[:3] == ["# made here", "corner_index 1", "samples_per_ui 16"]
    assert lines[3].startswith("pulse_user 1200 ")
    corner, back = characterise.read_pulse(path)
    assert corner == "ss_hot"
    assert np.allclose(back, pulse, rtol=1e-6, atol=0)


@pytest.mark.parametrize("old, new, message", [
    ("samples_per_ui 16", "samples_per_ui 8", "samples_per_ui is 8"),
    ("corner_index 1", "corner_index 9", "names no corner"),
    ("corner_index 1", "", "missing corner_index"),
    ("pulse_user 1200 ", "pulse_user 1201 ", "pulse_user holds 1200 values, 1201 expected"),
    ("pulse_user 1200 ", "pulse_user 1200 x", "not a number"),
    ("samples_per_ui 16", "samples_per_ui 16\nvdd 1.8", "unknown key vdd"),
    ("samples_per_ui 16", "samples_per_ui 16\nsamples_per_ui 16", "twice"),
])
def test_garbled_pulse_file_fails(tmp_path, old, new, message):
    path = tmp_path / "pulse.txt"
    characterise.write_pulse(path, np.ones(1200), "ss_hot")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.read_pulse(path)


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="no such pulse file"):
        characterise.read_pulse(tmp_path / "pulse_user_tt.txt")


def test_pulse_file_of_an_unknown_corner_is_not_written(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="corner"):
        characterise.write_pulse(tmp_path / "pulse.txt", np.ones(64), "tt_nokit")


def test_committed_parameter_set_reads():
    path = characterise.ROOT / "model" / "params" / "params_tt.txt"
    params = characterise.read_params(path)
    assert path.read_text().startswith("# generated by makeflat.characterise at tt")
    assert params["corner_index"] == 0
    assert params["samples_per_ui"] == 16


# receiver and channel

CASES = Path(__file__).parent / "cases"


def receiver_raws(frequency, admittance, transfer, band=""):
    """Receiver raws whose column j, driven at side j, holds Y_R and T_R."""
    raws = {}
    for j, drive in enumerate("pn"):
        raws[f"receiver_{drive}{band}.raw"] = {
            "frequency": frequency + 0j,
            **{f"i(vrx_{side})": -admittance[:, i, j] for i, side in enumerate("pn")},
            **{f"v(pad_{side})": transfer[:, i, j] for i, side in enumerate("pn")}}
    return raws


def source_raws(frequency, sources, band=""):
    """Channel raws from {suffix: (V_oc, Z_S)}."""
    raws = {f"channel_{drive}{band}.raw": {"frequency": frequency + 0j} for drive in ("open", "p", "n")}
    for suffix, (open_voltage, impedance) in sources.items():
        for i, side in enumerate("pn"):
            raws[f"channel_open{band}.raw"][f"v(rx_{side}_{suffix})"] = open_voltage[:, i]
            for j, drive in enumerate("pn"):
                raws[f"channel_{drive}{band}.raw"][f"v(rx_{side}_{suffix})"] = impedance[:, i, j]
    return raws


def channel_raws(frequency, pads, lows):
    """Deck results that give each suffix its pad gain: a receiver that draws no current."""
    results = {"receiver": {}, "channel": {}}
    for band, grid, gains in (("", frequency, pads), ("_low", np.array([1e6]), lows)):
        identity = np.broadcast_to(np.eye(2), (len(grid), 2, 2)).astype(complex)
        results["receiver"].update(receiver_raws(grid, 0 * identity, identity, band))
        sources = {name: (np.stack([gain / 2, -gain / 2], axis=-1), 50 * identity)
                   for name, gain in gains.items()}
        results["channel"].update(source_raws(grid, sources, band))
    return results


def test_loaded_pads_of_unequal_legs():
    # 50 ohm sources into 50 ohm and 150 ohm loads, then a transfer with unequal crossings
    points = 3
    open_voltage = np.tile([1.0 + 0j, -1.0], (points, 1))
    impedance = np.tile(np.diag([50.0 + 0j, 50.0]), (points, 1, 1))
    admittance = np.tile(np.diag([1 / 50 + 0j, 1 / 150]), (points, 1, 1))
    transfer = np.tile(np.array([[1.0 + 0j, 0.1], [0.2, 1.0]]), (points, 1, 1))
    pads = characterise.loaded_pads(open_voltage, impedance, admittance, transfer)
    assert pads[:, 0] == pytest.approx(np.full(points, 0.5 - 0.1 * 0.75))
    assert pads[:, 1] == pytest.approx(np.full(points, 0.2 * 0.5 - 0.75))


def test_combination_matches_the_circuit_in_one_piece(tmp_path):
    cells = CASES / "receiver_stand_in.spice"
    ladder = ("ladder", "ladder", CASES / "channel_ladder.spice")
    results = {}
    for deck in characterise.channel_decks([cells], [ladder]):
        results[Path(deck[0]).stem], _ = characterise.run_deck(tmp_path, deck)
    deck = characterise.fill_deck((CASES / "channel_combined.sp").read_text(), [cells, ladder[2]])
    (tmp_path / "combined").mkdir()
    direct, _ = ngspice.run(tmp_path / "combined", "combined.sp", deck,
                            ["combined.raw", "combined_low.raw"])

    for low, raw in ((False, "combined.raw"), (True, "combined_low.raw")):
        frequency, pad = characterise.channel_response(results, "ladder", low)
        reference = direct[raw]["pad"]
        assert frequency == pytest.approx(np.real(direct[raw]["frequency"]), rel=1e-12)
        assert np.max(np.abs(pad - reference)) < 1e-9 * np.max(np.abs(reference))

    # every matrix is unequal across its diagonal, so a swapped index misses by far more than the
    # tolerance. the coupling capacitors keep the pads close to rx, so T_R's crossings are small.
    frequency, admittance, transfer = characterise.receiver_matrices(results["receiver"])
    open_voltage, impedance = characterise.channel_matrices(results["channel"], "ladder", frequency)
    _, pad = characterise.channel_response(results, "ladder")
    swap = lambda matrix: np.swapaxes(matrix, 1, 2)
    for wrong in (characterise.loaded_pads(open_voltage, swap(impedance), admittance, transfer),
                  characterise.loaded_pads(open_voltage, impedance, swap(admittance), transfer),
                  characterise.loaded_pads(open_voltage, impedance, admittance, swap(transfer))):
        assert np.max(np.abs(wrong[:, 0] - wrong[:, 1] - pad)) > 1e-6 * np.max(np.abs(pad))


def drop(raws, raw, vector):
    del raws[raw][vector]


def shorten(raws, raw, vector):
    raws[raw][vector] = raws[raw][vector][:-1]


def spoil(raws, raw, vector):
    raws[raw][vector] = raws[raw][vector].copy()
    raws[raw][vector][7] = np.nan


def shift(raws, raw, vector):
    raws[raw][vector] = raws[raw][vector] * 1.001


@pytest.mark.parametrize("deck, raw, vector, change, message", [
    ("receiver", "receiver_n.raw", "i(vrx_p)", drop, r"receiver_n.raw holds no i\(vrx_p\)"),
    ("receiver", "receiver_p.raw", "frequency", drop, "no frequencies in receiver_p.raw"),
    ("receiver", "receiver_p.raw", "v(pad_n)", shorten, r"v\(pad_n\) of receiver_p.raw is cut short"),
    ("channel", "channel_p_low.raw", "v(rx_n_14db)", drop, r"channel_p_low.raw holds no v\(rx_n_14db\)"),
    ("channel", "channel_open.raw", "v(rx_p_14db)", spoil, "not finite"),
    ("channel", "channel_n.raw", "frequency", shift, "not on the frequencies of the receiver deck"),
])
def test_missing_or_garbled_deck_vector_fails(deck, raw, vector, change, message):
    results = made_up_results()
    change(results[deck], raw, vector)
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.channel_pulse(results, "14db", {})


def test_missing_channel_raw_fails():
    results = made_up_results()
    del results["channel"]["channel_n.raw"]
    with pytest.raises(characterise.CharacterisationError, match="no channel_n.raw"):
        characterise.channel_pulse(results, "14db", {})


# whole step on made-up responses

MADE_UP_DELAYS = 12e-12 + 3e-12 * np.arange(8)


def made_up_results():
    logf = np.logspace(6, np.log10(40e9), 93)
    sweep = np.linspace(-0.8, 0.8, 41)
    cases = characterise.slicer_cases()
    kinds = [int(line.split()[-1]) for line in cases.splitlines() if line.startswith("let case_kind[")]
    trims = [int(line.split()[-1]) for line in cases.splitlines() if line.startswith("let case_trim[")]
    levels = [int(line.split()[-1]) for line in cases.splitlines() if line.startswith("let case_level[")]
    threshold = -0.002 + 0.0023 * np.array(trims) + 0.0062 * np.array(levels)
    delays = {"02db": 2e-9, "05db": 4e-9, "08db": 6e-9, "11db": 8e-9, "14db": 10e-9, "17db": 12e-9,
              "30db": 20e-9, "user": 12e-9}
    corners = {"02db": 3e9, "05db": 2e9, "08db": 1.5e9, "11db": 1.2e9, "14db": 1e9, "17db": 0.8e9,
               "30db": 0.4e9, "user": 0.8e9}
    pads = {name: rc_gain(FREQUENCY, corners[name], delay, 0.4) for name, delay in delays.items()}
    return {
        **channel_raws(FREQUENCY, pads, {name: np.array([0.4 + 0j]) for name in delays}),
        "frontend_ac": {"frontend_ac.raw": {
            "frequency": logf + 0j,
            **{f"ctle_{code}": -0.47 * (1 + 1j * logf / (400e6 - 30e6 * code))
               / ((1 + 1j * logf / (1.6e9 - 120e6 * code)) * (1 + 1j * logf / 3e9))
               * np.exp(-2j * np.pi * logf * MADE_UP_DELAYS[code])
               for code in range(8)},
            "gain_code4": 2.2 / (1 + 1j * logf / 5.6e9),
            "gain_low_code4": 1.1 / (1 + 1j * logf / 11e9),
            "summer_code4": 1.0 / (1 + 1j * logf / 10e9)}},
        "frontend_dc": {
            "transfer.raw": {"pad": sweep, "ctle": characterise.limited(sweep, -0.47, 0.64, 3.0),
                             "gain": 0.7 * np.tanh(2.2 * 0.47 * sweep / 0.7),
                             "summer": 0.6 * np.tanh(0.7 * np.tanh(2.2 * 0.47 * sweep / 0.7) / 0.6)},
            "tap_positive.raw": {"code": np.arange(64.0), "summer": -0.0035 * np.arange(64)},
            "tap_negative.raw": {"code": MIRROR_CODES, "summer": mirror_outputs(0.0035, 0)},
            "ctle_rest.raw": {"supply": np.array([1.8]), "ctle_common": np.array([1.48])},
            "gain_alone.raw": stage_waves(np.linspace(-0.8, 0.8, 81), 2.2, 0.7, low=(1.1, 0.35)),
            "summer_alone.raw": stage_waves(np.linspace(-1.6, 1.6, 81), 1.0, 0.6)},
        "slicer": {"slicer.raw": {"case_kind": np.array(kinds, float),
                                  "case_trim": np.array(trims, float),
                                  "case_level": np.array(levels, float),
                                  "threshold": threshold, "clock_to_q": np.full(len(kinds), 2e-10)}},
    }


def test_whole_step_on_made_up_responses(tmp_path):
    params, figures = characterise.characterise(made_up_results(), "ss_cold", 1.71)
    path = tmp_path / "params_ss_cold.txt"
    characterise.write_params(path, params, characterise.comments("ss_cold", False))
    back = characterise.read_params(path)
    assert back["corner_index"] == 2 and back["vdd"] == 1.71
    assert back["gain"] == pytest.approx([2.2, 5.6e9, 0.7], rel=0.02)
    assert back["summer"][2] == pytest.approx(0.6, rel=0.02)
    assert back["ctle"][0, 0] == pytest.approx(-0.47, rel=0.01)
    assert back["ctle"][0, 1] == pytest.approx(400e6, rel=0.02)
    assert back["ctle_delay"] == pytest.approx(MADE_UP_DELAYS, abs=0.1e-12)
    assert figures["ctle_delay_ps_code7"] == pytest.approx(33.0, abs=0.1)
    assert back["tap"][63] == pytest.approx(0.0035 * 63)
    assert back["tap"][64 + 10] == pytest.approx(-0.035)
    assert back["slicer_offset"] == pytest.approx(-0.002)
    assert back["trim"][20] == pytest.approx(0.0023 * 20)
    assert back["trim"][32 + 20] == pytest.approx(-0.0023 * 20)
    assert back["level"][100] == pytest.approx(0.0062 * 100)
    assert len(back["pulse_14db"]) == 2048
    assert figures["pulse_peak_ns_30db"] > figures["pulse_peak_ns_14db"] > figures["pulse_peak_ns_02db"]
    # a 1 GHz pole behind 10 ns peaks where the 1 UI pulse ends
    assert figures["pulse_peak_ns_14db"] == pytest.approx(10.0 + 0.625, abs=0.04)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.2), abs=0.01)


def test_user_pulse_on_made_up_responses(tmp_path):
    figures = {}
    channel = ("user", "backplane", tmp_path / "backplane.spice")
    path = characterise.write_user_pulse(made_up_results(), tmp_path, "ff_cold", False, channel, figures)
    assert path == tmp_path / "pulse_user_ff_cold.txt"
    corner, pulse = characterise.read_pulse(path)
    assert corner == "ff_cold"
    time = np.arange(len(pulse)) * SAMPLE
    exact = 0.4 * rc_pulse(time, 1 / (2 * np.pi * 0.8e9), 12e-9)
    assert np.max(np.abs(pulse - exact)) < 0.005 * np.max(exact)
    assert figures["pulse_peak_mv_user"] == pytest.approx(np.max(exact) * 1e3, rel=0.01)
    assert "pulse of backplane in" in path.read_text().splitlines()[1]


# stage sweeps

def stage_waves(x, a0, limit, common=1.45, resistance=451.0, low=None):
    x = np.asarray(x, dtype=float)
    waves = {"input": x, "output": limit * np.tanh(a0 * x / limit),
             "common": np.full(len(x), common), "resistance": np.full(len(x), resistance)}
    if low is not None:
        waves["output_low"] = low[1] * np.tanh(low[0] * x / low[1])
    return waves


def test_stage_sweep_of_a_saturated_stage():
    waves = stage_waves(np.linspace(-0.8, 0.8, 81), 2.2, 0.7)
    x, y, slope, end, common, resistance = characterise.stage_sweep(waves, "the gain stage", 2.2)
    assert len(x) == len(y) == 81
    assert slope == pytest.approx(2.2, rel=2e-3)
    # mean slope over the last tenth of the span
    tail = 0.7 * (np.tanh(2.2 * 0.8 / 0.7) - np.tanh(2.2 * 0.72 / 0.7)) / 0.08
    assert end == pytest.approx(tail / 2.2, rel=1e-6)
    assert (common, resistance) == pytest.approx((1.45, 451.0))


def test_stage_sweep_short_of_saturation_fails():
    waves = stage_waves(np.linspace(-0.3, 0.3, 31), 2.2, 0.7)
    with pytest.raises(characterise.CharacterisationError, match="before full saturation"):
        characterise.stage_sweep(waves, "the gain stage", 2.2)


@pytest.mark.parametrize("a0", [4.4, 1.1, -2.2])
def test_stage_sweep_off_its_ac_gain_fails(a0):
    waves = stage_waves(np.linspace(-0.8, 0.8, 81), 2.2, 0.7)
    with pytest.raises(characterise.CharacterisationError, match="is not its ac gain"):
        characterise.stage_sweep(waves, "the gain stage", a0)


def test_inverting_stage_sweep_passes():
    waves = stage_waves(np.linspace(-0.8, 0.8, 81), -2.2, 0.7)
    _, _, slope, end, _, _ = characterise.stage_sweep(waves, "the gain stage", -2.2)
    assert slope == pytest.approx(-2.2, rel=2e-3)
    assert 0 < end < characterise.SATURATION_SLOPE


def garbled(change):
    waves = stage_waves(np.linspace(-0.8, 0.8, 81), 2.2, 0.7)
    change(waves)
    return waves


@pytest.mark.parametrize("change, message", [
    (lambda waves: waves.pop("output"), "holds no output"),
    (lambda waves: waves["input"].__setitem__([40, 41], waves["input"][[41, 40]]), "does not rise"),
    (lambda waves: waves["output"].__setitem__(7, np.nan), "not finite"),
    (lambda waves: waves.update(input=np.linspace(-0.4, 0.8, 81)), "not symmetric"),
    (lambda waves: waves["resistance"].__setitem__(3, 0.0), "one positive value"),
    (lambda waves: waves.update({key: value[:10] for key, value in waves.items()}), "16 points"),
])
def test_garbled_stage_sweep_fails(change, message):
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.stage_sweep(garbled(change), "the summer", 2.2)


def test_stage_limiter_recovers_a_known_limit_and_exponent():
    x = np.linspace(-0.8, 0.8, 81)
    for a0 in (2.18, -2.18):
        for exponent in (1.0, 1.65, 2.2):
            y = characterise.limited(x, a0, 0.72, exponent)
            limit, fitted, inside, overall = characterise.stage_limiter(x, y, a0, 0.37)
            assert limit == pytest.approx(0.72, rel=1e-3)
            assert fitted == pytest.approx(exponent, rel=1e-3)
            assert inside < 1e-4 and overall < 1e-4


def test_stage_limiter_reports_errors_inside_and_beyond_the_reach():
    # a clip at 0.6 V that no exponent follows exactly, worst at the knee beyond the reach
    x = np.linspace(-0.8, 0.8, 81)
    y = np.clip(2.0 * x, -0.6, 0.6)
    limit, exponent, inside, overall = characterise.stage_limiter(x, y, 2.0, 0.1)
    assert exponent > 4
    assert inside < overall
    assert overall < 0.05
    # the same sweep with the reach over the whole of it takes the overall error
    assert characterise.stage_limiter(x, y, 2.0, 0.8)[2] == pytest.approx(overall)


def test_stage_limiter_without_points_inside_the_reach_fails():
    x = np.linspace(-0.8, 0.8, 9)
    with pytest.raises(characterise.CharacterisationError, match="fewer than 3"):
        characterise.stage_limiter(x, 0.7 * np.tanh(2 * x / 0.7), 2.0, 0.1)


# limiter shape

def test_limiter_of_exponent_one_is_tanh():
    u = np.linspace(-3, 3, 61)
    assert characterise.limiter(u, 1.0) == pytest.approx(np.tanh(u), abs=1e-15)
    assert characterise.limited(u, -2.0, 0.5, 1.0) == pytest.approx(0.5 * np.tanh(-4.0 * u), abs=1e-15)


def test_limiter_of_a_large_exponent_is_a_hard_clip():
    u = np.array([-3, -1.2, -0.5, 0, 0.3, 0.9, 1.5])
    assert characterise.limiter(u, 60.0) == pytest.approx(np.clip(u, -1, 1), abs=0.01)
    # a larger exponent bends later, and the knee sits at 2^(-1/p) of the clip for p = 1 to 8
    assert characterise.limiter(0.8, 4.0) > characterise.limiter(0.8, 2.0) > characterise.limiter(0.8, 1.0)
    for exponent in (1.0, 2.0, 8.0):
        assert characterise.limiter(1.0, exponent) == pytest.approx(np.tanh(1.0) ** (1 / exponent))


def test_limiter_inverse_inverts_it():
    u = np.array([-1.2, -0.7, -0.01, 0.0, 0.2, 1.1])
    for exponent in (0.7, 1.0, 1.65, 2.2, 5.0):
        assert characterise.limiter_inverse(characterise.limiter(u, exponent), exponent) == pytest.approx(u, rel=1e-9, abs=1e-12)
    with pytest.raises(characterise.CharacterisationError, match="cannot reach"):
        characterise.limiter_inverse(1.0, 2.0)


def test_exponent_fit_recovers_a_known_exponent():
    x = np.linspace(-0.8, 0.8, 41)
    for exponent in (1.0, 2.0, 3.5):
        y = characterise.limited(x, -0.46, 0.64, exponent)
        fitted, error = characterise.exponent_fit(x, y, -0.46, 0.64)
        assert fitted == pytest.approx(exponent, rel=1e-3)
        assert error < 1e-5


@pytest.mark.parametrize("change, message", [
    (lambda x, y: (x[:5], y[:5]), "at least 8"),
    (lambda x, y: (x, np.where(x > 0.5, np.nan, y)), "not finite"),
    (lambda x, y: (x, -y), "differs in sign"),
    (lambda x, y: (x, 2 * y), "not above"),
])
def test_garbled_exponent_fit_fails(change, message):
    x = np.linspace(-0.8, 0.8, 41)
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.exponent_fit(*change(x, characterise.limited(x, 0.46, 0.64, 3.0)), 0.46, 0.5)


def test_ctle_saturation_is_twice_the_drop_at_rest():
    assert characterise.ctle_saturation({"supply": np.array([1.8]), "ctle_common": np.array([1.48])}) == pytest.approx(0.64)
    assert characterise.ctle_saturation({"supply": np.array([1.71]), "ctle_common": np.array([1.31])}) == pytest.approx(0.8)


@pytest.mark.parametrize("waves, message", [
    ({"supply": np.array([1.8])}, "no ctle_common"),
    ({"supply": np.array([1.8]), "ctle_common": np.array([np.nan])}, "not finite"),
    ({"supply": np.array([1.8]), "ctle_common": np.array([1.85])}, "drop"),
    ({"supply": np.array([1.8]), "ctle_common": np.array([0.5])}, "drop"),
])
def test_garbled_ctle_rest_fails(waves, message):
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.ctle_saturation(waves)


def test_whole_step_fits_the_ctle_from_its_rest():
    params, figures = characterise.characterise(made_up_results(), "tt", 1.8)
    assert params["ctle_limit"] == pytest.approx(0.64)
    assert params["ctle_exponent"] == pytest.approx(3.0, rel=2e-3)
    assert figures["ctle_limit_error_mv"] < 0.1


def test_ctle_that_saturates_beyond_the_gain_sweep_fails():
    results = made_up_results()
    results["frontend_dc"]["ctle_rest.raw"]["ctle_common"] = np.array([1.3])
    with pytest.raises(characterise.CharacterisationError, match="beyond gain_range"):
        characterise.characterise(results, "tt", 1.8)


def test_whole_step_takes_the_stage_sweeps():
    params, figures = characterise.characterise(made_up_results(), "tt", 1.8)
    assert params["gain"][2] == pytest.approx(0.7, rel=1e-3)
    assert params["summer"][2] == pytest.approx(0.6, rel=1e-3)
    assert params["gain_exponent"] == pytest.approx(1.0, rel=1e-3)
    assert params["summer_exponent"] == pytest.approx(1.0, rel=1e-3)
    assert params["gain_range"] == pytest.approx(0.8)
    assert params["summer_range"] == pytest.approx(1.6)
    # the reach from the pad is the ctle's and the gain stage's largest output there
    assert figures["gain_pad_reach_mv"] == pytest.approx(characterise.limited(0.8, 0.47, 0.64, 3.0) * 1e3)
    assert figures["summer_pad_reach_mv"] == pytest.approx(0.7e3 * np.tanh(2.2 * 0.47 * 0.8 / 0.7))
    assert figures["gain_source_ohm"] == 451.0
    assert figures["summer_limit_error_mv"] < 0.1


def test_whole_step_with_a_garbled_stage_sweep_fails():
    results = made_up_results()
    del results["frontend_dc"]["summer_alone.raw"]["output"]
    with pytest.raises(characterise.CharacterisationError, match="the summer holds no output"):
        characterise.characterise(results, "tt", 1.8)


@pytest.mark.parametrize("side", [1, -1])
def test_stage_sweep_saturated_on_one_side_only_fails(side):
    waves = stage_waves(np.linspace(-0.8, 0.8, 81), 2.2, 0.7)
    x = waves["input"]
    waves["output"] = np.where(side * x > 0, 0.7 * np.tanh(2.2 * x / 0.7), 2.2 * x)
    with pytest.raises(characterise.CharacterisationError, match="before full saturation"):
        characterise.stage_sweep(waves, "the gain stage", 2.2)


# low gain setting

@pytest.mark.parametrize("key", ["gain_low", "gain_low_exponent"])
def test_missing_gain_low_key_fails(tmp_path, key):
    path = tmp_path / "params.txt"
    characterise.write_params(path, example_params())
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if line.split()[0] != key) + "\n")
    with pytest.raises(characterise.CharacterisationError, match=f"missing {key}$"):
        characterise.read_params(path)


def test_writer_needs_the_low_gain_set(tmp_path):
    params = example_params()
    del params["gain_low"]
    with pytest.raises(characterise.CharacterisationError, match="no value for gain_low"):
        characterise.write_params(tmp_path / "params.txt", params)


def test_whole_step_takes_the_low_gain_set():
    params, figures = characterise.characterise(made_up_results(), "tt", 1.8)
    assert params["gain"] == pytest.approx([2.2, 5.6e9, 0.7], rel=0.02)
    assert params["gain_low"] == pytest.approx([1.1, 11e9, 0.35], rel=0.02)
    assert params["gain_low"][2] == pytest.approx(0.35, rel=1e-3)
    assert params["gain_low_exponent"] == pytest.approx(1.0, rel=1e-3)
    assert params["gain_range"] == pytest.approx(0.8)
    assert figures["gain_low_step_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert figures["gain_low_range_mv"] == pytest.approx(800)
    assert figures["gain_low_limit_error_mv"] < 0.1


def test_low_gain_sweep_without_its_output_fails():
    results = made_up_results()
    del results["frontend_dc"]["gain_alone.raw"]["output_low"]
    with pytest.raises(characterise.CharacterisationError,
                       match="the gain stage at low gain holds no output_low"):
        characterise.characterise(results, "tt", 1.8)


def test_low_gain_ac_response_is_required():
    results = made_up_results()
    del results["frontend_ac"]["frontend_ac.raw"]["gain_low_code4"]
    with pytest.raises(KeyError, match="gain_low_code4"):
        characterise.characterise(results, "tt", 1.8)


def test_low_gain_sweep_off_its_ac_gain_fails():
    # the ac response of the low setting against the sweep of the high one, as if they were swapped
    results = made_up_results()
    waves = results["frontend_dc"]["gain_alone.raw"]
    waves["output"], waves["output_low"] = waves["output_low"], waves["output"]
    with pytest.raises(characterise.CharacterisationError, match="is not its ac gain"):
        characterise.characterise(results, "tt", 1.8)


def test_low_gain_that_saturates_beyond_the_summer_sweep_fails():
    results = made_up_results()
    results["frontend_ac"]["frontend_ac.raw"]["gain_low_code4"] = 6.0 / (1 + 1j * results[
        "frontend_ac"]["frontend_ac.raw"]["frequency"].real / 11e9)
    results["frontend_dc"]["gain_alone.raw"] = stage_waves(np.linspace(-0.8, 0.8, 81), 2.2, 0.7,
                                                           low=(6.0, 1.0))
    results["frontend_dc"]["summer_alone.raw"] = stage_waves(np.linspace(-0.9, 0.9, 81), 1.0, 0.3)
    with pytest.raises(characterise.CharacterisationError,
                       match="the gain stage at low gain saturates at 1000 mV, beyond summer_range 900 mV"):
        characterise.characterise(results, "tt", 1.8)
