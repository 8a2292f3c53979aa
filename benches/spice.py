"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice settings that the kit models and our includes need in a command's own run
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


INCLUDED_CELL = re.compile(r"^\.include\s+cells/(\w+)\.spice\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def _defined_cell(line, defined):
    """True where line includes a cell of ours that the netlist already defines."""
    found = INCLUDED_CELL.match(line.strip())
    return bool(found) and found[1].lower() in defined


def compose(template, header, netlist, params=None, extra=()):
    """The template deck with the corner header and cells after its title line.

    The template's own includes of cells that the netlist defines are dropped, as signoff does for a deck.
    params override the template's own .param defaults; extra lines go before .end.
    """
    lines = Path(template).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise SimulationError(f"{template}: a deck starts with a title line")
    defined = {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    body = [line for line in lines[1:] if not _defined_cell(line, defined)]
    end = next((i for i, line in enumerate(body) if line.strip().lower() == ".end"), None)
    if end is None:
        raise SimulationError(f"{template}: no .end line")
    deck += body[:end]
    deck += [f".param {name}={value}" for name, value in (params or {}).items()]
    deck += list(extra)
    deck.append(".end")
    return "\n".join(deck) + "\n"


def run(deck_text, run_dir, name):
    """Runs one deck in batch mode in run_dir and returns its log; raises on any error."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    (run_dir / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}")
    for pattern in ERROR_PATTERNS:
        found = pattern.search(log)
        if found:
            line = log[found.start():].splitlines()[0]
            raise SimulationError(f"{name}: {line.strip()}")
    return log
