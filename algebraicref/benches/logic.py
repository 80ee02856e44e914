"""Icarus benches of the control logic, run on the RTL and on the ctrl netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "ctrl.sv"
TB = ROOT / "tb"
BENCHES = ("ctrl_tb", "ctrl_reset_tb")
WORDS = 128
TIMEOUT_S = 120
ERROR = re.compile(r"\b(error|sorry)\s*:|syntax error", re.IGNORECASE)

KIT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_DEFINES = ("FUNCTIONAL", "USE_POWER_PINS", "UNIT_DELAY=#1")
PORTS = (
    "vdd vss en trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0 "
    "trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b pd pd_b"
).split()
SUPPLIES = {"vdd": "1'b1", "vss": "1'b0"}
INPUTS = PORTS[2:9]
OUTPUTS = PORTS[9:]


# output of the benches

def count(text, name):
    """The one count printed as "name = N"; a missing, repeated or garbled line raises."""
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise ValueError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise ValueError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def words_checked(text):
    words = count(text, "words")
    if words != WORDS:
        raise ValueError(f"the bench checked {words} words, not {WORDS}")
    return words


def parse_check(text):
    words_checked(text)
    return count(text, "failures")


def parse_reset(text):
    words_checked(text)
    return count(text, "unknown_outputs")


# netlist as verilog

def spice_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|;", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text):
    """Each subcircuit's name (lower case) with its pins and body lines."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = found[words[1].lower()] = (pins, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return found


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT


def escaped(name):
    return "\\" + name + " "


def net(name):
    # the prefix keeps a netlist net apart from the port of the same name
    return escaped("net/" + name)


def port_bit(port):
    match = re.fullmatch(r"(trim|tsel|trim_on|trim_off)(\d)", port)
    return f"{match.group(1)}[{match.group(2)}]" if match else port


def netlist_verilog(netlist_path):
    """The ctrl subcircuit as a structural module ctrl of kit cells, with the RTL's ports."""
    netlist_path = Path(netlist_path)
    cells = subckts(netlist_path.read_text())
    if "ctrl" not in cells:
        raise RuntimeError(f"{netlist_path} has no subcircuit ctrl")
    ports, body = cells["ctrl"]
    if [port.lower() for port in ports] != PORTS:
        raise RuntimeError(f"ctrl in {netlist_path} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    instances, nets = [], set(PORTS)
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind != "x":
            raise RuntimeError(f"ctrl holds '{line}', which is no kit cell and has no Verilog model")
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        cell = nodes.pop()
        if not cell.startswith(KIT_PREFIX):
            raise RuntimeError(f"ctrl holds '{line}', which is no {KIT_PREFIX} cell")

        # the kit's pin order, where the netlist leaves the cells out
        if cell not in cells:
            cells.update(subckts((kit_root() / "spice" / "sky130_fd_sc_hd.spice").read_text()))
        if cell not in cells:
            raise RuntimeError(f"no subcircuit {cell} in {netlist_path} or the kit")
        pins = cells[cell][0]
        if len(pins) != len(nodes):
            raise RuntimeError(f"'{line}' has {len(nodes)} nodes, and {cell} has {len(pins)} pins")
        nets.update(nodes)
        connections = ", ".join(f".{pin}({net(node)})" for pin, node in zip(pins, nodes))
        instances.append(f"    {cell} {escaped(words[0])}({connections});")

    lines = [
        f"// generated by algebraicref.benches.logic from {netlist_path}",
        "`timescale 1ns / 1ps",
        "",
        "module ctrl (",
        "    input  logic       en,",
        "    input  logic [3:0] trim,",
        "    input  logic [1:0] tsel,",
        "    output wire  [3:0] trim_on,",
        "    output wire  [3:0] trim_off,",
        "    output wire        " + ", ".join(port for port in OUTPUTS if not port_bit(port).endswith("]")),
        ");",
        "",
    ]
    lines += [f"    wire {net(name)};" for name in sorted(nets)]
    lines.append("")
    lines += [f"    assign {net(name)}= {level};" for name, level in SUPPLIES.items()]
    lines += [f"    assign {net(port)}= {port_bit(port)};" for port in INPUTS]
    lines += [f"    assign {port_bit(port)} = {net(port)};" for port in OUTPUTS]
    lines.append("")
    lines += instances
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# simulation

def run_tool(command, log_path):
    """Runs iverilog or vvp with its output in log_path; a non-zero exit or an error line raises."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} timed out after {TIMEOUT_S} s")
    text = result.stdout + result.stderr
    Path(log_path).write_text(text)

    # icarus reports an unsupported construct as "sorry" and can still exit 0
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        reason = "; ".join(bad[:3]) or f"exit {result.returncode}"
        raise RuntimeError(f"{command[0]} failed ({log_path}): {reason}")
    return result.stdout


def simulate(top, run_dir, sources, defines=(), tb=TB):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-s", top, "-o", str(image),
               *map(str, sources), str(Path(tb) / f"{top}.sv")]
    run_tool(command, run_dir / f"{top}_compile.log")
    return run_tool(["vvp", "-n", str(image)], run_dir / f"{top}.log")


def bench_pair(run_dir, sources, defines=(), tb=TB):
    """(failing words, unknown output bits) of one view of ctrl."""
    failures = parse_check(simulate("ctrl_tb", run_dir, sources, defines, tb))
    unknown_outputs = parse_reset(simulate("ctrl_reset_tb", run_dir, sources, defines, tb))
    return failures, unknown_outputs


def run(run_dir, netlist, rtl=RTL, tb=TB):
    """The figures of the RTL and of the netlist, each as (failures, unknown_outputs)."""
    run_dir = Path(run_dir)
    views = {"rtl": bench_pair(run_dir / "rtl", [rtl], tb=tb)}

    netlist_dir = run_dir / "netlist"
    netlist_dir.mkdir(parents=True, exist_ok=True)
    structural = netlist_dir / "ctrl_netlist.v"
    structural.write_text(netlist_verilog(netlist))
    kit = kit_root() / "verilog"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", structural]
    views["netlist"] = bench_pair(netlist_dir, sources, KIT_DEFINES, tb)
    return views


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        views = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    # each of the four runs has been held to exactly WORDS words by now
    print(f"words = {WORDS}")
    print(f"failures = {sum(failures for failures, _ in views.values())}")
    print(f"unknown_outputs = {sum(unknown for _, unknown in views.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
