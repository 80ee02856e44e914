"""Deck pieces shared by the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "ip" / "algebraicref.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def header_at(header_path, vdd, temp_c, out_path):
    """Copy of the corner's header with its supply and temperature replaced."""
    text = Path(header_path).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp_c}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise RuntimeError(f"header {header_path} has {temps} .temp and {supplies} vdd lines")
    Path(out_path).write_text(text)
    return out_path


def code_bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def top_lines(header, netlist, code, tsel=0, force_ohm=1e12):
    """The whole reference with its pins driven through 1 kOhm and its loads."""
    params = code_bits(code)
    params.update(s1=(tsel >> 1) & 1, s0=tsel & 1, rforce=force_ohm)
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        "* the default reltol lets a sweep point land 0.14 mV off its neighbours",
        ".option reltol=1e-5",
        "VDD vdd 0 {vdd}",
    ]
    lines += ["VEN drive_en 0 {vdd}", "REN drive_en en 1k"]
    for pin, param in [("trim3", "b3"), ("trim2", "b2"), ("trim1", "b1"), ("trim0", "b0"),
                       ("tsel1", "s1"), ("tsel0", "s0")]:
        lines.append(f"V{pin} drive_{pin} 0 {{{param}*vdd}}")
        lines.append(f"R{pin} drive_{pin} {pin} 1k")
    lines += [
        "* tester on tpin",
        "VFORCE force 0 0.9",
        "RFORCE force tpin {rforce}",
        "CTESTER tpin 0 10p",
        "* output load",
        "CLOAD vref 0 20p",
        "RLOAD vref 0 1meg",
        "XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref",
    ]
    return lines


def run_ngspice(deck_path, log_path):
    """Runs one deck; any ngspice error or a non-zero exit raises."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=Path(deck_path).parent, timeout=900)
    text = Path(log_path).read_text()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck_path}: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return text


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
