"""Running ngspice decks in a run folder, with the corner's header and the cell netlists."""

import os
import re
import subprocess
from pathlib import Path

from makeflat import spiceio

ROOT = Path(__file__).resolve().parents[2]

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_hot": ("ss", 1.71, 105),
    "ss_cold": ("ss", 1.71, -40),
    "ff_cold": ("ff", 1.89, -40),
}


class SimulationError(RuntimeError):
    pass


def under_signoff():
    return "SIGNOFF_DIR" in os.environ


def subckt_blocks(text):
    """{name: text} of every top-level .subckt block."""
    blocks = {}
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)
    for match in pattern.finditer(text):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def write_header(run_dir, corner):
    """Model library, temperature and supply of a corner, for runs outside signoff."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner}")
    process, vdd, temp = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = Path(run_dir) / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
                      f".temp {temp}\n.param vdd={vdd}\n")
    return header, vdd


def netlist_includes(run_dir, cells, corner, signoff):
    """Header and cell netlists for a deck, the supply, and the cells with no netlist.

    Under signoff these are $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it the header is
    written into the run folder from the corner, and each cell comes from build/xschem.
    """
    run_dir = Path(run_dir).resolve()
    if signoff:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as name:
            raise SimulationError(f"signoff run without {name.args[0]}") from None
        present = set(subckt_blocks(netlist.read_text()))
        missing = [cell for cell in cells if cell not in present]
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        return [header, netlist], vdd, missing

    header, vdd = write_header(run_dir, corner)
    includes = [header]
    missing = []
    for cell in cells:
        netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
        if netlist.is_file():
            includes.append(netlist)
        else:
            missing.append(cell)
    return includes, vdd, missing


def run(run_dir, deck_name, deck_text, raw_names):
    """Write and run one deck; return ({raw name: {vector: array}}, CPU seconds)."""
    run_dir = Path(run_dir)
    (run_dir / deck_name).write_text(deck_text)

    # outside signoff the run folder gets the same start-up settings that signoff gives
    spiceinit = run_dir / ".spiceinit"
    if "SPICE_USERINIT_DIR" not in os.environ and not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ngbehavior=hsa\n")

    log = run_dir / (Path(deck_name).stem + ".log")
    raws = [run_dir / name for name in raw_names]
    for raw in raws:
        if raw.exists():
            raw.unlink()

    # the child's own usage, so that runs in parallel threads are counted apart
    process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck_name], cwd=run_dir,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace") if log.exists() else ""
    failures = [line for line in text.splitlines()
                if re.match(r"\s*(error|\*\*\* error|fatal)", line, re.I)
                or "timestep too small" in line.lower()]
    absent = [raw.name for raw in raws if not raw.exists()]
    if process.returncode != 0 or failures or absent:
        detail = "; ".join(failures[:3]) or (f"no {', '.join(absent)}" if absent
                                               else f"exit {process.returncode}")
        raise SimulationError(f"ngspice failed on {deck_name} ({detail}), see {log}")
    return {raw.name: spiceio.read_raw(raw) for raw in raws}, cpu


def pick(waves, probes, raw):
    """{key: vector} for probes given as {key: ngspice name}, with i(x) found as x#branch."""
    vectors = {}
    for key, probe in probes.items():
        name = probe.lower()
        if name not in waves and name.startswith("i("):
            name = name[2:-1] + "#branch"
        if name not in waves:
            raise SimulationError(f"{raw} holds no {probe}")
        vectors[key] = waves[name]
    return vectors
