"""Phase margin of the buffer loop over load capacitance and resistance, from the loads deck's records."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from algebraicref import measure

FLOOR_DEG = 55.0
RATED_CLOAD_F = 20e-12
RATED_RLOAD_OHM = 1e6
OPEN_OHM = 1e12
RECORD = re.compile(r"^loop_r([^_]+)_c([^_]+)\.txt$")


def loop_margin(freq, loop):
    """Phase margin in degrees, or NaN for a loop whose gain stays below 1.

    The buffer has lost regulation then (its output stage is out of current),
    so the load keeps no margin at all.
    """
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    if magnitude.ndim == 1 and magnitude.size and np.all(magnitude < 1.0):
        return math.nan
    return measure.phase_margin_deg(freq, loop)[0]


def limit(loads, margins, floor=FLOOR_DEG):
    """Load at which the margin first falls below floor, walking from loads[0].

    loads[0] is the easy end of the sweep. The crossing is interpolated on the
    logarithm of the load. A load without a loop (NaN) ends the range at the
    load before it.
    """
    values = np.asarray(loads, dtype=float)
    margin = np.asarray(margins, dtype=float)
    if values.ndim != 1 or values.size < 2 or values.size != margin.size:
        raise ValueError("loads and margins must be two lists of equal length, at least two long")
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise ValueError("loads must be positive numbers")
    steps = np.diff(np.log(values))
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("loads must run one way")
    if not margin[0] >= floor:
        raise ValueError(f"the first load {values[0]:.4g} already misses {floor} deg, so no load in the sweep keeps it")

    for index in range(1, values.size):
        if margin[index] >= floor:
            continue
        if math.isnan(margin[index]):
            return float(values[index - 1])
        fraction = (margin[index - 1] - floor) / (margin[index - 1] - margin[index])
        log_load = math.log(values[index - 1]) + fraction * (math.log(values[index]) - math.log(values[index - 1]))
        return math.exp(log_load)
    raise ValueError(f"the margin stays above {floor} deg up to the last load {values[-1]:.4g}, so widen the sweep")


def grid(margins):
    """Sorted resistances and capacitances of a full {(rload, cload): margin} grid."""
    resistances = sorted({rload for rload, _ in margins})
    capacitances = sorted({cload for _, cload in margins})
    missing = [(rload, cload) for rload in resistances for cload in capacitances if (rload, cload) not in margins]
    if missing:
        raise ValueError(f"{len(missing)} loads of the grid have no record, the first r={missing[0][0]:g} c={missing[0][1]:g}")
    return resistances, capacitances


def load_figures(margins):
    """Figures of a {(rload_ohm, cload_f): margin_deg} grid.

    The rated range is every capacitance up to 20 pF with every resistance
    from 1 MOhm to open. The capacitance limit is the worst over the rated
    resistances and the resistance limit the worst over the rated
    capacitances.
    """
    resistances, capacitances = grid(margins)
    rated_r = [rload for rload in resistances if rload >= RATED_RLOAD_OHM]
    rated_c = [cload for cload in capacitances if cload <= RATED_CLOAD_F]
    if (RATED_RLOAD_OHM, RATED_CLOAD_F) not in margins:
        raise ValueError("the grid has no record at the rated load, 20 pF and 1 MOhm")

    rated = [margins[rload, cload] for rload in rated_r for cload in rated_c]
    if any(math.isnan(value) for value in rated):
        raise ValueError("the buffer has no loop gain at a rated load")

    cload_limits = [limit(capacitances, [margins[rload, cload] for cload in capacitances]) for rload in rated_r]
    descending = resistances[::-1]
    rload_limits = [limit(descending, [margins[rload, cload] for rload in descending]) for cload in rated_c]
    return {
        "pm_rated_deg": margins[RATED_RLOAD_OHM, RATED_CLOAD_F],
        "pm_min_deg": measure.worst(rated, "min"),
        "cload_max_pf": measure.worst(cload_limits, "min") * 1e12,
        "rload_min_kohm": measure.worst(rload_limits, "max") / 1e3,
    }


def read_margins(run_dir):
    margins = {}
    for path in sorted(Path(run_dir).glob("loop_r*_c*.txt")):
        match = RECORD.match(path.name)
        try:
            rload, cload = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise ValueError(f"{path.name}: load values do not parse") from None
        freq, (loop,) = measure.read_wrdata(path, complex_values=True)
        try:
            margins[rload, cload] = loop_margin(freq, loop)
        except ValueError as error:
            raise ValueError(f"{path.name}: {error}") from None
    if not margins:
        raise ValueError(f"no loop_r*_c*.txt records in {run_dir}")
    return margins


def table(margins):
    resistances, capacitances = grid(margins)
    lines = ["phase margin (deg), rows rload, columns cload (pF), '-' where the loop gain stays below 1",
             "rload    " + "".join(f"{cload * 1e12:>7g}" for cload in capacitances)]
    for rload in resistances[::-1]:
        name = "open" if rload >= OPEN_OHM else f"{rload / 1e3:g}k"
        cells = "".join("      -" if math.isnan(margins[rload, cload]) else f"{margins[rload, cload]:7.1f}"
                        for cload in capacitances)
        lines.append(f"{name:<9}{cells}")
    return lines


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = read_margins(run_dir)
    figures = load_figures(margins)
    for line in table(margins):
        print(line)
    print(f"pm_rated_deg = {figures['pm_rated_deg']:.2f}")
    print(f"pm_min_deg = {figures['pm_min_deg']:.2f}")
    print(f"cload_max_pf = {figures['cload_max_pf']:.1f}")
    print(f"rload_min_kohm = {figures['rload_min_kohm']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
