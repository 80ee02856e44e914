"""Fits the fixed coefficients of the model's trim search to a trim run at the typical corner.

Usage: python3 scripts/fit_tester.py RUN_DIR
RUN_DIR is the folder of a trim bench run at tt (readings.log and code0.txt to code15.txt),
for example build/signoff/algebraicref/spec/trim/tt after `signoff run`.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from algebraicref import measure, model, tester  # noqa: E402
from algebraicref.benches import deck, trim  # noqa: E402


def main(run_dir):
    run_dir = Path(run_dir)
    values = deck.figures((run_dir / "readings.log").read_text())
    readings = tester.Readings(unit_a=values["unit_a"], vn=values["vn"], vref=values["vref"],
                               vp_low=values["vp_low"], vp_high=values["vp_high"])
    _, inv_sqrt_beta = model.fit_pmos(readings)
    vov, sp, sn = [], [], []
    for code in model.CODES:
        temps, (vref, vn, vp) = measure.read_wrdata(run_dir / f"code{code}.txt")
        vp27 = float(np.interp(27.0, temps, vp))
        current = model.pmos_current(readings, code, vp27)
        vov.append(inv_sqrt_beta * math.sqrt(current))
        sp.append(trim.grid_slope(temps, vp))
        sn.append(trim.grid_slope(temps, vn))
    kappa_half, dvtp_dt = np.polyfit(np.array(vov) / model.CENTRE_K, sp, 1)
    print(f'    "dvtp_dt": {dvtp_dt:.4e},')
    print(f'    "kappa_p": {2 * kappa_half:.4f},')
    print(f'    "sn_typical": {float(np.mean(sn)):.4e},')
    residual = np.array(sp) - (dvtp_dt + kappa_half * np.array(vov) / model.CENTRE_K)
    print(f"# pmos slope residual {np.abs(residual).max() * 1e6:.1f} uV/K at most")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
