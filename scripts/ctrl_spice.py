#!/usr/bin/env python3
"""Map rtl/ctrl.sv onto sky130_fd_sc_hd cells and type it out as ip/ctrl.spice."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "rtl/ctrl.sv"
TOP = "ctrl"

PORTS = [
    "vdd", "vss",
    "trim3", "trim2", "trim1", "trim0",
    "tsel1", "tsel0",
    "trim_on3", "trim_on2", "trim_on1", "trim_on0",
    "trim_off3", "trim_off2", "trim_off1", "trim_off0",
    "sel_vn", "sel_vn_b", "sel_vp", "sel_vp_b", "sel_bias", "sel_bias_b",
]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"
BUFFER = ("sky130_fd_sc_hd__buf_2", "A", "X")
WIRE_LOAD = "3f"


class NetlistError(Exception):
    pass


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            raise NetlistError(f"kit file not found: {path}")
    return liberty, spice


def yosys_script(liberty, json_path, verilog_path):
    # abc leaves trim_on as plain assigns from trim, and insbuf turns them into
    # kit buffers so that every output can drive a switch gate. The lpflow and
    # probe cells are kept out, as in the stock sky130hd flow.
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {SOURCE}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f"abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*",
        "opt_clean",
        f"insbuf -buf {' '.join(BUFFER)}",
        "opt_clean",
        "check -assert",
        f"tee -o {json_path.parent / 'stat.txt'} stat -liberty {liberty}",
        f"select {TOP}",
        f"write_json -selected {json_path}",
        f"write_verilog -noattr -selected {verilog_path}",
        "",
    ])


def run_yosys(liberty, out_dir):
    json_path = out_dir / "ctrl.json"
    verilog_path = out_dir / "ctrl.v"
    script_path = out_dir / "ctrl.ys"
    log_path = out_dir / "yosys.log"
    for stale in (json_path, verilog_path):
        stale.unlink(missing_ok=True)
    script_path.write_text(yosys_script(liberty, json_path, verilog_path))

    # abc writes its scratch files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(
            ["yosys", "-q", "-l", str(log_path), "-s", str(script_path)],
            cwd=ROOT, env=env, capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise NetlistError("yosys not found on PATH")
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-10:])
        raise NetlistError(f"yosys failed (exit {result.returncode}), see {log_path}\n{tail}")
    return json_path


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


def load_module(json_path):
    try:
        text = Path(json_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {json_path}: {error.strerror}")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {json_path} is not valid JSON: {error}")
    try:
        module = design["modules"][TOP]
        module["ports"], module["cells"]
    except (KeyError, TypeError):
        raise NetlistError(f"netlist {json_path} has no module {TOP} with ports and cells")
    return module


def port_nets(module):
    names = {}
    directions = {}
    for port, entry in module["ports"].items():
        bits = entry.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        if entry.get("offset", 0) != 0 or entry.get("upto", 0):
            raise NetlistError(f"port {port} is not a plain [n:0] bus")
        for position, bit in enumerate(bits):
            net = port if len(bits) == 1 else f"{port}{position}"
            if not isinstance(bit, int):
                raise NetlistError(f"{net} is tied to constant {bit!r} instead of a cell")
            if bit in names:
                raise NetlistError(f"{net} and {names[bit]} are one bare wire, with no cell between")
            names[bit] = net
            directions[net] = entry.get("direction")
    expected = [net for net in PORTS if net not in ("vdd", "vss")]
    if sorted(directions) != sorted(expected):
        missing = sorted(set(expected) - set(directions))
        extra = sorted(set(directions) - set(expected))
        raise NetlistError(f"ports differ from the interface (missing {missing}, extra {extra})")
    return names, directions


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def type_out(module, kit_pins):
    names, directions = port_nets(module)
    cells = sorted(module["cells"].items(), key=lambda item: natural_key(item[0]))

    # nets and their drivers
    drivers = {}
    internal = 0
    for cell_name, cell in cells:
        cell_type = cell.get("type", "")
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in kit_pins:
            raise NetlistError(f"cell {cell_name} is {cell_type!r}, which the kit's SPICE lacks")
        connections = cell.get("connections", {})
        pin_directions = cell.get("port_directions", {})
        for pin, bits in connections.items():
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of {cell_name} is tied to constant {bit!r}")
            if bit not in names:
                internal += 1
                names[bit] = f"net{internal}"
            if pin_directions.get(pin) == "output":
                if bit in drivers:
                    raise NetlistError(f"net {names[bit]} has two drivers")
                drivers[bit] = cell_name

    for bit, net in names.items():
        direction = directions.get(net)
        if direction == "input" and bit in drivers:
            raise NetlistError(f"input {net} is driven by cell {drivers[bit]}")
        if direction != "input" and bit not in drivers:
            raise NetlistError(f"{net} is not driven by a cell")

    # one line a cell, pins in the kit's order
    instances = []
    for cell_name, cell in cells:
        cell_type = cell["type"]
        connections = cell["connections"]
        signal_pins = [pin for pin in kit_pins[cell_type] if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(connections):
            raise NetlistError(
                f"{cell_name} ({cell_type}) connects {sorted(connections)}, the kit has {signal_pins}")
        outputs = sorted(names[connections[pin][0]]
                         for pin, direction in cell["port_directions"].items() if direction == "output")
        if not outputs:
            raise NetlistError(f"cell {cell_name} ({cell_type}) drives nothing")
        nodes = [SUPPLIES.get(pin) or names[connections[pin][0]] for pin in kit_pins[cell_type]]
        instances.append((f"X{outputs[0]}", nodes, cell_type))
    instances.sort(key=lambda instance: natural_key(instance[0]))

    outputs = [net for net in PORTS if directions.get(net) == "output"]
    lines = [
        f"* generated by scripts/ctrl_spice.py from {SOURCE}, not to be edited by hand",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
    ]
    lines += [" ".join([name, *nodes, cell_type]) for name, nodes, cell_type in instances]
    lines += ["", "* estimated wire loads, removed once drawn"]
    lines += [f"Cwire_{net} {net} vss {WIRE_LOAD}" for net in outputs]
    lines += [f".ends {TOP}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path,
                        help="type out this Yosys JSON netlist instead of running Yosys")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "build" / "ctrl")
    args = parser.parse_args(argv)

    try:
        liberty, spice = kit_paths()
        out_dir = args.out_dir.resolve()
        out_dir.mkdir(parents=True, exist_ok=True)
        target = out_dir / "ctrl.spice"
        target.unlink(missing_ok=True)
        json_path = args.netlist if args.netlist else run_yosys(liberty, out_dir)
        text = type_out(load_module(json_path), kit_subckts(spice))
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    with open(target, "w", newline="\n") as handle:
        handle.write(text)
    print(f"ctrl_spice: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
