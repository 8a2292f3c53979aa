"""Figures of the sequencer's command bench, from known vvp output and from a sequencer that never resets."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import seq_bench

CASES = Path(__file__).resolve().parent / "cases"

OUTPUT = """FAIL seq_bench.unit[0].check.check at 12795.3 ns (clock): CLKEN RST READY 101, expected 100, 4 clocks since release
checkpoints = 23852
failures = 3
x_outputs = 1
benches/seq_bench.sv:238: $finish called at 90292968750 (100fs)
"""


def test_figures_of_known_output():
    assert seq_bench.parse(OUTPUT) == {"checkpoints": 23852, "failures": 3, "x_outputs": 1}


def test_totals_over_both_runs():
    runs = {"rtl": seq_bench.parse(OUTPUT),
            "gates": seq_bench.parse(OUTPUT.replace("failures = 3", "failures = 4"))}
    assert seq_bench.totals(runs) == {"failures": 7, "x_outputs": 2}


@pytest.mark.parametrize("output", [
    OUTPUT.replace("x_outputs = 1\n", ""),
    OUTPUT.replace("failures = 3", "failures = 3x"),
    OUTPUT.replace("failures = 3", "failures = -3"),
    OUTPUT.replace("failures = 3", "failures = "),
    OUTPUT + "failures = 0\n",
    "",
])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse(output)


def test_no_runs_fail():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.totals({})


def test_missing_kit_fails(tmp_path):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.gate_sources(tmp_path / "nokit")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.gate_sources("/opt/pdk", tmp_path / "gd_seq.v")


def test_bench_exits_non_zero_on_failed_compile(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "gd_seq.sv"
    broken.write_text("module gd_seq (input logic CLK;\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(seq_bench, "rtl_sources", lambda: ([], [broken]))
    assert seq_bench.main() != 0
    assert "iverilog exited" in capsys.readouterr().err


# Icarus must be installed, so a missing simulator fails this test
def test_unknown_outputs_after_reset_are_counted(tmp_path):
    figures = seq_bench.simulate("xout", *seq_bench.rtl_sources(CASES / "gd_seq_xout.sv"), tmp_path)
    assert figures["x_outputs"] > 0
