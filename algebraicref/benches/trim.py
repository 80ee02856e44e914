"""The procedure's code against the best of all 16 codes at one corner."""

import sys
from pathlib import Path

import numpy as np

from algebraicref import measure, model, tester
from algebraicref.benches import deck, tc


def all_codes_deck(run_dir, env):
    lines = ["trim sweep over all codes"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 0)
    lines += [".control", "set num_threads=1"]
    for code in model.CODES:
        lines += [f"alterparam {bit}={value}" for bit, value in deck.code_bits(code).items()]
        lines += ["reset", tc.SWEEP, f"wrdata code{code}.txt v(vref) v(xdut.vn) v(xdut.vp)"]
    lines += [".endc", ".end"]
    path = run_dir / "codes.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def slope_ppm(temps, vref):
    fit = np.polyfit(temps, vref, 1)[0]
    return fit / float(np.interp(27.0, temps, vref)) * 1e6


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    readings = tc.take_readings(run_dir, env)
    code = model.pick_code(readings)
    deck.run_ngspice(all_codes_deck(run_dir, env), run_dir / "codes.log")
    box, slopes = [], []
    for each in model.CODES:
        temps, (vref, _, _) = measure.read_wrdata(run_dir / f"code{each}.txt")
        box.append(measure.box_tc_ppm(temps, vref))
        slopes.append(slope_ppm(temps, vref))
    best = int(np.argmin(box))
    steps = np.abs(np.diff(slopes))
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"tc_code_ppm = {box[code]:.2f}")
    print(f"tc_best_ppm = {box[best]:.2f}")
    print(f"excess_ppm = {box[code] - box[best]:.2f}")
    print(f"slope_untrimmed_ppm = {slopes[tester.UNTRIMMED_CODE]:.1f}")
    print(f"slope_code0_ppm = {slopes[0]:.1f}")
    print(f"slope_code15_ppm = {slopes[15]:.1f}")
    print(f"largest_step_ppm = {float(steps.max()):.1f}")
    predicted = model.predicted_slopes_ppm(readings)
    print(f"predicted_untrimmed_ppm = {predicted[tester.UNTRIMMED_CODE]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
