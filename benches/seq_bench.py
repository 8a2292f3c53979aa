#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus, on the RTL and on the synthesised cell netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "seq_bench.sv"
RTL = ROOT / "rtl" / "gd_seq.sv"
NETLIST = ROOT / "build" / "gd_seq" / "gd_seq.v"
CELL_MODELS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
FIGURES = ("checkpoints", "failures", "x_outputs")
TOTALS = ("failures", "x_outputs")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
REPORT_LINE = re.compile(r"^(FAIL|UNKNOWN) ")


class BenchError(RuntimeError):
    pass


def parse(output):
    """The bench's figures from its vvp output; each must be printed once as a whole number."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's output")
    return found


def totals(runs):
    """Sums of the gated figures over the runs, which map a run's name to its figures."""
    if not runs:
        raise BenchError("no runs")
    return {name: sum(figures[name] for figures in runs.values()) for name in TOTALS}


def rtl_sources(design=RTL):
    return [], [Path(design)]


# the kit's cell models are read in their functional form with unit delays, as in make test-seq-gates
def gate_sources(pdk_root, netlist=NETLIST):
    netlist = Path(netlist)
    models = Path(pdk_root) / CELL_MODELS
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, make seq builds it")
    files = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing, check PDK_ROOT")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(models)], [netlist] + files


def simulate(name, options, design_files, run_dir):
    """Compiles the bench around the design files, runs it in run_dir and returns its figures."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    program = run_dir / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", *options, "-o", str(program), str(BENCH),
                       *(str(path) for path in design_files)]
    steps = [("iverilog", compile_command, run_dir / f"{name}_compile.log"),
             ("vvp", ["vvp", "-n", str(program)], run_dir / f"{name}.log")]
    for tool, command, log_path in steps:
        try:
            process = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError(f"{tool} is not installed") from None
        log = process.stdout + process.stderr
        log_path.write_text(log)
        if process.returncode != 0:
            last = log.strip().splitlines()[-1:] or ["no output"]
            raise BenchError(f"{name}: {tool} exited with {process.returncode}: {last[0]}")
    for line in process.stdout.splitlines():
        if REPORT_LINE.match(line):
            print(f"{name}: {line}")
    try:
        return parse(process.stdout)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    try:
        if "SIGNOFF_DIR" not in os.environ:
            raise BenchError("not run by signoff: SIGNOFF_DIR is not set")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        runs = {
            "rtl": simulate("rtl", *rtl_sources(), run_dir),
            "gates": simulate("gates", *gate_sources(pdk_root), run_dir),
        }
        summary = totals(runs)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    for name, figures in runs.items():
        for figure in FIGURES:
            print(f"{figure}_{name} = {figures[figure]}")
    for figure in TOTALS:
        print(f"{figure} = {summary[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
