from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "demux4": "din clk800 clk400 clk200 dout[3] dout[2] dout[1] dout[0] VDD VSS",
    "clk_div": "clk800 clk400 clk200 clk100 rst VDD VSS",
    "clk_buf": "ck_p ck_n clk_even clk_odd VDD VSS",
}


def subckt_line(text):
    words = []
    for line in text.splitlines():
        if words and line.startswith("+"):
            words += line[1:].split()
        elif words:
            break
        elif line.startswith(".subckt "):
            words = line.split()
    return words


# a bus pin netlists as one comma-joined port that ngspice takes without
# complaint, so every bit must be its own pin and dout[0] must come last
@pytest.mark.parametrize("cell", sorted(PORTS))
def test_subckt_ports(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    words = subckt_line(netlist.read_text())
    assert words[:2] == [".subckt", cell]
    assert words[2:] == PORTS[cell].split()
