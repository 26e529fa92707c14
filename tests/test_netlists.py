import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))


def node_names(text):
    """Net names of a flat xschem netlist: every word before the model or value of each card."""
    names = set()
    cards = re.sub(r"\n\+", " ", text).splitlines()
    for card in cards:
        words = card.split()
        if not words or words[0].startswith(("*", ".")):
            if words and words[0].lower() == ".subckt":
                names.update(words[2:])
            continue
        kind = words[0][0].lower()
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "rcl":
            nodes = words[1:3]
        else:
            continue
        names.update(nodes)
    return names


def case_clashes(names):
    seen = {}
    for name in names:
        seen.setdefault(name.lower(), set()).add(name)
    return sorted(tuple(sorted(group)) for group in seen.values() if len(group) > 1)


def test_clash_found_in_both_orders():
    assert case_clashes({"q_b", "Q_b", "out"}) == [("Q_b", "q_b")]
    assert case_clashes({"Q_b", "q_b", "out"}) == [("Q_b", "q_b")]
    assert case_clashes({"a", "b"}) == []


def test_node_names_read_devices_and_ports():
    text = ".subckt cell A B VDD\nXM1 A B q_b VDD sky130_fd_pr__nfet_01v8 L=0.15 W=1\n" \
           "+ nf=1\nC1 Q_b 0 1f m=1\n.ends\n"
    assert {"A", "B", "VDD", "q_b", "Q_b"} <= node_names(text)
    assert case_clashes(node_names(text)) == [("Q_b", "q_b")]


@pytest.mark.parametrize("cell", CELLS)
def test_no_nets_differ_only_in_case(cell):
    # ngspice folds case, so two such names are one net
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make netlists"
    assert case_clashes(node_names(netlist.read_text())) == []
