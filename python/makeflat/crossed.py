"""Table of the block benches' figures at the crossed corners."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# figures printed beside the configuration's own rows
FIGURES = [
    ("rx_input", "return_loss_db"),
    ("rx_input", "vcm_settle_us"),
    ("rx_input", "vcm_v"),
    ("rx_input", "term_diff_ohm"),
    ("ctle_ac", "boost_code0_db"),
    ("ctle_ac", "boost_code7_db"),
    ("ctle_ac", "a0_db_code0"),
    ("ctle_ac", "a0_db_code7"),
    ("ctle_ac", "fz_mhz_code7"),
    ("ctle_ac", "ctle_ma"),
    ("slicer_trim", "offset_untrimmed_mv"),
    ("slicer_trim", "offset_trimmed_mv"),
    ("slicer_trim", "trim_code"),
    ("dfe_loop", "clk_to_q_ps"),
    ("dfe_loop", "settle98_ps"),
    ("dfe_loop", "loop_slack_ps"),
    ("demux", "order_errors"),
    ("demux", "sample_margin_ps"),
    ("demux", "skew_ps"),
]

LOGS = ("run.log", "post.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CrossedError(ValueError):
    pass


def read_figures(text):
    """{name: value} of the "name = number" lines of a bench log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise CrossedError(f"{name} is printed as {word}")
        if name in figures and figures[name] != value:
            raise CrossedError(f"{name} is printed twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def read_run(folder):
    """Figures of one bench at one corner, from the deck's log and its post step's."""
    folder = Path(folder)
    if not (folder / "run.log").is_file():
        raise CrossedError(f"{folder} holds no run.log")
    figures = {}
    for name in LOGS:
        path = folder / name
        if path.is_file():
            figures.update(read_figures(path.read_text(errors="replace")))
    return figures


def read_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner")
    if not corners:
        raise CrossedError(f"{path} names no corners")
    limits = {}
    for row in config.get("spec", []):
        limits[row["figure"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return corners, limits


def within(value, limit):
    low, high, _ = limit
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(limit):
    low, high, unit = limit
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"{res} R, {cap} C"


def build_table(config_path, runs):
    """Markdown text of the table, and the list of missing figures and failures."""
    corners, limits = read_config(config_path)
    names = [corner["name"] for corner in corners]
    figures = list(FIGURES)
    for figure in limits:
        bench, name = figure.split(".", 1)
        if (bench, name) not in figures:
            figures.append((bench, name))

    measured, problems = {}, []
    for bench in dict.fromkeys(bench for bench, _ in figures):
        for corner in names:
            try:
                measured[bench, corner] = read_run(Path(runs) / bench / corner)
            except CrossedError as failure:
                measured[bench, corner] = {}
                problems.append(f"{bench} at {corner}: {failure}")

    lines = ["| crossing | process | VDD (V) | temperature (C) | R, C |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} "
                     f"| {corner['temp']:g} | {passives(corner)} |")
    lines += ["", "| figure | limit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for bench, name in figures:
        figure = f"{bench}.{name}"
        limit = limits.get(figure)
        cells = []
        for corner in names:
            value = measured[bench, corner].get(name)
            if value is None:
                cells.append("missing")
                problems.append(f"{figure} is missing at {corner}")
            elif limit is not None and not within(value, limit):
                cells.append(f"**{value:.4g}** (fails)")
                problems.append(f"{figure} = {value:.4g} at {corner}, limit {limit_text(limit)}")
            else:
                cells.append(f"{value:.4g}")
        limit_cell = limit_text(limit) if limit else "printed"
        lines.append(f"| {figure} | {limit_cell} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=Path, help="the crossed corners' configuration")
    parser.add_argument("runs", type=Path, help="the spec folder of the signoff sim run")
    parser.add_argument("--out", type=Path, required=True, help="markdown table to write")
    args = parser.parse_args(argv)

    try:
        table, problems = build_table(args.config, args.runs)
    except (OSError, KeyError, tomllib.TOMLDecodeError, CrossedError) as failure:
        print(f"crossed: {failure}", file=sys.stderr)
        return 1
    args.out.write_text(table)
    print(table, end="")
    for problem in problems:
        print(f"crossed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
