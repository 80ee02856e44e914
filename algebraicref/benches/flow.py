"""The control logic through the sky130hd flow, timed at its slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
TYPE_SCRIPT = ROOT / "scripts" / "ctrl_spice.py"
SDC = ROOT / "flow" / "ctrl.sdc"
STAGE = Path("sky130hd") / "ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_MINUTES = 30
TOOL_MINUTES = 5

# a slack this large is OpenSTA's infinity, not a timed path
LARGEST_SLACK_NS = 1e6

LIBERTY_LINE = re.compile(r"^read_liberty\s+-corner\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: slack {text!r} is not a number")
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{where}: slack {text} is not a timed path")
    return value


def worst_slacks(text):
    """Worst setup and hold slack over every output, from the report of flow/sta.tcl."""
    outputs = []
    slacks = {check: {} for check in CHECKS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"timing report line {number}"
        if not words:
            continue
        if words[0] == "output" and len(words) == 2:
            if words[1] in outputs:
                raise FlowError(f"{where}: output {words[1]} listed twice")
            outputs.append(words[1])
        elif words[0] in CHECKS and len(words) == 3:
            check, port = words[0], words[1]
            if port not in outputs:
                raise FlowError(f"{where}: {check} path to {port}, which is not a listed output")
            if port in slacks[check]:
                raise FlowError(f"{where}: second {check} path to {port}")
            slacks[check][port] = slack_value(words[2], where)
        else:
            raise FlowError(f"{where} not understood: {line.strip()!r}")

    if not outputs:
        raise FlowError("timing report lists no output")
    for check in CHECKS:
        untimed = [port for port in outputs if port not in slacks[check]]
        if untimed:
            raise FlowError(f"no {check} path to {', '.join(untimed)}")
    return {check: min(slacks[check].values()) for check in CHECKS}


def worst_slack(slacks):
    return min(slacks[check] for check in CHECKS)


def metric_count(metrics, key, where):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{where}: {key} is {value!r}, not a count")
    return value


def route_violations(text):
    """Detailed-routing DRC errors plus nets that fail the antenna check after routing."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not valid JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    return (metric_count(metrics, "detailedroute__route__drc_errors", "route metrics")
            + metric_count(metrics, "detailedroute__antenna__violating__nets", "route metrics"))


def drc_count(text):
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"DRC count {text.strip()!r} is not a single count")
    return int(words[0])


def corner_libraries(text):
    """Liberty file of each corner, as the flow's final report read it."""
    found = {}
    for corner, path in LIBERTY_LINE.findall(text):
        if corner in found:
            raise FlowError(f"corner {corner} has more than one Liberty file")
        found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"final report log names no Liberty file for {', '.join(missing)}")
    return found


def subckt_lines(text, name):
    """One subcircuit's lines, joined and without comments or blank lines."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += " " + " ".join([words[0][1:], *words[1:]]).strip()
        else:
            lines.append(" ".join(words))
    found = []
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = [line]
        elif body is not None:
            body.append(line)
            if words[0].lower() == ".ends":
                found.append(body)
                body = None
    if len(found) != 1:
        raise FlowError(f"{len(found)} complete subcircuits named {name}, not one")
    return found[0]


def run(command, minutes, log_path, env=None):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=log_path.parent, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(command[0]).name} did not finish in {minutes} minutes, see {log_path}")
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log_path}")


def time_corner(run_dir, results, liberty, corner):
    report = run_dir / f"sta_{corner}.txt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, STA_LIBERTY=liberty, STA_ODB=str(results / "6_final.odb"),
               STA_SDC=str(SDC), STA_SPEF=str(results / "6_final.spef"), STA_REPORT=str(report))
    run(["openroad", "-no_init", "-exit", str(STA_SCRIPT)], TOOL_MINUTES,
        run_dir / f"sta_{corner}.log", env)
    return worst_slacks(read_text(report))


def measure(run_dir, netlist):
    work = run_dir / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run([str(FLOW_SCRIPT), str(work)], FLOW_MINUTES, run_dir / "flow_run.log")
    results = work / "results" / STAGE

    # the figures belong to the cell under test only if it is this run's routed netlist
    typed = run_dir / "typed"
    run([sys.executable, str(TYPE_SCRIPT), "--netlist", str(results / "6_final.v"),
         "--out-dir", str(typed)], TOOL_MINUTES, run_dir / "ctrl_spice.log")
    if subckt_lines(read_text(typed / "ctrl.spice"), "ctrl") != subckt_lines(read_text(netlist), "ctrl"):
        raise FlowError(f"cell ctrl under test differs from the routed netlist typed out in {typed}, "
                        "so ip/ctrl.spice is stale")

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    libraries = corner_libraries(read_text(logs / "6_report.log"))

    slacks = {corner: time_corner(run_dir, results, libraries[corner], corner)
              for corner in CORNERS}

    # detailed-routing DRC and antenna nets (5_2_route.json), and KLayout DRC of the final GDS (6_drc_count.rpt)
    violations = (route_violations(read_text(logs / "5_2_route.json"))
                  + drc_count(read_text(reports / "6_drc_count.rpt")))
    return slacks, violations


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"flow: error: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        slacks, violations = measure(Path(os.environ["SIGNOFF_DIR"]).resolve(),
                                     Path(os.environ["SIGNOFF_NETLIST"]))
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner]['setup']:.4f} ns, hold {slacks[corner]['hold']:.4f} ns")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(slacks[corner]):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
