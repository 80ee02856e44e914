#!/usr/bin/env python3
"""Datasheet curves drawn from the bench records of one signoff run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from algebraicref import measure  # noqa: E402
from algebraicref.benches import deck, trim  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py"
CELLS = ("bias_gen", "ztc_core", "ota", "test_mux", "ctrl")
CELL_LINE = re.compile(r"^\* (" + "|".join(CELLS) + r")(?:, extracted by (.+))?\s*$")
SIZE_IN = (6.0, 4.0)
DPI = 100


class RecordError(Exception):
    pass


def corners_of(config):
    """Corner names of a signoff configuration and the files it includes, in order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    names = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        names += corners_of(ROOT / include)
    names += [corner["name"] for corner in data.get("corner", [])]
    return names


def netlist_of(folder):
    """How the cells of one bench run were netlisted, from the header lines of its cells.spice."""
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    by_tool, seen = {}, []
    for line in lines:
        match = CELL_LINE.match(line)
        if match:
            seen.append(match.group(1))
            if match.group(2):
                by_tool.setdefault(match.group(2), []).append(match.group(1))
    if not seen:
        raise RecordError(f"{path} names none of the cells {', '.join(CELLS)}")
    if not by_tool:
        return "every block from its schematic"
    groups = []
    for tool, cells in by_tool.items():
        names = cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]
        groups.append(f"{names} extracted by {tool}")
    return ", ".join(groups) + ", other blocks from their schematics"


def wrdata(path, vectors, complex_values=False):
    """A wrdata record that must hold exactly this many vectors and at least two rows."""
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    try:
        scale, found = measure.read_wrdata(path, complex_values=complex_values)
    except ValueError as error:
        raise RecordError(str(error)) from None
    if len(found) != vectors:
        raise RecordError(f"{path} holds {len(found)} vectors, {vectors} expected")
    if scale.size < 2:
        raise RecordError(f"{path} holds a single row")
    return scale, found


def trimmed_code(folder):
    path = folder / "command.log"
    try:
        values = deck.figures(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    code = values.get("code")
    if code is None or code != int(code) or not 0 <= code <= 15:
        raise RecordError(f"{path} prints no code from 0 to 15")
    return int(code)


def bench_folder(run_dir, bench, name):
    folder = run_dir / "spec" / bench / name
    if not folder.is_dir():
        raise RecordError(f"missing bench run {folder}")
    return folder


# record readers

def read_temperature(run_dir, corners, vdd):
    curves, netlists = {}, set()
    for corner in corners:
        folder = bench_folder(run_dir, "tc", f"{corner}_vdd_{vdd}")
        temps, (vref, _, _, _) = wrdata(folder / "sweep.txt", 4)
        curves[corner] = (temps, vref, trimmed_code(folder))
        netlists.add(netlist_of(folder))
    return curves, netlists


def read_supply(run_dir, corners):
    curves, netlists = {}, set()
    for corner in corners:
        folder = bench_folder(run_dir, "linereg", f"{corner}_temp_27")
        supply, (vref,) = wrdata(folder / "linereg.txt", 1)
        curves[corner] = (supply, vref)
        netlists.add(netlist_of(folder))
    return curves, netlists


def read_trim(run_dir, corners):
    curves, netlists = {}, set()
    for corner in corners:
        folder = bench_folder(run_dir, "trim", corner)
        vref27, slopes = [], []
        for code in range(16):
            temps, (vref, _, _) = wrdata(folder / f"code{code}.txt", 3)
            if not temps[0] <= 27.0 <= temps[-1]:
                raise RecordError(f"{folder / f'code{code}.txt'} does not span 27 C")
            vref27.append(float(np.interp(27.0, temps, vref)))
            slopes.append(trim.slope_ppm(temps, vref))
        curves[corner] = (np.arange(16), np.array(vref27), np.array(slopes))
        netlists.add(netlist_of(folder))
    return curves, netlists


def read_psrr(run_dir, corners):
    curves, netlists = {}, set()
    for corner in corners:
        folder = bench_folder(run_dir, "psrr", corner)
        freq, (vref,) = wrdata(folder / "psrr.txt", 1, complex_values=True)
        if np.any(vref == 0) or np.any(freq <= 0):
            raise RecordError(f"{folder / 'psrr.txt'} holds a zero response or frequency")
        curves[corner] = (freq, -20.0 * np.log10(np.abs(vref)))
        netlists.add(netlist_of(folder))
    return curves, netlists


def read_noise(run_dir, corners):
    curves, netlists = {}, set()
    for corner in corners:
        folder = bench_folder(run_dir, "noise", corner)
        freq, (density,) = wrdata(folder / "noise.txt", 1)
        if np.any(density <= 0) or np.any(freq <= 0):
            raise RecordError(f"{folder / 'noise.txt'} holds a density or frequency that is not positive")
        curves[corner] = (freq, density)
        netlists.add(netlist_of(folder))
    return curves, netlists


def read_startup(run_dir, sample):
    folder = bench_folder(run_dir, "startup", sample)
    times, (vdd, vref) = wrdata(folder / "startup_curve.txt", 2)
    return {sample: (times, vdd, vref)}, {netlist_of(folder)}


# drawing

def new_figure(panels=1):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    return figure, figure.subplots(1, panels)


def finish(figure, title, label, netlist):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, f"Run {label}, {netlist}.\nDrawn by {GENERATOR}.", fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))


def corner_legend(axes):
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0.0)


def draw_temperature(curves, label, netlist, vdd):
    figure, axes = new_figure()
    for corner, (temps, vref, code) in curves.items():
        axes.plot(temps, vref * 1e3, label=f"{corner}, code {code}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(alpha=0.3)
    corner_legend(axes)
    finish(figure, f"VREF over temperature at the tester procedure's code, {vdd} V", label, netlist)
    return figure


def draw_supply(curves, label, netlist):
    figure, axes = new_figure()
    for corner, (supply, vref) in curves.items():
        axes.plot(supply, vref * 1e3, label=corner)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(alpha=0.3)
    corner_legend(axes)
    finish(figure, "VREF over supply at 27 C, untrimmed code 8", label, netlist)
    return figure


def draw_trim(curves, label, netlist):
    figure, (left, right) = new_figure(2)
    for corner, (codes, vref27, slopes) in curves.items():
        left.plot(codes, vref27 * 1e3, marker=".", label=corner)
        right.plot(codes, slopes, marker=".", label=corner)
    left.set_ylabel("VREF at 27 C (mV)")
    right.set_ylabel("Slope (ppm/C)")
    right.axhline(0.0, color="0.5", linewidth=0.8)
    for axes in (left, right):
        axes.set_xlabel("Trim code")
        axes.set_xticks(range(0, 16, 3))
        axes.grid(alpha=0.3)
    corner_legend(right)
    finish(figure, "VREF and its slope over the 16 trim codes at each corner's supply", label, netlist)
    return figure


def draw_psrr(curves, label, netlist):
    figure, axes = new_figure()
    for corner, (freq, psrr) in curves.items():
        axes.semilogx(freq, psrr, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(alpha=0.3, which="both")
    corner_legend(axes)
    finish(figure, "Supply rejection at each corner's supply, untrimmed code 8", label, netlist)
    return figure


def draw_noise(curves, label, netlist):
    figure, axes = new_figure()
    for corner, (freq, density) in curves.items():
        axes.loglog(freq, density * 1e9, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    corner_legend(axes)
    finish(figure, "Output noise density at each corner's supply, untrimmed code 8", label, netlist)
    return figure


def draw_startup(curves, label, netlist):
    figure, axes = new_figure()
    (sample, (times, vdd, vref)), = curves.items()
    axes.plot(times * 1e6, vdd, label="VDD")
    axes.plot(times * 1e6, vref, label="VREF")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, f"Start-up after a 10 us supply ramp, {sample.replace('_', ' ')}", label, netlist)
    return figure


def one_netlist(name, netlists):
    if len(netlists) != 1:
        raise RecordError(f"the records of {name} mix netlists: " + "; ".join(sorted(netlists)))
    return next(iter(netlists))


def draw_all(run_dir, label, corners, vdd="1.8", sample="tt_sample_1"):
    """Figures by file name. Every record is read before the first is drawn, so a bad one leaves no plot."""
    if not label or not label.strip() or "\n" in label:
        raise RecordError("the run label must be one line of text")
    if not corners:
        raise RecordError("no corners to draw")
    run_dir = Path(run_dir)

    records = {
        "vref_temperature": read_temperature(run_dir, corners, vdd),
        "vref_supply": read_supply(run_dir, corners),
        "trim_codes": read_trim(run_dir, corners),
        "psrr": read_psrr(run_dir, corners),
        "noise": read_noise(run_dir, corners),
        "startup": read_startup(run_dir, sample),
    }
    netlist = {name: one_netlist(name, found) for name, (_, found) in records.items()}
    curves = {name: found for name, (found, _) in records.items()}

    return {
        "vref_temperature": draw_temperature(curves["vref_temperature"], label, netlist["vref_temperature"], vdd),
        "vref_supply": draw_supply(curves["vref_supply"], label, netlist["vref_supply"]),
        "trim_codes": draw_trim(curves["trim_codes"], label, netlist["trim_codes"]),
        "psrr": draw_psrr(curves["psrr"], label, netlist["psrr"]),
        "noise": draw_noise(curves["noise"], label, netlist["noise"]),
        "startup": draw_startup(curves["startup"], label, netlist["startup"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("label", help="the run that made the records, e.g. its commit")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "signoff" / "algebraicref"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "algebraicref.toml"),
                        help="configuration whose corners are drawn")
    parser.add_argument("--corners", help="corners to draw, with commas between them, in place of the configuration's")
    parser.add_argument("--vdd", default="1.8", help="supply of the tc runs to draw")
    parser.add_argument("--sample", default="tt_sample_1", help="startup run to draw")
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split(",") if args.corners else corners_of(args.config)
        figures = draw_all(args.run_dir, args.label, corners, args.vdd, args.sample)
    except RecordError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": GENERATOR, "Description": f"run {args.label}"}
    for name, figure in figures.items():
        path = out / f"{name}.png"
        figure.savefig(path, dpi=DPI, metadata=metadata)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
