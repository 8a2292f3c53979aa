#!/usr/bin/env python3
"""Rerun a tran_dc mismatch sample with the kit's mismatch left on in one group of devices only."""

import argparse
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spice, tran_dc
from measure import waveform

GROUPS = {
    "ota1.input": "OTA 1 input pair (gd_int1, gates on OTAP and OTAN)",
    "ota1.sink": "OTA 1 folding current sinks (gd_int1, gates on CMC)",
    "ota1.top": "OTA 1 output-branch PMOS sources and cascodes (gd_int1)",
    "ota1.rest": "OTA 1 tail, bias branch, NMOS cascodes, resistors and power-down (gd_int1)",
    "cmfb1": "int1's CMFB switches (gd_int1)",
    "moscap1": "int1's integrating MOSCAPs (gd_int1)",
    "switches": "gd_tg, gd_bootsw, the top level's DAC and plate switches, both integrators' preset switches",
    "caps": "every MIM capacitor",
    "int2": "gd_ota2, gd_cmfb and gd_moscap, all inside gd_int2",
    "comp": "gd_comp",
    "bias": "gd_bias",
    "clkgen": "gd_clkgen",
    "logic": "gd_seq with its standard cells, the top level's preset and bit-output gates",
}

# whole cells, apart from their MIM capacitors
CELL_GROUPS = {
    "gd_bias": "bias",
    "gd_ota2": "int2",
    "gd_cmfb": "int2",
    "gd_moscap": "int2",
    "gd_bootsw": "switches",
    "gd_tg": "switches",
    "gd_clkgen": "clkgen",
    "gd_comp": "comp",
    "gd_seq": "logic",
}

TOP_GROUPS = (
    (re.compile(r"^X(dac|s\d)", re.IGNORECASE), "switches"),
    (re.compile(r"^X(pd|pre|bs)", re.IGNORECASE), "logic"),
)

KIT = "sky130_fd_pr__"
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_\d$", re.IGNORECASE)
INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)
SOURCEPATH = re.compile(r"sourcepath\s*=\s*\(.*'([^']+)'\s*\)")


class SplitError(ValueError):
    pass


def selected(group, factor=1.0, invert=False):
    """{device group: mismatch factor} for a group name, 'all' or 'none'; a prefix such as ota1 takes its parts.

    invert leaves the mismatch on everywhere but in the named group.
    """
    if group == "all":
        chosen = set(GROUPS)
    elif group == "none":
        chosen = set()
    else:
        chosen = {name for name in GROUPS if name == group or name.startswith(group + ".")}
        if not chosen:
            raise SplitError(f"no device group {group!r}: {', '.join(sorted(GROUPS))}, all or none")
    if invert:
        chosen = set(GROUPS) - chosen
    return {name: (factor if name in chosen else 0.0) for name in GROUPS}


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def instance(line):
    """(name, nodes, subcircuit, parameters) of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise SplitError(f"not an instance: {line}")
    return words[0], positional[1:-1], positional[-1], [word for word in words if "=" in word]


def inline(path, root, seen=()):
    """The text of a netlist file with its .include lines replaced by the files they name."""
    path = Path(path)
    if path in seen:
        raise SplitError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror}") from None
    out = []
    for line in text.splitlines():
        found = INCLUDE.match(line.strip())
        if found:
            out.append(inline(resolve(found[1], root), root, seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def resolve(name, root):
    path = Path(name)
    return path if path.is_absolute() else Path(root) / path


def subcircuits(text):
    """{name: (header line, body lines)} in order; a later definition of a name is ignored, as in ngspice."""
    cells = {}
    current = None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SplitError(f"nested .subckt: {line}")
            current = (line.split()[1].lower(), line, [])
        elif keyword == ".ends":
            if current is None:
                raise SplitError(".ends without .subckt")
            name, header, body = current
            cells.setdefault(name, (header, body))
            current = None
        elif current is not None:
            current[2].append(line)
        elif keyword[0] == "x":
            raise SplitError(f"instance outside a subcircuit: {line}")
    if current is not None:
        raise SplitError(f"{current[0]} has no .ends")
    return cells


def pins(header):
    return {word for word in header.split()[2:] if "=" not in word}


def int1_group(nodes, model, internal):
    """Device group of a kit device in the flat extraction of gd_int1, from the nets it touches."""
    if MIM.match(model):
        return "caps"
    if any(node.startswith("xcmfb_") or node == "CMFB" for node in nodes):
        return "cmfb1"
    if len(nodes) != 4:
        if any(node in internal for node in nodes):
            return "ota1.rest"
        raise SplitError(f"gd_int1: no group for {model} on {' '.join(nodes)}")
    drain, gate, source, body = nodes
    if drain == source == body and gate in ("OUTP", "OUTN"):
        return "moscap1"
    if gate in ("PRE", "PREB"):
        return "switches"
    if gate in ("OTAP", "OTAN"):
        return "ota1.input"
    if gate == "CMC":
        return "ota1.sink"
    if {drain, source} & {"xota_srcp", "xota_srcn"}:
        return "ota1.top"
    if any(node in internal for node in nodes):
        return "ota1.rest"
    raise SplitError(f"gd_int1: no group for {model} on {' '.join(nodes)}")


def device_group(cell, header, name, nodes, model):
    """Device group of one kit device instantiated in cell."""
    if MIM.match(model):
        return "caps"
    if cell in CELL_GROUPS:
        return CELL_GROUPS[cell]
    if cell.startswith("sky130_fd_sc_"):
        return "logic"
    if cell == "gd_int1":
        return int1_group(nodes, model, {node for node in nodes if node not in pins(header)})
    if cell == "gd_int2" and len(nodes) == 4 and nodes[1] in ("PRE", "PREB"):
        return "switches"
    if cell == "gardelta":
        for pattern, group in TOP_GROUPS:
            if pattern.match(name):
                return group
    raise SplitError(f"{cell}: no group for {name} ({model})")


def multiplicity(cells, top):
    """{cell: copies in the flattened circuit} of the cells that the top-level instances reach."""
    copies = {}

    def visit(name, count):
        if name not in cells:
            return
        copies[name] = copies.get(name, 0) + count
        for line in cells[name][1]:
            if line[0] in "xX":
                visit(instance(line)[2].lower(), count)

    for name in top:
        visit(name.lower(), 1)
    return copies


def rewrite(text, factors, top):
    """The netlist with every kit device that top reaches moved into a wrapper that sets mismatch_factor.

    top names the subcircuits that the deck instantiates. Returns the netlist and {group: kit devices in the
    flattened circuit}. The wrappers hold each device's parameters as written, because passing them through
    subcircuit parameters changed which random draw each device took in ngspice 45.
    """
    cells = subcircuits(text)
    copies = multiplicity(cells, top)
    wrappers = {}
    counts = dict.fromkeys(GROUPS, 0)
    out = []
    for cell, (header, body) in cells.items():
        if cell not in copies:
            continue
        if cell == "gd_int1" and any(not instance(line)[2].lower().startswith(KIT)
                                     for line in body if line[0] in "xX"):
            raise SplitError("gd_int1 holds subcircuits of its own: the split needs its flat extraction")
        out.append(header)
        for line in body:
            if line[0] not in "xX" or not instance(line)[2].lower().startswith(KIT):
                out.append(line)
                continue
            name, nodes, model, parameters = instance(line)
            group = device_group(cell, header, name, nodes, model)
            counts[group] += copies[cell]
            key = (model, " ".join(parameters), factors[group], len(nodes))
            if key not in wrappers:
                wrappers[key] = f"mm_{'on' if factors[group] else 'off'}_{len(wrappers)}"
            out.append(f"{name} {' '.join(nodes)} {wrappers[key]}")
        out.append(".ends")
        out.append("")
    for (model, parameters, factor, count), wrapper in wrappers.items():
        terminals = " ".join(f"t{index}" for index in range(count))
        out += [f".subckt {wrapper} {terminals}", f".param mismatch_factor={factor:g}",
                f"X0 {terminals} {model} {parameters}".rstrip(), ".ends", ""]
    return "\n".join(out) + "\n", counts


def source_root(run_dir):
    """The source tree that a signoff run folder's deck took its relative includes from."""
    path = Path(run_dir) / ".spiceinit"
    try:
        found = SOURCEPATH.search(path.read_text())
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror}") from None
    if not found:
        raise SplitError(f"{path}: no sourcepath")
    return Path(found[1])


def split_deck(deck, root, header, netlist):
    """The run's deck on a copied header and the rewritten netlist.

    Returns (deck text, netlist text, the run's header path, the subcircuits that the deck instantiates).
    The deck's second and third lines include the header and signoff's netlist. Every later include that
    defines subcircuits joins the netlist and the rest become absolute.
    """
    lines = deck.splitlines()
    includes = [INCLUDE.match(line.strip()) for line in lines[1:3]]
    if len(lines) < 3 or not all(includes) or not includes[1][1].endswith("cells.spice"):
        raise SplitError("the deck does not start with its title, header and cells includes")
    source_header = Path(includes[0][1])
    merged = [inline(includes[1][1], root)]
    body = []
    top = []
    for line in lines[3:]:
        found = INCLUDE.match(line.strip())
        if not found:
            body.append(line)
            top.append(line)
            continue
        path = resolve(found[1], root)
        text = inline(path, root)
        if spice.SUBCKT.search(text):
            merged.append(text)
        else:
            body.append(f".include {path}")
            top.append(text)
    names = [instance(line)[2] for line in logical_lines("\n".join(top)) if line[0] in "xX"]
    deck_text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    return deck_text, "\n".join(merged), source_header, names


def parameter(text, name):
    """The last value given to name on a .param line."""
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not values:
        raise SplitError(f"no .param {name}")
    return float(values[-1])


def write(run_dir, group, out_dir, factor=1.0, invert=False):
    """Writes the split deck into out_dir and returns its path, the device counts and the factors by group."""
    run_dir, out_dir = Path(run_dir), Path(out_dir)
    factors = selected(group, factor, invert)
    try:
        deck = (run_dir / "tran_dc.sp").read_text()
    except OSError as error:
        raise SplitError(f"{run_dir / 'tran_dc.sp'}: {error.strerror}") from None
    out_dir = out_dir.resolve()
    deck_text, netlist, header, top = split_deck(deck, source_root(run_dir), out_dir / "header.spice",
                                                 out_dir / "split.spice")
    netlist_text, counts = rewrite(netlist, factors, top)
    out_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, out_dir / "header.spice")
    (out_dir / "split.spice").write_text(netlist_text)
    (out_dir / "tran_dc.sp").write_text(deck_text)
    return out_dir / "tran_dc.sp", counts, factors


def figures(out_dir, deck_text, header_text):
    """The DC figures of a finished split run, in tran_dc's terms and signed."""
    vdd = parameter(header_text, "vdd")
    level = parameter(deck_text, "vin")
    data = waveform.read_wrdata(Path(out_dir) / "tran_dc.txt", tran_dc.VECTORS)
    estimate, error_pct, current_ua = tran_dc.dc_figures(data, vdd, level)
    decisions, wrong, flipped = tran_dc.decision_figures(data, vdd)
    swings = tran_dc.swings(data, vdd)
    return {
        "dc_estimate_v": (estimate, 6),
        "dc_err_pct_fs": (error_pct, 4),
        "dc_err_signed_pct_fs": ((estimate - level) / tran_dc.FULL_SCALE * 100, 4),
        "dc_err_mv": ((estimate - level) * 1e3, 4),
        "ota1_offset_loop_mv": (tran_dc.loop_offset(data, vdd) * 1e3, 4),
        "x1_swing_v": (max(swings["x1p"], swings["x1n"]), 4),
        "i_active_ua": (current_ua, 3),
        "decisions": (decisions, 0),
        "decisions_wrong": (wrong, 0),
        "decisions_flipped": (flipped, 0),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a tran_dc run folder of signoff (tran_dc.sp, header.spice, cells.spice)")
    parser.add_argument("group", help=f"{', '.join(GROUPS)}, a prefix such as ota1, all or none")
    parser.add_argument("out_dir")
    parser.add_argument("--factor", type=float, default=1.0,
                        help="mismatch_factor of the chosen group; 0.5 stands for devices of four times the area")
    parser.add_argument("--invert", action="store_true", help="mismatch on everywhere but in the group")
    parser.add_argument("--write-only", action="store_true", help="write the deck and stop")
    args = parser.parse_args()
    try:
        deck, counts, factors = write(args.run_dir, args.group, args.out_dir, args.factor, args.invert)
    except SplitError as error:
        sys.exit(f"mismatch_split: {error}")
    for name, count in counts.items():
        print(f"devices_{name.replace('.', '_')} = {count}")
    print(f"devices_on = {sum(count for name, count in counts.items() if factors[name])}")
    if args.write_only:
        return
    spice.run(deck.read_text(), args.out_dir, "tran_dc")
    results = figures(args.out_dir, deck.read_text(), (Path(args.out_dir) / "header.spice").read_text())
    for name, (value, digits) in results.items():
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    main()
