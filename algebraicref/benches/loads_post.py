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
STATED_CLOAD_F = 30e-12
STATED_RLOAD_OHM = 300e3

# swept loads, the rated edges and each worst edge carried past its 55 degree crossing
EDGE_OHM = (RATED_RLOAD_OHM, 1e7, OPEN_OHM)
EDGE_F = (1e-12, 5e-12, 10e-12, RATED_CLOAD_F)
CAPACITANCE_CROSSING_F = (STATED_CLOAD_F, 40e-12, 50e-12, 70e-12, 100e-12, 150e-12)
RESISTANCE_CROSSING_OHM = (5e4, 7e4, 1e5, 1.2e5, 1.5e5, 2e5, STATED_RLOAD_OHM)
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


def expected_loads():
    """Every (rload, cload) that the deck sweeps."""
    loads = {(rload, cload) for rload in EDGE_OHM for cload in EDGE_F}
    loads |= {(RATED_RLOAD_OHM, cload) for cload in CAPACITANCE_CROSSING_F}
    loads |= {(rload, RATED_CLOAD_F) for rload in RESISTANCE_CROSSING_OHM}
    return loads


def check_loads(margins):
    missing = sorted(expected_loads() - set(margins))
    if missing:
        raise ValueError(f"{len(missing)} loads have no record, the first r={missing[0][0]:g} c={missing[0][1]:g}")
    extra = sorted(set(margins) - expected_loads())
    if extra:
        raise ValueError(f"{len(extra)} records are not loads of the sweep, the first r={extra[0][0]:g} c={extra[0][1]:g}")


def load_figures(margins):
    """Figures of a {(rload_ohm, cload_f): margin_deg} set holding exactly the swept loads.

    The rated range is 1 to 20 pF with 1 MOhm to open, and its edges are swept. The capacitance
    limit is taken at 1 MOhm and the resistance limit at 20 pF, the worst edges of that range.
    """
    check_loads(margins)
    rated = [margin for (rload, cload), margin in margins.items()
             if rload >= RATED_RLOAD_OHM and cload <= RATED_CLOAD_F]
    if any(math.isnan(value) for value in rated):
        raise ValueError("the buffer has no loop gain at a rated load")

    capacitances = sorted(cload for rload, cload in margins if rload == RATED_RLOAD_OHM)
    resistances = sorted((rload for rload, cload in margins if cload == RATED_CLOAD_F), reverse=True)
    cload_limit = limit(capacitances, [margins[RATED_RLOAD_OHM, cload] for cload in capacitances])
    rload_limit = limit(resistances, [margins[rload, RATED_CLOAD_F] for rload in resistances])
    return {
        "pm_rated_deg": margins[RATED_RLOAD_OHM, RATED_CLOAD_F],
        "pm_min_deg": measure.worst(rated, "min"),
        "cload_max_pf": cload_limit * 1e12,
        "rload_min_kohm": rload_limit / 1e3,
        "pm_30pf_deg": margins[RATED_RLOAD_OHM, STATED_CLOAD_F],
        "pm_300k_deg": margins[STATED_RLOAD_OHM, RATED_CLOAD_F],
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
    lines = ["phase margin (deg) at each swept load, '-' where the loop gain stays below 1"]
    for rload in sorted({rload for rload, _ in margins}, reverse=True):
        name = "open" if rload >= OPEN_OHM else f"{rload / 1e3:g}k"
        cells = "".join(f"{cload * 1e12:>6g} pF " + ("    -" if math.isnan(margin) else f"{margin:5.1f}")
                        for (resistance, cload), margin in sorted(margins.items()) if resistance == rload)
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
    print(f"pm_30pf_deg = {figures['pm_30pf_deg']:.2f}")
    print(f"pm_300k_deg = {figures['pm_300k_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
