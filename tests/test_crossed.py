import pytest

from makeflat import crossed

CONFIG = """kind = "models"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "skewed"
process = "sf"
vdd = 1.8
temp = 27

[[spec]]
name = "dfe_loop_slack"
figure = "dfe_loop.loop_slack_ps"
min = 0
unit = "ps"

[[spec]]
name = "demux_order"
figure = "demux.order_errors"
max = 0
"""


def write_runs(root, slack, errors):
    logs = {}
    for corner, value in slack.items():
        logs[f"dfe_loop/{corner}/run.log"] = (
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(x1.ref_p) = 1.4e+00\n"
            f"clk_to_q_ps = 2.2e+02\nsettle98_ps = 1.5e+02\nloop_slack_ps = {value}\n")
    for corner, value in errors.items():
        logs[f"demux/{corner}/run.log"] = f"order_errors = {value}\n"
    for name, text in logs.items():
        path = root / "spec" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


@pytest.fixture
def config(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "FIGURES", [("dfe_loop", "clk_to_q_ps")])
    path = tmp_path / "crossed.toml"
    path.write_text(CONFIG)
    return path


def test_figures_of_a_log():
    text = "title = slicer\nloop_slack_ps = 1.023e+02\n  order_errors = 0\nnote = see below\n"
    assert crossed.read_figures(text) == {"loop_slack_ps": 102.3, "order_errors": 0.0}


def test_garbled_or_conflicting_figures_fail():
    with pytest.raises(crossed.CrossedError):
        crossed.read_figures("loop_slack_ps = nan\n")
    with pytest.raises(crossed.CrossedError):
        crossed.read_figures("loop_slack_ps = 10\nloop_slack_ps = -10\n")
    assert crossed.read_figures("order_errors = 0\norder_errors = 0\n") == {"order_errors": 0.0}


def test_table_flags_each_limit_at_its_corner(config, tmp_path):
    write_runs(tmp_path, {"slow": "-12.5", "skewed": "40"}, {"slow": "0", "skewed": "3"})
    table, problems = crossed.build_table(config, tmp_path / "spec")
    assert "| dfe_loop.loop_slack_ps | at least 0 ps | **-12.5** (fails) | 40 |" in table
    assert "| demux.order_errors | at most 0 | 0 | **3** (fails) |" in table
    assert "| dfe_loop.clk_to_q_ps | printed | 220 | 220 |" in table
    assert "| slow | ss | 1.71 | -40 | low |" in table
    assert "| skewed | sf | 1.8 | 27 | typical |" in table
    assert sorted(problems) == ["demux.order_errors = 3 at skewed, limit at most 0",
                                "dfe_loop.loop_slack_ps = -12.5 at slow, limit at least 0 ps"]


def test_swapped_corners_move_the_failure(config, tmp_path):
    write_runs(tmp_path, {"slow": "40", "skewed": "-12.5"}, {"slow": "3", "skewed": "0"})
    table, problems = crossed.build_table(config, tmp_path / "spec")
    assert "| dfe_loop.loop_slack_ps | at least 0 ps | 40 | **-12.5** (fails) |" in table
    assert "| demux.order_errors | at most 0 | **3** (fails) | 0 |" in table
    assert len(problems) == 2


def test_missing_run_or_figure_fails(config, tmp_path):
    write_runs(tmp_path, {"slow": "40"}, {"slow": "0", "skewed": "0"})
    (tmp_path / "spec" / "demux" / "skewed" / "run.log").write_text("nothing printed\n")
    table, problems = crossed.build_table(config, tmp_path / "spec")
    assert "| dfe_loop.loop_slack_ps | at least 0 ps | 40 | missing |" in table
    assert "| demux.order_errors | at most 0 | 0 | missing |" in table
    assert any("dfe_loop at skewed" in problem for problem in problems)
    assert "demux.order_errors is missing at skewed" in problems


def test_command_fails_on_a_missing_figure(config, tmp_path, capsys):
    write_runs(tmp_path, {"slow": "40", "skewed": "40"}, {"slow": "0"})
    out = tmp_path / "table.md"
    assert crossed.main([str(config), str(tmp_path / "spec"), "--out", str(out)]) == 1
    assert "missing" in out.read_text()
    write_runs(tmp_path, {"slow": "40", "skewed": "40"}, {"slow": "0", "skewed": "0"})
    assert crossed.main([str(config), str(tmp_path / "spec"), "--out", str(out)]) == 0


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    assert crossed.main([str(path), str(tmp_path), "--out", str(tmp_path / "t.md")]) == 1
