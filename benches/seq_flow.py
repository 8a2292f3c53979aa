#!/usr/bin/env python3
"""Wake-up sequencer through the stock ORFS flow on sky130hd, timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "gd_seq"
CONFIG = DESIGN / "config.mk"
SDC = DESIGN / "constraint.sdc"
VARIANT = "seq"
CORNERS = ("slow", "fast")

STA_SCRIPT = """\
foreach library $::env(SEQ_LIBERTY) { read_liberty $library }
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""

ANTENNA_SCRIPT = """\
read_db $::env(SEQ_ODB)
check_antennas -report_file $::env(SEQ_ANTENNA_REPORT)
"""


class FlowError(Exception):
    pass


# report parsing

def number(text, pattern, what):
    """The single value that pattern captures in text; anything else is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what}: unreadable value {found[0]!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: value {found[0]!r} is not finite")
    return value


def slacks(text):
    """Setup and hold slack in ns from an OpenSTA report."""
    setup = number(text, r"^worst slack max (\S+)\s*$", "setup slack")
    hold = number(text, r"^worst slack min (\S+)\s*$", "hold slack")
    return setup, hold


def drc_count(route_log, drc_report):
    """Detailed-route violations, from the router's last count and from its report, whichever is larger."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("route log: no violation count")
    return max(int(counts[-1]), len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE)))


def antenna_count(text):
    """Antenna violations from check_antennas, nets or pins, whichever is larger."""
    nets = number(text, r"ANT-0002\] Found (\S+) net violations", "antenna nets")
    pins = number(text, r"ANT-0001\] Found (\S+) pin violations", "antenna pins")
    return int(max(nets, pins))


def worst(by_corner):
    """The lowest slack of all corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(by_corner.values())


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# tools

def run(command, log, env, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed with code {result.returncode}, see {log}\n{tail}")


def flow_variables(make, names, env, cwd):
    text = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True,
                          env=env, cwd=cwd).stdout
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the flow does not give {name}")
        values[name] = found[0].split()
    return values


def openroad(script, log, env, run_dir):
    tcl = run_dir / (log.stem + ".tcl")
    tcl.write_text(script)
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], log, env, run_dir)
    return read(log)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    # Yosys's abc hangs with TERM unset or dumb and a long TMPDIR. A parent make's
    # flags are dropped so the flow runs one job at a time.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(TMPDIR="/tmp", TERM="xterm")

    # The flow is run from the run folder, so nothing lands in the project or in FLOW_HOME.
    make = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1"]

    start = time.monotonic()
    run(make + ["finish"], run_dir / "flow.log", env, run_dir)
    libraries = flow_variables(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES"], env, run_dir)

    results = work / "results" / "sky130hd" / "gd_seq" / VARIANT
    reports = work / "reports" / "sky130hd" / "gd_seq" / VARIANT
    logs = work / "logs" / "sky130hd" / "gd_seq" / VARIANT
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # timing, one corner a session
    setup, hold = {}, {}
    for corner in CORNERS:
        env.update(SEQ_LIBERTY=" ".join(libraries[f"{corner.upper()}_LIB_FILES"]),
                   SEQ_ODB=str(results / "6_final.odb"), SEQ_SDC=str(SDC), SEQ_SPEF=str(results / "6_final.spef"))
        setup[corner], hold[corner] = slacks(openroad(STA_SCRIPT, run_dir / f"sta_{corner}.log", env, run_dir))

    # routing and antennas
    drc = drc_count(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    env.update(SEQ_ANTENNA_REPORT=str(run_dir / "antenna.rpt"))
    antennas = antenna_count(openroad(ANTENNA_SCRIPT, run_dir / "antenna.log", env, run_dir))

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"setup_slack_ns = {worst(setup):.3f}")
    print(f"hold_slack_ns = {worst(hold):.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
