#!/usr/bin/env python3
"""Write a SPICE subcircuit of a yosys JSON netlist mapped to sky130_fd_sc_hd."""

import json
import os
import re
import sys

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def read_library(path):
    subckts = {}
    name = None
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: .subckt {name} has no .ends")
            name = fields[1]
            subckts[name] = {"pins": fields[2:], "lines": [], "statements": []}
        if name is None:
            continue
        cell = subckts[name]
        cell["lines"].append(line)
        if line.startswith("+"):
            if not cell["statements"]:
                raise NetlistError(f"{path}: continuation before .subckt {name}")
            cell["statements"][-1] += line[1:].split()
            if len(cell["statements"]) == 1:
                cell["pins"] += line[1:].split()
        elif fields and not line.startswith("*"):
            cell["statements"].append(fields)
        if keyword == ".ends":
            name = None
    if name is not None:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    return subckts


def with_junctions(line):
    # the library's cells carry no diffusion areas: give each device its own
    # 0.29 um drain and source, as the analog cells have
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not fields[5].startswith("sky130_fd_pr__"):
        return line
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    if "w" not in sizes or any(key in sizes for key in ("ad", "as", "pd", "ps")):
        return line
    width = float(sizes["w"].rstrip("u")) * 1e-6
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def with_children(library, kinds):
    # cells such as the spare-cell macro instantiate other library cells
    ordered = []
    pending = list(kinds)
    while pending:
        kind = pending.pop()
        if kind in ordered:
            continue
        ordered.append(kind)
        for statement in library[kind]["statements"]:
            if statement[0][0] in "xX" and statement[-1] in library:
                pending.append(statement[-1])
    return sorted(ordered)


def top_module(design):
    modules = design.get("modules", {})
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        tops = [name for name, module in modules.items()
                if "blackbox" not in module.get("attributes", {})]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {sorted(tops)}")
    return tops[0], modules[tops[0]]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def name_nets(module):
    names = {}
    ports = []
    taken = set(SUPPLY_PINS.values())

    # ports
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(port if len(bits) == 1 else f"{port}{index}")
            if isinstance(bit, str):
                raise NetlistError(f"port {port}[{index}] is tied to '{bit}'")
            if bit in names:
                raise NetlistError(f"port {port}[{index}] shares a net with {names[bit]}")
            if name in taken:
                raise NetlistError(f"port name {name} is used twice")
            names[bit] = name
            taken.add(name)
            ports.append(name)

    # named internal nets, then numbered ones
    for net, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(net if len(bits) == 1 else f"{net}_{index}")
            if name not in taken:
                names[bit] = name
                taken.add(name)
    return names, ports, taken


def build(json_path, spice_path, pdk_root):
    library_path = os.path.join(pdk_root, LIBRARY)
    if not os.path.isfile(library_path):
        raise NetlistError(f"cell library not found: {library_path}")
    library = read_library(library_path)

    with open(json_path, encoding="utf-8") as handle:
        design = json.load(handle)
    top, module = top_module(design)
    names, ports, taken = name_nets(module)

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"net driven by '{bit}'")
            return CONSTANTS[bit]
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    # instances
    instances = []
    used_cells = []
    used_bits = set()
    for number, (cell, info) in enumerate(module.get("cells", {}).items()):
        kind = info["type"]
        if kind not in library:
            raise NetlistError(f"cell {cell} has unknown type {kind}")
        if kind not in used_cells:
            used_cells.append(kind)
        connections = info.get("connections", {})
        extra = set(connections) - set(library[kind]["pins"])
        if extra:
            raise NetlistError(f"cell {cell} ({kind}) has pins {sorted(extra)} not in the library")
        nodes = []
        for pin in library[kind]["pins"]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {cell} ({kind}) pin {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell} ({kind}) pin {pin} is {len(bits)} bits wide")
            nodes.append(net(bits[0]))
            used_bits.add(bits[0])
        instances.append(f"X{number} {' '.join(nodes)} {kind}")

    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if bit not in used_bits:
                raise NetlistError(f"port {port}[{index}] reaches no cell")

    # output
    lines = [f"* {top} gate netlist generated by scripts/netlist_spice.py from {json_path}",
             "",
             f".subckt {top} vdd vss {' '.join(ports)}"]
    lines += instances
    lines += [f".ends {top}", ""]
    for kind in with_children(library, used_cells):
        lines += [with_junctions(line) for line in library[kind]["lines"]]
        lines.append("")

    directory = os.path.dirname(spice_path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(spice_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))
    return len(instances), len(used_cells)


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} netlist.json netlist.spice", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        count, kinds = build(argv[1], argv[2], pdk_root)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print(f"{argv[2]}: {count} instances of {kinds} cell types")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
