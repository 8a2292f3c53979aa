"""Deck rewriting of the mismatch split."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import mismatch_split

CASE = Path(__file__).resolve().parent / "cases" / "mismatch_split"


def run_folder(tmp_path, spiceinit=True):
    """A tran_dc run folder as signoff leaves it, on the case's files."""
    deck = [
        "mismatch split test",
        f".include {CASE / 'header.spice'}",
        f".include {CASE / 'cells.spice'}",
        ".include cells/top.spice",
        ".param vin=0.3 vcm=0.9",
        ".include bench.inc",
        ".tran 5n 1u",
        ".param vin=0.3",
        ".end",
    ]
    (tmp_path / "tran_dc.sp").write_text("\n".join(deck) + "\n")
    if spiceinit:
        (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{CASE}' )\n")
    return tmp_path


def wrapped(netlist):
    """{(cell, instance): mismatch_factor of its wrapper} and the wrapper bodies' device lines."""
    factors = dict(re.findall(r"^\.subckt (mm_\w+) .*\n\.param mismatch_factor=(\S+)$", netlist, re.MULTILINE))
    bodies = dict(re.findall(r"^\.subckt (mm_\w+) .*\n.*\n(X0 .*)$", netlist, re.MULTILINE))
    result, lines, cell = {}, {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0][0] == "X" and words[-1] in factors and not cell.startswith("mm_"):
            result[(cell, words[0])] = float(factors[words[-1]])
            lines[(cell, words[0])] = bodies[words[-1]]
    return result, lines


def test_only_the_input_pair_keeps_its_mismatch(tmp_path):
    out = tmp_path / "split"
    deck, counts, _ = mismatch_split.write(run_folder(tmp_path), "ota1.input", out)
    factors, _ = wrapped((out / "split.spice").read_text())
    assert {key for key, factor in factors.items() if factor == 1} == {("gd_int1", "X0")}
    assert len(factors) == 11 + 2 + 2 + 3
    assert counts["ota1.input"] == 1 and counts["switches"] == 1 + 1 + 2 * 2


def test_groups_of_the_flat_integrator(tmp_path):
    expected = {"X0": "ota1.input", "X1": "moscap1", "X2": "ota1.sink", "X3": "ota1.top", "X4": "ota1.rest",
                "X5": "ota1.rest", "X6": "cmfb1", "X7": "cmfb1", "X8": "switches", "X9": "caps",
                "X10": "ota1.rest"}
    out = tmp_path / "split"
    for group in set(expected.values()):
        mismatch_split.write(run_folder(tmp_path), group, out)
        factors, _ = wrapped((out / "split.spice").read_text())
        on = {name for (cell, name), factor in factors.items() if cell == "gd_int1" and factor == 1}
        assert on == {name for name, owner in expected.items() if owner == group}, group


def test_parameters_and_order_kept(tmp_path):
    out = tmp_path / "split"
    mismatch_split.write(run_folder(tmp_path), "none", out)
    netlist = (out / "split.spice").read_text()
    factors, bodies = wrapped(netlist)
    assert set(factors.values()) == {0.0}
    assert bodies[("gd_bias", "Xna")] == ("X0 t0 t1 t2 t3 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 ad=0.58 as=0.58 "
                                         "pd=4.58 ps=4.58")
    assert bodies[("gd_int1", "X4")] == "X0 t0 t1 t2 sky130_fd_pr__res_high_po_0p35 l=35.67"
    top = netlist[netlist.index(".subckt gardelta"):]
    names = [line.split()[0] for line in top.splitlines()[1:8]]
    assert names == ["Xbias", "XpreInvN", "XdacPN", "XCs1P", "Xint1", "XsuX1P", "XsuX1N"]
    assert "gd_ota" not in netlist and "Xota" not in netlist


def test_deck_takes_the_rewritten_netlist(tmp_path):
    out = tmp_path / "split"
    deck, _, _ = mismatch_split.write(run_folder(tmp_path), "caps", out)
    lines = deck.read_text().splitlines()
    assert lines[1:3] == [f".include {out / 'header.spice'}", f".include {out / 'split.spice'}"]
    assert f".include {CASE / 'bench.inc'}" in lines
    assert not any("top.spice" in line for line in lines)
    assert (out / "header.spice").read_text() == (CASE / "header.spice").read_text()
    assert mismatch_split.parameter(deck.read_text(), "vin") == 0.3


def test_factor_reaches_the_chosen_group(tmp_path):
    out = tmp_path / "split"
    mismatch_split.write(run_folder(tmp_path), "ota1", out, factor=0.5)
    factors, _ = wrapped((out / "split.spice").read_text())
    assert {key[1] for key, factor in factors.items() if factor == 0.5} == {"X0", "X2", "X3", "X4", "X5", "X10"}


def test_invert_leaves_the_group_out(tmp_path):
    out = tmp_path / "split"
    mismatch_split.write(run_folder(tmp_path), "ota1", out, invert=True)
    factors, _ = wrapped((out / "split.spice").read_text())
    off = {key for key, factor in factors.items() if factor == 0}
    assert off == {("gd_int1", name) for name in ("X0", "X2", "X3", "X4", "X5", "X10")}


@pytest.mark.parametrize("group", ["ota", "nokit", "", "ota1.", "all,none"])
def test_unknown_group_fails(tmp_path, group):
    with pytest.raises(mismatch_split.SplitError):
        mismatch_split.write(run_folder(tmp_path), group, tmp_path / "split")


def test_device_without_group_fails():
    text = (".subckt gardelta VDD VSS\nXodd A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(mismatch_split.SplitError, match="Xodd"):
        mismatch_split.rewrite(text, mismatch_split.selected("all"), ["gardelta"])


def test_schematic_integrator_fails():
    text = (".subckt gd_int1 VDD VSS\nXota VDD VSS gd_ota\n.ends\n"
            ".subckt gd_ota VDD VSS\nXM VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(mismatch_split.SplitError, match="flat extraction"):
        mismatch_split.rewrite(text, mismatch_split.selected("all"), ["gd_int1"])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(mismatch_split.SplitError, match="spiceinit"):
        mismatch_split.write(run_folder(tmp_path, spiceinit=False), "all", tmp_path / "split")
    with pytest.raises(mismatch_split.SplitError, match="tran_dc.sp"):
        mismatch_split.write(tmp_path / "nothing", "all", tmp_path / "split")
    with pytest.raises(mismatch_split.SplitError, match="no .param vdd"):
        mismatch_split.parameter("* header\n.param vin=0.3\n", "vdd")
