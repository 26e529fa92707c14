"""Convergence run of the lane's integration setting: method, tolerances and maximum step."""

import argparse
import csv
import dataclasses
import math
import os
import re
import signal
import subprocess
import sys
import time
from datetime import datetime
from pathlib import Path

from makeflat.lane import Integration, LaneError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "benches" / "convergence" / "convergence.toml"

# an eye within 2% of the next halving's, and an agreement within 2 percentage points of it
EYE_LIMIT_PCT = 2.0
AGREEMENT_LIMIT_PP = 2.0

PRESENT = {"reltol": 1e-3, "abstol": 1e-6, "vntol": 1e-5}
TIGHT = {"reltol": 1e-4, "abstol": 1e-9, "vntol": 1e-6}
SEED = Integration("trap", 20e-12, **PRESENT)
# by tier: the step chain, then tighter tolerances, then gear; within a tier the longest run
# starts first, so that the last runs to start are short
PLAN = [
    (1, Integration("trap", 10e-12, **PRESENT)),
    (1, Integration("trap", 5e-12, **PRESENT)),
    (2, Integration("trap", 20e-12, **TIGHT)),
    (2, Integration("trap", 10e-12, **TIGHT)),
    (3, Integration("gear", 20e-12, **PRESENT)),
    (3, Integration("gear", 10e-12, **PRESENT)),
]
# only where the trapezoidal chain has not settled between 10 and 5 ps
REFINE = (4, Integration("trap", 2.5e-12, **PRESENT))

CODE_FIGURES = ("ctle_code", "gain_low", "dfe_tap", "dlev", "trim_d_even", "trim_d_odd",
                "trim_e_even", "trim_e_odd")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

# ngspice's own values where a deck gives none
NGSPICE_DEFAULTS = {"method": "trap", "reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6}

# a first guess of the CPU cost, until the runs give their own
HALVING_COST = 2.5
FAMILY_COST = {"tight": 2.2, "gear": 1.3}
OVERHEAD_S = 120.0
POLL_S = 15.0


class ConvergenceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    bench: str
    corner: str
    channel: str

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


CASES = [
    Case("lane14", "ff_cold", "channel/chan_14db.spice"),
    Case("lane14", "ss_cold", "channel/chan_14db.spice"),
    Case("lane02", "ff_cold", "channel/chan_02db.spice"),
    Case("lane02", "ss_cold", "channel/chan_02db.spice"),
]


@dataclasses.dataclass
class Row:
    setting: Integration
    case: Case
    folder: Path
    status: str = "not run"
    figures: dict = dataclasses.field(default_factory=dict)

    @property
    def ok(self):
        return self.status == "ok"

    def value(self, name):
        value = self.figures.get(name)
        return value if isinstance(value, float) else math.nan


# settings

def family(setting):
    return (setting.method, setting.reltol, setting.abstol, setting.vntol)


def family_name(setting):
    tolerances = "present" if setting.reltol == PRESENT["reltol"] and setting.abstol == PRESENT[
        "abstol"] and setting.vntol == PRESENT["vntol"] else "tight"
    return f"{setting.method} {tolerances}"


def folder_name(setting, case):
    return (f"{setting.method}_{setting.max_step * 1e12:g}ps_rel{setting.reltol:g}"
            f"_abs{setting.abstol:g}_vn{setting.vntol:g}_{case.name}")


def short_label(setting):
    return (f"{setting.method} {setting.max_step * 1e12:g} ps, rel {setting.reltol:g}, "
            f"abs {setting.abstol:g}, vn {setting.vntol:g}")


def deck_setting(deck):
    """The integration setting that a lane deck ran with, read from its options and tran lines."""
    text = Path(deck).read_text(errors="replace")
    options = re.findall(r"^\.options?\s+(.*)$", text, re.M | re.I)
    values = dict(NGSPICE_DEFAULTS)
    for line in options:
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            key = key.lower()
            if key == "xmu" and float(value) != 0.5:
                raise ConvergenceError(f"{deck}: damped trapezoidal integration (xmu {value})")
            if key == "method":
                values[key] = value.lower()
            elif key in values:
                values[key] = float(value)
    steps = {step for step in re.findall(r"^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)}
    if len(steps) != 1:
        raise ConvergenceError(f"{deck}: tran lines with maximum steps {sorted(steps)}, one expected")
    step = steps.pop()
    if not step.endswith("p"):
        raise ConvergenceError(f"{deck}: maximum step '{step}' not in ps")
    try:
        return Integration(values["method"], float(step[:-1]) * 1e-12, values["reltol"],
                           values["abstol"], values["vntol"]).check()
    except (ValueError, LaneError) as failure:
        raise ConvergenceError(f"{deck}: {failure}") from None


def same_setting(first, second):
    return first.method == second.method and all(
        math.isclose(getattr(first, name), getattr(second, name), rel_tol=1e-9)
        for name in ("max_step", "reltol", "abstol", "vntol"))


# printouts

def read_printout(path):
    """Figures ("name = value") and the failure line of a lane printout."""
    path = Path(path)
    if not path.is_file():
        return {}, f"no printout {path}"
    figures, failure = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("lane bench failed:"):
            failure = line.split(":", 1)[1].strip()
        match = FIGURE_LINE.match(line.strip())
        if match:
            name, text = match.groups()
            try:
                figures[name] = float(text)
            except ValueError:
                figures[name] = text
    return figures, failure


def status_of(figures, failure, code):
    if failure:
        return f"failed: {failure}"
    if code != 0:
        return f"failed: exit {code}"
    missing = [name for name in ("eye_mv", "model_eye_error_pct", "errors", "cpu_s_per_bit")
               if not isinstance(figures.get(name), float)]
    if missing:
        return f"failed: no {' '.join(missing)} in the printout"
    return "ok"


def code_difference(figures, seed):
    differ = [f"{name} {figures.get(name)} against {seed.get(name)}" for name in CODE_FIGURES
              if figures.get(name) != seed.get(name)]
    return "; ".join(differ)


# runs

class Job:
    def __init__(self, row, command, env, printout, trained_from=None, tier=0):
        self.row, self.command, self.env, self.printout = row, command, env, printout
        self.trained_from, self.tier = trained_from, tier
        self.process = None
        self.started = None
        self.timeout = None


def seed_folder(case, seeds, out):
    """The signoff run folder of a case's seed and the lane's own folder inside it."""
    top = Path(seeds.format(bench=case.bench, corner=case.corner)) if seeds else out / f"seed_{case.name}"
    return top.resolve(), (top / "spec" / case.bench / case.corner).resolve()


def seed_job(case, config, top, lane_dir):
    row = Row(SEED, case, lane_dir)
    command = ["signoff", "sim", str(config), case.bench, "--corner", case.corner, "--samples", "0",
               "--out", str(top)]
    return Job(row, command, dict(os.environ), lane_dir / "command.log")


def lane_job(tier, setting, case, out, seed_top, seed_lane):
    folder = out / folder_name(setting, case)
    row = Row(setting, case, folder)
    command = [str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "makeflat.lane",
               "--corner", case.corner, "--channel", case.channel, "--out", str(folder),
               "--trained-from", str(seed_lane), "--method", setting.method,
               "--maxstep-ps", f"{setting.max_step * 1e12:g}", "--reltol", f"{setting.reltol:g}",
               "--abstol", f"{setting.abstol:g}", "--vntol", f"{setting.vntol:g}"]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT / "python")
    # the seed's ngspice start-up settings, so that only the integration setting differs
    if (seed_top / "spice" / ".spiceinit").is_file():
        env["SPICE_USERINIT_DIR"] = str(seed_top / "spice")
    return Job(row, command, env, folder / "printout.txt", trained_from=seed_lane, tier=tier)


def finished_row(job, code, reason=None):
    """The row of a finished run. A seed is judged by its printout alone, because signoff sim's
    exit status also reflects its own rows."""
    row = job.row
    figures, failure = read_printout(job.printout)
    row.figures = figures
    row.status = reason or status_of(figures, failure, 0 if job.trained_from is None else code)
    if row.ok:
        try:
            ran = deck_setting(row.folder / "lane.sp")
        except (ConvergenceError, OSError) as failure:
            row.status = f"failed: {failure}"
        else:
            if not same_setting(ran, row.setting):
                row.status = f"failed: the deck ran {short_label(ran)}"
    if row.ok and job.trained_from is not None:
        seed_figures, _ = read_printout(job.trained_from / "command.log")
        difference = code_difference(figures, seed_figures)
        if difference:
            row.status = f"failed: codes differ from the seed's ({difference})"
    if job.trained_from is not None:
        (row.folder / "status.txt").write_text(row.status + "\n")
    return row


def done_before(job):
    """The row of a run that finished in an earlier call, or None."""
    status = job.row.folder / "status.txt"
    if job.trained_from is None:
        if (job.row.folder / "lane.sp").is_file() and job.printout.is_file():
            figures, failure = read_printout(job.printout)
            if "eye_mv" in figures or failure:
                return finished_row(job, 0)
        return None
    if status.is_file():
        return finished_row(job, 0, None if status.read_text().strip() == "ok" else
                            status.read_text().strip())
    # a run left by an earlier call that ended before it could record the run
    if not job.printout.is_file():
        return None
    figures, failure = read_printout(job.printout)
    if failure or "cpu_s" in figures:
        return finished_row(job, 1 if failure else 0)
    return None


def start(job, deadline):
    if job.trained_from is not None:
        job.row.folder.mkdir(parents=True, exist_ok=True)
        output = open(job.printout, "w")
    else:
        job.row.folder.parent.parent.parent.mkdir(parents=True, exist_ok=True)
        output = open(job.row.folder.parent.parent.parent.with_suffix(".log"), "w")
    job.process = subprocess.Popen(job.command, cwd=ROOT, env=job.env, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
    output.close()
    job.started = time.time()
    job.timeout = deadline


def stop(job):
    try:
        os.killpg(job.process.pid, signal.SIGTERM)
        job.process.wait(30)
    except subprocess.TimeoutExpired:
        os.killpg(job.process.pid, signal.SIGKILL)
        job.process.wait()
    except ProcessLookupError:
        pass


# cost

def lane_cpu(rows, setting, case):
    for row in rows:
        if row.ok and row.case == case and same_setting(row.setting, setting):
            return row.value("lane_cpu_s")
    return math.nan


def halving_cost(rows, case, guess=HALVING_COST):
    """CPU of a halved step over the step before it, this case's own where it ran."""
    ratios = {}
    for row in rows:
        if not row.ok:
            continue
        finer = dataclasses.replace(row.setting, max_step=row.setting.max_step / 2)
        cost = lane_cpu(rows, finer, row.case)
        if math.isfinite(cost):
            ratios.setdefault(row.case, []).append(cost / row.value("lane_cpu_s"))
    if case in ratios:
        return max(ratios[case])
    every = [ratio for values in ratios.values() for ratio in values]
    return max(every) if every else guess


def estimate(rows, setting, case, guess=HALVING_COST):
    """Wall seconds of a run, from the nearest run of the same family at this case, else the
    seed's with the family's cost."""
    ratio = halving_cost(rows, case, guess)
    same = [row for row in rows if row.ok and row.case == case and family(row.setting) == family(setting)]
    if same:
        nearest = min(same, key=lambda row: abs(math.log2(row.setting.max_step / setting.max_step)))
        steps = math.log2(nearest.setting.max_step / setting.max_step)
        return nearest.value("lane_cpu_s") * ratio ** steps + OVERHEAD_S
    seed = lane_cpu(rows, SEED, case)
    if not math.isfinite(seed):
        seed = 16 * 60.0
    if family(setting) == family(SEED):
        return seed * ratio ** math.log2(SEED.max_step / setting.max_step) + OVERHEAD_S
    kind = "gear" if setting.method == "gear" else "tight"
    factors = []
    for row in rows:
        if row.ok and family(row.setting) == family(setting):
            base = lane_cpu(rows, dataclasses.replace(SEED, max_step=row.setting.max_step), row.case)
            if math.isfinite(base):
                factors.append(row.value("lane_cpu_s") / base)
    factor = max(factors) if factors else FAMILY_COST[kind]
    return seed * factor * ratio ** math.log2(SEED.max_step / setting.max_step) + OVERHEAD_S


# judgement

def comparisons(rows):
    """Each setting against its halved step, case by case."""
    found = []
    for row in rows:
        finer = dataclasses.replace(row.setting, max_step=row.setting.max_step / 2)
        partner = next((other for other in rows if other.case == row.case
                        and same_setting(other.setting, finer)), None)
        if partner is None:
            continue
        entry = {"setting": row.setting, "case": row.case, "coarse": row, "fine": partner}
        if row.ok and partner.ok:
            eye, fine_eye = row.value("eye_mv"), partner.value("eye_mv")
            entry["eye_pct"] = abs(eye - fine_eye) / fine_eye * 100
            entry["agreement_pp"] = abs(row.value("model_eye_error_pct")
                                        - partner.value("model_eye_error_pct"))
            entry["settled"] = (entry["eye_pct"] < EYE_LIMIT_PCT
                                and entry["agreement_pp"] < AGREEMENT_LIMIT_PP)
        found.append(entry)
    return found


def decide(rows):
    """Settled settings with their CPU over the four cases, cheapest first."""
    found = comparisons(rows)
    settled = []
    for setting in unique_settings(rows):
        entries = [entry for entry in found if same_setting(entry["setting"], setting)]
        cases = {entry["case"] for entry in entries if entry.get("settled")}
        if len(cases) == len(CASES):
            cost = sum(entry["coarse"].value("cpu_s_per_bit") for entry in entries)
            settled.append((cost, setting))
    settled.sort(key=lambda item: item[0])
    return settled, found


def unique_settings(rows):
    settings = []
    for row in rows:
        if not any(same_setting(row.setting, setting) for setting in settings):
            settings.append(row.setting)
    return settings


# tables

def number(value, digits):
    return f"{value:.{digits}f}" if isinstance(value, float) and math.isfinite(value) else ""


def write_tables(rows, out):
    with open(out / "convergence.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["method", "max_step_ps", "reltol", "abstol", "vntol", "case", "eye_mv",
                         "model_eye_error_pct", "errors", "bits", "cpu_s_per_bit", "lane_cpu_s",
                         "status", "folder"])
        for row in rows:
            setting = row.setting
            writer.writerow([setting.method, f"{setting.max_step * 1e12:g}", f"{setting.reltol:g}",
                             f"{setting.abstol:g}", f"{setting.vntol:g}", row.case.name,
                             number(row.value("eye_mv"), 2),
                             number(row.value("model_eye_error_pct"), 2),
                             number(row.value("errors"), 0), number(row.value("bits"), 0),
                             number(row.value("cpu_s_per_bit"), 3),
                             number(row.value("lane_cpu_s"), 0), row.status, row.folder])

    settled, found = decide(rows)
    lines = ["| setting | case | eye (mV) | agreement (%) | errors | CPU s a bit | status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {short_label(row.setting)} | {row.case.name} | "
                     f"{number(row.value('eye_mv'), 1)} | "
                     f"{number(row.value('model_eye_error_pct'), 2)} | "
                     f"{number(row.value('errors'), 0)} | {number(row.value('cpu_s_per_bit'), 2)} | "
                     f"{row.status} |")
    lines += ["", "| setting | case | eye against the halved step (%) | "
              "agreement against the halved step (points) | settled |", "|---|---|---|---|---|"]
    for entry in found:
        verdict = ("yes" if entry["settled"] else "no") if "settled" in entry else "not compared"
        lines.append(f"| {short_label(entry['setting'])} | {entry['case'].name} | "
                     f"{number(entry.get('eye_pct', math.nan), 2)} | "
                     f"{number(entry.get('agreement_pp', math.nan), 2)} | {verdict} |")
    lines.append("")
    lines.append(f"Rule: a setting is settled when, on every one of the {len(CASES)} cases, its eye "
                 f"is within {EYE_LIMIT_PCT:g}% of the eye at half its maximum step and its model "
                 f"agreement within {AGREEMENT_LIMIT_PP:g} percentage points of that run's; the "
                 "cheapest settled setting by CPU seconds a bit summed over the cases is chosen.")
    if settled:
        cost, setting = settled[0]
        lines.append(f"Chosen: {short_label(setting)} ({cost:.2f} CPU s a bit over the cases).")
    else:
        lines.append("Chosen: none, no setting settled on every case.")
    (out / "convergence.md").write_text("\n".join(lines) + "\n")
    return settled


# schedule

def clock(text):
    if text is None:
        return None
    hour, minute = (int(part) for part in text.split(":"))
    return datetime.now().replace(hour=hour, minute=minute, second=0, microsecond=0).timestamp()


def run(options):
    out = options.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    deadline, last_start = clock(options.deadline), clock(options.last_start)
    rows, pending, running, external, seeds = [], [], [], [], {}

    # seeds given from outside may still be running, and count against the jobs until they end
    for case in CASES:
        top, lane_dir = seed_folder(case, options.seeds, out)
        seeds[case] = (top, lane_dir)
        job = seed_job(case, options.config.resolve(), top, lane_dir)
        rows.append(job.row)
        if options.seeds:
            if not top.is_dir():
                raise ConvergenceError(f"no seed run {top}")
            external.append(job)
        elif done_before(job) is None:
            pending.append(job)
    for tier, setting in PLAN:
        for case in CASES:
            job = lane_job(tier, setting, case, out, *seeds[case])
            rows.append(job.row)
            if done_before(job) is None and not options.table_only:
                pending.append(job)
    refined = set()
    if options.table_only:
        for job in external:
            done_before(job)
        write_tables(rows, out)
        return rows
    write_tables(rows, out)

    while pending or running or external:
        now = time.time()
        for job in list(external):
            if done_before(job) is not None:
                external.remove(job)
                link = out / folder_name(SEED, job.row.case)
                if not link.exists():
                    link.symlink_to(job.row.folder)
                print(f"{time.strftime('%H:%M')} seed {job.row.case.name}: {job.row.status}", flush=True)
                write_tables(rows, out)
        for job in list(running):
            code = job.process.poll()
            if code is None and job.timeout is not None and now > job.timeout:
                stop(job)
                finished_row(job, -1, f"timed out after {(now - job.started) / 60:.0f} min")
            elif code is not None:
                finished_row(job, code)
            else:
                continue
            running.remove(job)
            print(f"{time.strftime('%H:%M')} {short_label(job.row.setting)} {job.row.case.name}: "
                  f"{job.row.status}", flush=True)
            write_tables(rows, out)

        for case in CASES:
            if case in refined:
                continue
            tier, refine = REFINE
            coarse = next((row for row in rows if row.case == case
                           and same_setting(row.setting, dataclasses.replace(refine, max_step=10e-12))), None)
            fine = next((row for row in rows if row.case == case
                         and same_setting(row.setting, dataclasses.replace(refine, max_step=5e-12))), None)
            if coarse and fine and coarse.ok and fine.ok:
                refined.add(case)
                entry = next(entry for entry in comparisons([coarse, fine]))
                if not entry["settled"]:
                    job = lane_job(tier, refine, case, out, *seeds[case])
                    rows.append(job.row)
                    if done_before(job) is None:
                        pending.append(job)

        pending.sort(key=lambda job: (job.tier, -estimate(rows, job.row.setting, job.row.case,
                                                          options.halving_cost)))
        for job in list(pending):
            if len(running) + len(external) >= options.jobs:
                break
            seed_row = next(row for row in rows if row.case == job.row.case
                            and same_setting(row.setting, SEED))
            if job.trained_from is not None and not seed_row.ok:
                if seed_row.status.startswith(("failed", "timed out")):
                    pending.remove(job)
                    job.row.status = "not run: the seed run failed"
                continue
            cost = estimate(rows, job.row.setting, job.row.case, options.halving_cost)
            if last_start is not None and now > last_start:
                continue
            if deadline is not None and now + cost > deadline:
                job.row.status = f"not run: an estimated {cost / 60:.0f} min would end after the deadline"
                continue
            pending.remove(job)
            start(job, deadline if deadline is not None else now + 3 * cost)
            running.append(job)
            job.row.status = "running"
            print(f"{time.strftime('%H:%M')} start {short_label(job.row.setting)} {job.row.case.name}, "
                  f"estimate {cost / 60:.0f} min", flush=True)

        if not running and not external:
            break
        time.sleep(POLL_S)

    for job in pending:
        if job.row.status in ("not run", "running"):
            job.row.status = "not run: after the last start time"
    write_tables(rows, out)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="makeflat.convergence", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "convergence")
    parser.add_argument("--jobs", type=int, default=4, help="lane runs at once")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--seeds", help="signoff run folders of finished seed runs, with {bench} "
                        "and {corner} in place of the case's (default: run them into --out)")
    parser.add_argument("--last-start", metavar="HH:MM", help="start no run after this time")
    parser.add_argument("--deadline", metavar="HH:MM",
                        help="start no run estimated to end after this time, and stop any still running")
    parser.add_argument("--halving-cost", type=float, default=HALVING_COST,
                        help="CPU of a halved step over the step before it, until the runs measure it")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table and the decision from the runs already made")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        rows = run(options)
    except (ConvergenceError, OSError, ValueError) as failure:
        print(f"convergence run failed: {failure}", file=sys.stderr)
        return 1
    settled = decide(rows)[0]
    print((options.out / "convergence.md").read_text())
    return 0 if settled else 1


if __name__ == "__main__":
    sys.exit(main())
