"""The procedure's code against the best of all 16 codes at one corner."""

import sys
from pathlib import Path

import numpy as np

from algebraicref import measure, model, tester
from algebraicref.benches import deck, tc

GRID_C = model.GRID_C
VECTORS = "v(vref) v(xdut.vn) v(xdut.vp)"

# six points of the 2.5 C grid: both ends, the two around 27 C and two near the ends
COARSE_C = (-20.0, -5.0, 25.0, 27.5, 70.0, 85.0)
COARSE_SWEEPS = ("dc temp -20 -5 15", "dc temp 25 27.5 2.5", "dc temp 70 85 15")

# signoff runs ngspice in hsa mode, where every point of a dc sweep is solved afresh, so a point
# solved in two runs agrees to about 1 nV; 1 uV is allowed, which moves a bound by 0.04 ppm/C
AGREEMENT_V = 1e-6
MARGIN_PPM = 0.05
INTERPOLATED_POINTS = 8


def code_lines(code):
    return [f"alterparam {bit}={value}" for bit, value in deck.code_bits(code).items()] + ["reset"]


def coarse_deck(run_dir, env):
    lines = ["trim sweep of every code on the coarse points"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 0)
    lines += [".control", "set num_threads=1"]
    for code in model.CODES:
        lines += code_lines(code)
        for number, sweep in enumerate(COARSE_SWEEPS):
            # wrdata overwrites its file unless appendwrite is set
            if number == 1:
                lines.append("set appendwrite")
            lines += [sweep, f"wrdata code{code}.txt {VECTORS}"]
        lines.append("unset appendwrite")
    lines += [".endc", ".end"]
    path = run_dir / "coarse.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def fine_deck(run_dir, env, codes):
    name = "fine_" + "_".join(str(code) for code in codes)
    lines = [f"trim sweep of codes {' '.join(str(code) for code in codes)} on the 2.5 C grid"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 0)
    lines += [".control", "set num_threads=1"]
    for code in codes:
        lines += code_lines(code) + [tc.SWEEP, f"wrdata fine{code}.txt {VECTORS}"]
    lines += [".endc", ".end"]
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_record(path, temps_c):
    """(temps, vref, vn, vp) of a sweep record, which must hold exactly the given temperatures."""
    temps, vectors = measure.read_wrdata(path)
    if len(vectors) != 3:
        raise RuntimeError(f"{path} holds {len(vectors)} vectors, 3 expected")
    if temps.size != len(temps_c) or not np.allclose(temps, temps_c, atol=1e-6):
        raise RuntimeError(f"{path} holds {temps.size} points from {temps[0]:g} to {temps[-1]:g} C, "
                           f"{len(temps_c)} expected from {temps_c[0]:g} to {temps_c[-1]:g} C")
    return (temps, *vectors)


def agreement_v(coarse, fine):
    """Largest difference between a code's coarse record and its fine one at the coarse points."""
    rows = [int(np.argmin(np.abs(fine[0] - temp))) for temp in coarse[0]]
    return max(float(np.max(np.abs(fine[k][rows] - coarse[k]))) for k in (1, 2, 3))


def grid_tc_ppm(code, coarse, fine):
    """Box TC of one code on the grid; its fine record must repeat its coarse points."""
    difference = agreement_v(coarse, fine)
    if difference > AGREEMENT_V:
        raise RuntimeError(f"code {code}: coarse and fine sweeps differ by {difference * 1e6:.3f} uV, "
                           "so the coarse bound does not hold")
    return measure.box_tc_ppm(fine[0], fine[1]), difference


def on_grid(temps, values):
    """The record on the 2.5 C grid from its first to its last temperature.

    A record of a few points is taken through its interpolating polynomial, which passes
    through each of its points. A longer record is returned as it is.
    """
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape or temps.size < 2:
        raise ValueError(f"record needs matching temperatures and values, at least two, "
                         f"got {temps.size} and {values.size}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ValueError("record holds NaN or infinity")
    if np.any(np.diff(temps) <= 0):
        raise ValueError(f"record temperatures do not rise: {temps.tolist()}")
    if temps.size > INTERPOLATED_POINTS:
        return temps, values
    centre, half = 0.5 * (temps[0] + temps[-1]), 0.5 * (temps[-1] - temps[0])
    polynomial = np.polyfit((temps - centre) / half, values, temps.size - 1)
    grid = np.arange(temps[0], temps[-1] + 1e-9, GRID_C[1] - GRID_C[0])
    return grid, np.polyval(polynomial, (grid - centre) / half)


def grid_slope(temps, values):
    """Slope of the straight line fitted over the 2.5 C grid, in units of values per C.

    On the six coarse points, the interpolating polynomial gives the fit of the whole grid
    within 0.01 ppm/C of VREF at every corner.
    """
    return float(np.polyfit(*on_grid(temps, values), 1)[0])


def interpolated_box_tc_ppm(temps, vref):
    """Box TC over the 2.5 C grid of a record's interpolating polynomial, in ppm/C."""
    return measure.box_tc_ppm(*on_grid(temps, vref))


def ends_bound_ppm(temps, vref):
    """Least box TC over the grid that a record of its two end points allows, in ppm/C.

    The grid's value at 27 C lies at most the grid's spread above the lower end, and the spread
    over that sum grows with the spread, so the ends' difference over the higher end never
    exceeds the TC of the whole grid or of any record that holds both ends.
    """
    temps = np.asarray(temps, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temps.shape != (2,) or vref.shape != (2,):
        raise ValueError(f"need the two end points, got {temps.size} temperatures and {vref.size} values")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vref))) or temps[1] <= temps[0]:
        raise ValueError(f"end points must be finite and rise in temperature: {temps.tolist()} {vref.tolist()}")
    if np.any(vref <= 0):
        raise ValueError(f"end values must be positive: {vref.tolist()}")
    return float(abs(vref[1] - vref[0]) / vref.max() / (temps[1] - temps[0])) * 1e6


def slope_ppm(temps, vref):
    """Fitted slope over the 2.5 C grid in ppm/C of VREF at 27 C."""
    return grid_slope(temps, vref) / float(np.interp(27.0, temps, vref)) * 1e6


def best_code(picked, bounds, sweep):
    """Code of the least box TC on the whole grid, and the TC of every code swept to find it.

    bounds[code] is the box TC over the coarse points. These are points of the grid and include
    25 C and 27.5 C, so the spread they see never exceeds the grid's and the 27 C value they
    divide by is the grid's own: the bound never exceeds the code's TC on the grid. Every code
    whose bound lies under the least TC found so far is swept in turn, so a code left out cannot
    beat the result, whatever shape the TC takes over the codes. sweep(codes) returns
    {code: TC on the grid}, and the picked code is always swept for its own figure.
    """
    order = sorted(model.CODES, key=lambda code: (bounds[code], code))
    found = dict(sweep([picked] if order[0] == picked else [picked, order[0]]))
    while True:
        least = min(found.values())
        left = [code for code in order if code not in found and bounds[code] < least + MARGIN_PPM]
        if not left:
            break
        found.update(sweep(left[:1]))
    return min(found, key=lambda code: (found[code], code)), found


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    readings = tc.take_readings(run_dir, env)
    code = model.pick_code(readings)

    # coarse records of every code
    for stale in run_dir.glob("code*.txt"):
        stale.unlink()
    deck.run_ngspice(coarse_deck(run_dir, env), run_dir / "coarse.log")
    coarse = {each: read_record(run_dir / f"code{each}.txt", COARSE_C) for each in model.CODES}
    bounds = [measure.box_tc_ppm(coarse[each][0], coarse[each][1]) for each in model.CODES]

    # whole grid where the bounds leave a doubt
    agreement = []

    def sweep(codes):
        path = fine_deck(run_dir, env, codes)
        deck.run_ngspice(path, path.with_suffix(".log"))
        result = {}
        for each in codes:
            fine = read_record(run_dir / f"fine{each}.txt", GRID_C)
            result[each], difference = grid_tc_ppm(each, coarse[each], fine)
            agreement.append(difference)
        return result

    best, box = best_code(code, bounds, sweep)

    slopes = [slope_ppm(coarse[each][0], coarse[each][1]) for each in model.CODES]
    steps = np.abs(np.diff(slopes))
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"tc_code_ppm = {box[code]:.2f}")
    print(f"tc_best_ppm = {box[best]:.2f}")
    print(f"excess_ppm = {box[code] - box[best]:.2f}")
    print(f"codes_swept = {len(box)}")
    print(f"coarse_fine_uv = {max(agreement) * 1e6:.4f}")
    print(f"slope_untrimmed_ppm = {slopes[tester.UNTRIMMED_CODE]:.1f}")
    print(f"slope_code0_ppm = {slopes[0]:.1f}")
    print(f"slope_code15_ppm = {slopes[15]:.1f}")
    print(f"largest_step_ppm = {float(steps.max()):.1f}")
    predicted = model.predicted_slopes_ppm(readings)
    print(f"predicted_untrimmed_ppm = {predicted[tester.UNTRIMMED_CODE]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
