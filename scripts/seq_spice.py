#!/usr/bin/env python3
"""Write a gate-level SPICE subcircuit from a Yosys JSON netlist of sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class MappingError(Exception):
    pass


def read_library(path):
    with open(path) as handle:
        return read_library_text(handle)


def read_library_text(source):
    """Return {subckt name: (pin list, definition lines)} with continuation lines joined."""
    lines = []
    for raw in source:
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    library = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            current = words[1]
            library[current] = (pins, [line])
        elif current is not None:
            library[current][1].append(line)
            if keyword == ".ends":
                current = None
    return library


# The kit's cell netlists carry no junction areas, which leaves the latch nodes of its flip-flops with
# gate capacitance alone. We add drain and source areas for a 0.29 um diffusion beside each gate, as our
# own schematics have, because the bare latches lose their state in long transient runs.
DIFFUSION_UM = 0.29
DEVICE = re.compile(r"^(X\S+(?:\s+\S+){4}\s+sky130_fd_pr__\S+\s+w=)([0-9.e+-]+)u(\s+l=[0-9.e+-]+u)\s*$")


def with_junctions(line):
    """The device line with estimated junction areas, or the line unchanged if it is no bare MOSFET."""
    match = DEVICE.match(line)
    if not match:
        return line
    width = float(match.group(2)) * 1e-6
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line.rstrip()} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def subckt_references(lines, library):
    names = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] in library:
                names.append(plain[-1])
    return names


def count_transistors(text):
    """Count MOSFETs through the subcircuit hierarchy of a written netlist."""
    definitions = read_library_text(text.splitlines())
    top = next(iter(definitions))

    def count(name):
        total = 0
        for line in definitions[name][1][1:]:
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0][0] not in "Xx":
                continue
            if words[-1] in definitions:
                total += count(words[-1])
            elif "fet" in words[-1]:
                total += 1
        return total

    return count(top)


def net_names(module):
    """Name every bit: ports first, then public wires, then the bit number."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}[{index}]"
            if isinstance(bit, str):
                raise MappingError(f"port {name} is tied to constant {bit}")
            if bit in names:
                raise MappingError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name

    ranked = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire, info in ranked:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0):
                names[bit] = f"n{bit}"
                continue
            name = wire if len(bits) == 1 else f"{wire}_{index}"
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return names


def write_netlist(design, top, library, ports):
    module = design["modules"].get(top)
    if module is None:
        raise MappingError(f"module {top} is not in the netlist")
    missing = [port for port in ports if port not in module["ports"] and port not in ("VDD", "VSS")]
    extra = [port for port in module["ports"] if port not in ports]
    if missing or extra:
        raise MappingError(f"ports differ: missing {missing}, unexpected {extra}")

    names = net_names(module)
    body = []
    used = []
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            raise MappingError(f"cell {kind} ({instance}) is not in the kit's SPICE library")
        pins, _ = library[kind]
        connections = cell["connections"]
        blackbox = design["modules"].get(kind, {}).get("ports", {})
        cell_directions = {pin: info.get("direction") for pin, info in blackbox.items()}
        unknown = [pin for pin in connections if pin not in pins]
        if unknown:
            raise MappingError(f"cell {kind} ({instance}) has pins {unknown} that the kit's subcircuit lacks")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            direction = cell.get("port_directions", {}).get(pin) or cell_directions.get(pin)
            if not bits:
                if direction != "output":
                    raise MappingError(f"input {pin} of {kind} ({instance}) is not connected")
                nodes.append(f"open_{index}_{pin}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                raise MappingError(f"pin {pin} of {kind} ({instance}) is tied to {bits}")
            nodes.append(names[bits[0]])

        body.append(f"X{index} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)

    # nested kit subcircuits follow their users
    ordered = []
    pending = list(used)
    while pending:
        name = pending.pop(0)
        if name in ordered:
            continue
        ordered.append(name)
        pending.extend(subckt_references(library[name][1], library))

    text = [f"* {top}, sky130_fd_sc_hd cells", f".subckt {top} {' '.join(ports)}"]
    text += body
    text.append(f".ends {top}")
    for name in ordered:
        text.append("")
        text += [with_junctions(line) for line in library[name][1]]
    return "\n".join(text) + "\n", used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("library", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output")
    parser.add_argument("--top", default="gd_seq")
    parser.add_argument("--ports", default="CLK PD BIASOK RST READY CLKEN VDD VSS")
    args = parser.parse_args()

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        library = read_library(args.library)
        text, used = write_netlist(design, args.top, library, args.ports.split())
    except (OSError, ValueError, KeyError, MappingError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"seq_spice: {args.output}: {len(used)} cell types, {count_transistors(text)} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
