#!/usr/bin/env python3
"""Type the routed netlist of rtl/ctrl.sv out as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "rtl/ctrl.sv"
TOP = "ctrl"
FINAL_NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / TOP / "base" / "6_final.v"

PORTS = [
    "vdd", "vss",
    "en",
    "trim3", "trim2", "trim1", "trim0",
    "tsel1", "tsel0",
    "trim_on3", "trim_on2", "trim_on1", "trim_on0",
    "trim_off3", "trim_off2", "trim_off1", "trim_off0",
    "sel_vn", "sel_vn_b", "sel_vp", "sel_vp_b", "sel_bias", "sel_bias_b",
    "pd", "pd_b",
]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
WIRE_LOAD = "3f"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
""", re.VERBOSE)
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)


class NetlistError(Exception):
    pass


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    lefs = [library / "lef" / "sky130_fd_sc_hd.lef", library / "lef" / "sky130_ef_sc_hd.lef"]
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (*lefs, spice):
        if not path.is_file():
            raise NetlistError(f"kit file not found: {path}")
    return lefs, spice


def kit_subckts(spice_path):
    pins = {}
    lines = spice_path.read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


def kit_macros(lef_paths):
    """Signal pins of every macro and their directions, from the kit's LEF."""
    macros = {}
    for path in lef_paths:
        macro = pin = None
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = macros.setdefault(words[1], {})
            elif macro is None:
                continue
            elif words[:1] == ["PIN"] and len(words) >= 2:
                pin = words[1]
                macro[pin] = {"direction": None, "use": "SIGNAL"}
            elif pin and words[:1] == ["DIRECTION"] and len(words) >= 2:
                macro[pin]["direction"] = words[1].lower()
            elif pin and words[:1] == ["USE"] and len(words) >= 2:
                macro[pin]["use"] = words[1]
            elif words[:1] == ["END"] and len(words) >= 2 and words[1] == pin:
                pin = None
    if not macros:
        raise NetlistError("no MACRO found in the kit's LEF")
    return {name: {pin: entry["direction"] for pin, entry in pins.items()
                   if entry["use"] not in ("POWER", "GROUND")}
            for name, pins in macros.items()}


def tokenize(text):
    text = COMMENT.sub(" ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind or "a token"
            found = token[1] or "the end of the file"
            raise NetlistError(f"expected {wanted!r}, found {found!r}")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.position += 1
            return True
        return False


def read_range(reader):
    if not reader.accept("["):
        return None
    high = int(reader.take("number"))
    reader.take("symbol", ":")
    low = int(reader.take("number"))
    reader.take("symbol", "]")
    return high, low


def read_reference(reader):
    """One net, one bit of a bus, a constant, or nothing."""
    kind, value = reader.peek()
    if kind == "constant":
        reader.take()
        return ("constant", value)
    if kind != "name":
        return None
    reader.take()
    index = None
    if reader.accept("["):
        index = int(reader.take("number"))
        reader.take("symbol", "]")
    return ("net", value, index)


def parse_verilog(text):
    reader = Reader(tokenize(text))
    modules = {}
    while reader.peek()[0] != "end":
        reader.take("name", "module")
        name = reader.take("name")
        module = {"order": [], "nets": {}, "directions": {}, "cells": [], "assigns": []}
        reader.take("symbol", "(")
        while not reader.accept(")"):
            module["order"].append(reader.take("name"))
            if not reader.accept(","):
                reader.take("symbol", ")")
                break
        reader.take("symbol", ";")

        while True:
            keyword = reader.take("name")
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "inout", "wire"):
                span = read_range(reader)
                while True:
                    net = reader.take("name")
                    if net in module["nets"] and keyword != "wire":
                        raise NetlistError(f"{net} is declared twice")
                    module["nets"].setdefault(net, span)
                    if keyword != "wire":
                        module["directions"][net] = keyword
                    if not reader.accept(","):
                        break
                reader.take("symbol", ";")
            elif keyword == "assign":
                target = read_reference(reader)
                reader.take("symbol", "=")
                driver = read_reference(reader)
                reader.take("symbol", ";")
                if target is None or driver is None:
                    raise NetlistError("assign without a net on each side")
                module["assigns"].append((target, driver))
            else:
                instance = reader.take("name")
                pins = {}
                reader.take("symbol", "(")
                while not reader.accept(")"):
                    reader.take("symbol", ".")
                    pin = reader.take("name")
                    reader.take("symbol", "(")
                    if pin in pins:
                        raise NetlistError(f"pin {pin} of {instance} is connected twice")
                    pins[pin] = read_reference(reader)
                    reader.take("symbol", ")")
                    if not reader.accept(","):
                        reader.take("symbol", ")")
                        break
                reader.take("symbol", ";")
                module["cells"].append((instance, keyword, pins))
        modules[name] = module
    return modules


def load_module(netlist_path):
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {netlist_path}: {error.strerror}")
    try:
        modules = parse_verilog(text)
    except (NetlistError, ValueError) as error:
        raise NetlistError(f"netlist {netlist_path} is garbled: {error}")
    if list(modules) != [TOP]:
        raise NetlistError(f"netlist {netlist_path} holds {sorted(modules)}, not module {TOP} alone")
    return modules[TOP]


def node_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def net_names(module):
    """SPICE node of every Verilog bit, with buses numbered as the interface is."""
    nodes = {}
    directions = {}
    for net, span in module["nets"].items():
        direction = module["directions"].get(net)
        if direction == "inout":
            raise NetlistError(f"port {net} is an inout")
        if span is None:
            bits = [(None, net if direction else node_name(net))]
        else:
            high, low = span
            if low != 0 or high < low:
                raise NetlistError(f"{net} is not a plain [n:0] bus")
            separator = "" if direction else "_"
            bits = [(index, f"{net}{separator}{index}" if direction else node_name(f"{net}_{index}"))
                    for index in range(low, high + 1)]
        for index, node in bits:
            nodes[(net, index)] = node
            if direction:
                directions[node] = direction

    expected = [port for port in PORTS if port not in ("vdd", "vss")]
    if sorted(directions) != sorted(expected) or set(module["order"]) != set(module["directions"]):
        missing = sorted(set(expected) - set(directions))
        extra = sorted(set(directions) - set(expected))
        raise NetlistError(f"ports differ from the interface (missing {missing}, extra {extra})")
    seen = {}
    for key, node in nodes.items():
        if node in seen or node in ("vdd", "vss"):
            raise NetlistError(f"nets {key[0]} and {seen.get(node, node)} both become node {node}")
        seen[node] = key[0]
    return nodes, directions


def resolve(nodes, reference, where):
    if reference is None:
        raise NetlistError(f"{where} is unconnected")
    if reference[0] == "constant":
        raise NetlistError(f"{where} is tied to constant {reference[1]}")
    _, net, index = reference
    if (net, index) not in nodes:
        bit = net if index is None else f"{net}[{index}]"
        raise NetlistError(f"{where} names {bit}, which is not declared")
    return nodes[(net, index)]


def type_out(module, kit_pins, macros):
    nodes, directions = net_names(module)

    for target, driver in module["assigns"]:
        left = resolve(nodes, target, "assign")
        if driver[0] == "constant":
            raise NetlistError(f"{left} is tied to constant {driver[1]} instead of a cell")
        right = resolve(nodes, driver, "assign")
        raise NetlistError(f"{left} and {right} are one bare wire, with no cell between")

    # tap, fill and decap cells touch only the supplies, so they are left out: a static
    # decode sees nothing of them, and the flow's own write_verilog drops them as well
    cells = []
    for instance, cell_type, pins in module["cells"]:
        signal_pins = macros.get(cell_type)
        if signal_pins is not None and not signal_pins:
            continue
        if signal_pins is None or cell_type not in kit_pins:
            raise NetlistError(f"cell {instance} is {cell_type!r}, which the kit's SPICE lacks")
        if cell_type == TIE_CELL:
            raise NetlistError(f"tie cell {instance} holds a net at a constant, which the decode never needs")
        spice_pins = [pin for pin in kit_pins[cell_type] if pin not in SUPPLIES]
        if sorted(pins) != sorted(spice_pins) or sorted(signal_pins) != sorted(spice_pins):
            raise NetlistError(f"{instance} ({cell_type}) connects {sorted(pins)}, the kit has {spice_pins}")
        cells.append((instance, cell_type, pins, signal_pins))

    # nets and their drivers
    drivers = {}
    loads = set()
    for instance, cell_type, pins, signal_pins in cells:
        for pin, reference in pins.items():
            node = resolve(nodes, reference, f"pin {pin} of {instance}")
            if signal_pins[pin] == "output":
                if node in drivers:
                    raise NetlistError(f"net {node} has two drivers, {drivers[node]} and {instance}")
                drivers[node] = instance
            else:
                loads.add(node)
    for node, direction in directions.items():
        if direction == "input" and node in drivers:
            raise NetlistError(f"input {node} is driven by cell {drivers[node]}")
        if direction == "output" and node not in drivers:
            raise NetlistError(f"{node} is not driven by a cell")
    for node in loads:
        if directions.get(node) != "input" and node not in drivers:
            raise NetlistError(f"net {node} is not driven by a cell")

    # one line a cell, pins in the kit's order
    instances = []
    for instance, cell_type, pins, _ in cells:
        connected = [SUPPLIES.get(pin) or nodes[pins[pin][1:]] for pin in kit_pins[cell_type]]
        instances.append((f"X{node_name(instance)}", connected, cell_type))
    instances.sort(key=lambda item: natural_key(item[0]))
    names = [name for name, _, _ in instances]
    if len(set(names)) != len(names):
        raise NetlistError("two instances share one SPICE name")

    outputs = [port for port in PORTS if directions.get(port) == "output"]
    lines = [
        f"* generated by scripts/ctrl_spice.py from the routed netlist of {SOURCE} (flow/config.mk), "
        "not to be edited by hand",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
    ]
    lines += [" ".join([name, *connected, cell_type]) for name, connected, cell_type in instances]
    lines += ["", "* estimated top-level wires to the switches, removed once drawn"]
    lines += [f"Cwire_{port} {port} vss {WIRE_LOAD}" for port in outputs]
    lines += [f".ends {TOP}", ""]
    return "\n".join(lines)


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=FINAL_NETLIST,
                        help="routed Verilog netlist (default: the flow's 6_final.v under build/flow)")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "build" / "ctrl")
    args = parser.parse_args(argv)

    try:
        lefs, spice = kit_paths()
        out_dir = args.out_dir.resolve()
        out_dir.mkdir(parents=True, exist_ok=True)
        target = out_dir / "ctrl.spice"
        target.unlink(missing_ok=True)
        text = type_out(load_module(args.netlist), kit_subckts(spice), kit_macros(lefs))
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    with open(target, "w", newline="\n") as handle:
        handle.write(text)
    print(f"ctrl_spice: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
