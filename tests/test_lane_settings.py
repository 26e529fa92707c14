import math
import re

import pytest

from makeflat import lane

CODES = {"ctle": 7, "tap": -5, "level": 48}


def deck(setting):
    return lane.bench_deck("* lane", ["header.spice"], 1.8, [1, -1, 1], lane.HOLD, 0.0, CODES,
                           60e-9, "lane.raw", "chan", arrival=10e-9, setting=setting)


def tran_steps(text):
    return re.findall(r"^tran 1p (\S+) 0 (\S+)$", text, re.M)


def test_default_deck_carries_the_default_setting():
    text = deck(lane.DEFAULT_INTEGRATION)
    setting = lane.DEFAULT_INTEGRATION
    assert f"method={setting.method} " in text
    assert f"reltol={setting.reltol:g} abstol={setting.abstol:g} vntol={setting.vntol:g}" in text
    assert [step for _, step in tran_steps(text)] == [f"{setting.max_step * 1e12:g}p"] * 2


def test_clock_run_and_lane_run_share_the_setting():
    text = deck(lane.Integration("gear", 5e-12, 1e-4, 1e-9, 1e-6))
    assert ".option klu method=gear maxord=2 reltol=0.0001 abstol=1e-09 vntol=1e-06" in text
    assert tran_steps(text) == [(f"{lane.CLOCK_RUN:.6e}", "5p"), ("6.000000e-08", "5p")]
    assert "20p" not in text and "xmu" not in text


def test_trap_has_no_order():
    text = deck(lane.Integration("trap", 10e-12))
    assert "method=trap reltol" in text and "maxord" not in text
    assert [step for _, step in tran_steps(text)] == ["10p", "10p"]


@pytest.mark.parametrize("setting, name", [
    (lane.Integration(method="euler"), "method"),
    (lane.Integration(max_step=0.0), "maximum step"),
    (lane.Integration(max_step=-10e-12), "maximum step"),
    (lane.Integration(max_step=100e-12), "maximum step"),
    (lane.Integration(max_step=math.nan), "maximum step"),
    (lane.Integration(reltol=0.1), "reltol"),
    (lane.Integration(reltol=0.0), "reltol"),
    (lane.Integration(abstol=1e-3), "abstol"),
    (lane.Integration(abstol=math.inf), "abstol"),
    (lane.Integration(vntol=0.0), "vntol"),
    (lane.Integration(vntol=0.1), "vntol"),
])
def test_nonsense_settings_are_refused(setting, name):
    with pytest.raises(lane.LaneError, match=name):
        setting.check()


def test_nonsense_step_fails_the_bench_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    out = tmp_path / "run"
    assert lane.main(["--corner", "tt", "--out", str(out), "--maxstep-ps", "0"]) == 1
    assert "maximum step" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_method_is_refused_by_the_command_line(tmp_path):
    with pytest.raises(SystemExit):
        lane.main(["--out", str(tmp_path), "--method", "euler"])


def test_reuse_is_refused_under_signoff(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "signoff"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    assert lane.main(["--trained-from", str(tmp_path / "earlier")]) == 1
    assert "refused under signoff" in capsys.readouterr().err
    assert not folder.exists()


def earlier_run(folder, corner, channel, vdd):
    (folder / "model" / "characterise").mkdir(parents=True)
    (folder / "model" / "characterise" / f"params_{corner}.txt").write_text("")
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n.temp -40\n.param vdd={vdd}\n")
    (folder / "lane.sp").write_text(f"* makeflat lane prbs7\n.include {header}\n"
                                    f".include {channel}\n")
    return folder


def test_reuse_needs_the_same_corner(tmp_path):
    channel = lane.ROOT / "channel" / "chan_14db.spice"
    folder = earlier_run(tmp_path, "ss_cold", channel, 1.71)
    with pytest.raises(lane.LaneError, match="no characterisation at ff_cold"):
        lane.reused_training(folder, "ff_cold", channel)


def test_reuse_needs_the_same_channel(tmp_path):
    folder = earlier_run(tmp_path, "ff_cold", lane.ROOT / "channel" / "chan_02db.spice", 1.89)
    with pytest.raises(lane.LaneError, match="another channel"):
        lane.reused_training(folder, "ff_cold", lane.ROOT / "channel" / "chan_14db.spice")


def test_reuse_needs_the_lane_deck(tmp_path):
    channel = lane.ROOT / "channel" / "chan_14db.spice"
    folder = earlier_run(tmp_path, "ff_cold", channel, 1.89)
    (folder / "lane.sp").unlink()
    with pytest.raises(lane.LaneError, match="no lane deck"):
        lane.reused_training(folder, "ff_cold", channel)


def test_reuse_needs_the_training_of_that_channel(tmp_path):
    channel = lane.ROOT / "channel" / "chan_14db.spice"
    folder = earlier_run(tmp_path, "ff_cold", channel, 1.89)
    with pytest.raises(lane.LaneError, match="no training on 14db"):
        lane.reused_training(folder, "ff_cold", channel)


@pytest.mark.parametrize("corner, vdd", [("ff_cold", 1.89), ("ss_cold", 1.71)])
def test_header_supply(tmp_path, corner, vdd):
    header = tmp_path / "header.spice"
    header.write_text(f".temp -40\n.param vdd={vdd}\n")
    assert lane.header_supply(header, corner) == vdd


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.71\n", "ff_cold has 1.89"),
    (".temp -40\n", "0 vdd parameters"),
    (".param vdd=1.89\n.param vdd=1.89\n", "2 vdd parameters"),
    (".param vdd=one\n", "garbled"),
])
def test_header_supply_refuses_a_wrong_or_garbled_header(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(lane.LaneError, match=message):
        lane.header_supply(header, "ff_cold")
