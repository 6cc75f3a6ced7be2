from pathlib import Path

import pytest

from restria.netlist import NetlistError, pin_orders, spice_subckt

CASES = Path(__file__).parent / "cases" / "netlist"


def convert(text=None):
    verilog = text if text is not None else (CASES / "gates.v").read_text()
    return spice_subckt(verilog, pin_orders((CASES / "cells.spice").read_text()))


def test_pins_follow_the_library_order():
    lines = convert().splitlines()
    assert lines[0] == ".subckt restria_search refclk en code_1 code_0 locked vdd vss"
    assert lines[1] == "x0 refclk en vss vss vdd vdd _0_ sky130_fd_sc_hd__and2_1"
    assert lines[-1] == ".ends restria_search"


def test_assigns_join_nets_onto_the_ports():
    lines = convert().splitlines()
    # state[1] drives code[1] and locked, which are then one net
    flop = lines[2].split()
    assert flop[0] == "x1" and flop[2] == "code_0" and flop[-2] in ("code_1", "locked")
    tied = [line for line in lines if line.startswith("vjoin_")]
    assert len(tied) == 1 and tied[0].endswith(" 0") and set(tied[0].split()[1:3]) == {"code_1", "locked"}


def test_tie_cell_leaves_its_other_pin_open():
    tie = convert().splitlines()[3].split()
    assert tie[-3].startswith("open_") and tie[-2] == "code_0"


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not in the cell library"):
        convert((CASES / "gates.v").read_text().replace("and2_1", "and3_1"))


def test_garbled_net_fails():
    with pytest.raises(NetlistError, match="unreadable net"):
        convert((CASES / "gates.v").read_text().replace(".B(en)", ".B(en +)"))


def test_missing_pin_fails():
    with pytest.raises(NetlistError, match="unconnected"):
        convert((CASES / "gates.v").read_text().replace(".RESET_B(en)", ""))
