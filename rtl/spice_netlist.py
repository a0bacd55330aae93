#!/usr/bin/env python3
# ------------------------------------------------------------------
# spice_netlist.py   Yosys JSON of sram_ctrl to a SPICE subcircuit
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "sram_ctrl"
SUPPLIES = ("VDD", "VSS")

# SystemVerilog port, SPICE stem, width, direction
PORTS = [
    ("clk",   "CLK",   1,  "input"),
    ("rst_n", "RST_N", 1,  "input"),
    ("ce",    "CE",    1,  "input"),
    ("we",    "WE",    1,  "input"),
    ("a",     "A",     4,  "input"),
    ("d",     "D",     16, "input"),
    ("done",  "DONE",  1,  "input"),
    ("wlen",  "WLEN",  1,  "input"),
    ("a_q",   "AQ",    4,  "output"),
    ("d_q",   "DQ",    16, "output"),
    ("we_q",  "WEQ",   1,  "output"),
    ("rd",    "RD",    1,  "output"),
    ("acc",   "ACC",   1,  "output"),
]


class NetlistError(Exception):
    pass


# ==================================================================
# Kit cells
# ==================================================================

def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --kit file was given")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_kit(path):
    """Pin order and device count of every .subckt in the kit file."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read kit SPICE file {path}: {err.strerror}")

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            cells[name] = {"pins": pins, "devices": 0}
        elif key == ".ends":
            name = None
        elif name and key[0] in "xm" and "sg13_lv_" in line:
            cells[name]["devices"] += 1

    if not cells:
        raise NetlistError(f"no .subckt found in kit SPICE file {path}")
    return cells


# ==================================================================
# Yosys netlist
# ==================================================================

def read_top(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NetlistError(f"cannot read netlist {path}: {err.strerror}")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as err:
        raise NetlistError(f"{path} is not valid JSON: {err}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or TOP not in modules:
        raise NetlistError(f"{path} has no module {TOP}")
    top = modules[TOP]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(top.get(key), dict):
            raise NetlistError(f"module {TOP} in {path} has no '{key}' table")
    return top


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text.lstrip("\\$"))
    name = re.sub(r"_+", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n_" + name
    return name


def port_nets(top):
    """SPICE port names in subcircuit order, and their Yosys bits."""
    ports = top["ports"]
    expected = {port for port, _, _, _ in PORTS}
    if set(ports) != expected:
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise NetlistError(f"ports of {TOP} differ, missing {missing}, unexpected {extra}")

    names = []
    bits = {}
    for port, stem, width, direction in PORTS:
        if ports[port].get("direction") != direction:
            raise NetlistError(f"port {port} is not an {direction}")
        port_bits = ports[port].get("bits", [])
        if len(port_bits) != width:
            raise NetlistError(f"port {port} has {len(port_bits)} bits, expected {width}")
        for index, bit in enumerate(port_bits):
            name = stem if width == 1 else f"{stem}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {port}[{index}] is tied to constant {bit!r}")
            if bit in bits:
                raise NetlistError(f"ports {bits[bit]} and {name} share one net")
            bits[bit] = name
            names.append(name)
    return names, bits, ports


def unique_name(base, nets):
    # ngspice takes 0 and gnd as ground
    used = {name.lower() for name in nets.values()} | {"0", "gnd", "vdd", "vss"}
    name, count = base, 1
    while name.lower() in used:
        name, count = f"{base}_{count}", count + 1
    return name


def internal_names(top, nets):
    """Port names plus readable names for the other nets."""
    names = dict(nets)
    # nets with only a Yosys-made name become net<bit>
    public = [(name, info) for name, info in sorted(top["netnames"].items()) if info.get("hide_name", 1) == 0]
    for netname, info in public:
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(netname)
            if len(bits) > 1:
                base = f"{base}_{index}"
            names[bit] = unique_name(base, names)
    return names


# ==================================================================
# Netlist
# ==================================================================

def build(json_path, kit_path):
    kit = read_kit(kit_path)
    top = read_top(json_path)
    port_names, nets, ports = port_nets(top)
    nets = internal_names(top, nets)

    drivers = {}
    loads = {}
    instances = []
    devices = 0

    for index, (cell_name, cell) in enumerate(sorted(top["cells"].items())):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which is not in the kit SPICE file")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions")
        if not isinstance(directions, dict):
            raise NetlistError(f"cell {cell_name} ({kind}) has no port directions, "
                               "read the Liberty file with read_liberty -lib before write_json")
        pins = kit[kind]["pins"]

        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {extra} that the kit cell does not have")

        line = []
        for pin in pins:
            if pin in SUPPLIES:
                line.append(pin)
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to {bits}, not one net")
            bit = bits[0]
            if bit not in nets:
                nets[bit] = unique_name(f"net{bit}", nets)
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"net {nets[bit]} is driven by {drivers[bit]} and {cell_name}")
                drivers[bit] = cell_name
            else:
                loads.setdefault(bit, []).append(f"{cell_name}.{pin}")
            line.append(nets[bit])

        # name the instance after the net it drives
        outputs = [nets[connections[pin][0]] for pin in pins if directions.get(pin) == "output"]
        stem = kind.removeprefix("sg13g2_")
        instance = f"{stem}_{outputs[0]}" if outputs else f"{stem}_{index}"
        instances.append(f"X{instance} {' '.join(line)} {kind}")
        devices += kit[kind]["devices"]

    # every load and every output port needs a driver
    inputs = {bit for port, info in ports.items() if info.get("direction") == "input" for bit in info["bits"]}
    for bit, pins in loads.items():
        if bit not in drivers and bit not in inputs:
            raise NetlistError(f"net {nets[bit]} has no driver, pin {pins[0]} is unconnected")
    for port, info in ports.items():
        if info.get("direction") == "output":
            for bit in info["bits"]:
                if bit not in drivers:
                    raise NetlistError(f"output {nets[bit]} has no driver")

    return port_names, instances, devices


def write(out_path, port_names, instances, devices):
    lines = [
        f"* {TOP} in IHP SG13G2 standard cells",
        "* Generated by rtl/spice_netlist.py from rtl/sram_ctrl.sv through",
        "* the Yosys netlist. Do not edit, run the generator again.",
        f"* {len(instances)} cells, {devices} transistors",
        "",
        f".subckt {TOP} {' '.join(port_names)} {' '.join(SUPPLIES)}",
        *instances,
        f".ends {TOP}",
        "",
    ]
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the SPICE netlist of sram_ctrl from Yosys JSON.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--kit", help="kit SPICE file (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit_path = args.kit or kit_spice_path()
        port_names, instances, devices = build(args.json, kit_path)
    except NetlistError as err:
        print(f"spice_netlist.py: error: {err}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError, IndexError) as err:
        print(f"spice_netlist.py: error: malformed Yosys netlist {args.json}: {err!r}", file=sys.stderr)
        return 1

    write(args.out, port_names, instances, devices)
    print(f"{args.out}: {len(instances)} cells, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
