"""Deck assembly for the command benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spice


def test_compose_drops_only_the_cells_that_the_netlist_defines(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\n.include cells/gd_int1.spice\n.include cells/gardelta.spice\n"
                        "Vdd vdd 0 1.8\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt gd_int1 VDD VSS\n.ends gd_int1\n.SUBCKT gd_bias VDD VSS\n.ends\n")
    deck = spice.compose(template, tmp_path / "header.spice", netlist, {"vin": 0.3}, ["* extra"]).splitlines()
    assert deck[0] == "bench title"
    assert deck[2] == f".include {netlist}"
    assert ".include cells/gd_int1.spice" not in deck
    assert ".include cells/gardelta.spice" in deck
    assert deck[-3:] == [".param vin=0.3", "* extra", ".end"]


def test_compose_needs_a_title_and_an_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    for text in (".include cells/gd_int1.spice\n.end\n", "title\nVdd vdd 0 1.8\n"):
        template = tmp_path / "bench.sp"
        template.write_text(text)
        with pytest.raises(spice.SimulationError):
            spice.compose(template, tmp_path / "header.spice", netlist)
