"""Splits the untrimmed VREF spread over mismatch samples into its contributors.

Usage: python3 scripts/mismatch_budget.py RUN_DIR [RUN_DIR ...]
Each RUN_DIR is one sample of the budget bench (run.log with vref_v, vn_v, vp_v,
vc_v, ib_ua, in_ua and ip_ua), for example build/budget/spec/budget/ss_cold_sample_*
after `make budget`.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from algebraicref.benches import deck  # noqa: E402

NAMES = ("vref_v", "vn_v", "vp_v", "vc_v", "ib_ua", "in_ua", "ip_ua")
CONTRIBUTORS = ("bias current", "mirror units", "diodes", "divider", "buffer")


def read_samples(run_dirs):
    samples = []
    for run_dir in run_dirs:
        values = deck.figures((Path(run_dir) / "run.log").read_text())
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise ValueError(f"{run_dir}: no {', '.join(missing)}")
        samples.append([values[name] for name in NAMES])
    if len(samples) < 3:
        raise ValueError(f"{len(samples)} samples: at least 3 are needed")
    table = np.array(samples)
    if not np.all(np.isfinite(table)) or np.any(table[:, 4:] <= 0):
        raise ValueError("a sample has a missing or non-positive current")
    return dict(zip(("vref", "vn", "vp", "vc", "ib_ua", "in_ua", "ip_ua"), table.T))


def fit(columns, target):
    """Least-squares coefficients and residual of target on the columns plus a constant."""
    design = np.column_stack(list(columns) + [np.ones_like(target)])
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    return coefficients[:-1], target - design @ coefficients


def budget(samples):
    """Sigma of each contributor to VREF, in volts, and the sigma of VREF itself."""
    vn, vp, vc, vref = samples["vn"], samples["vp"], samples["vc"], samples["vref"]
    log_b = np.log(samples["ib_ua"])
    log_n = np.log(samples["in_ua"])
    log_p = np.log(samples["ip_ua"])

    (weight_n, weight_p), divider = fit([vn, vp], vc)
    (slope_n,), diode_n = fit([log_n], vn)
    (slope_p,), diode_p = fit([log_p], vp)

    shares = {
        "bias current": (weight_n * slope_n + weight_p * slope_p) * (log_b - log_b.mean()),
        "mirror units": weight_n * slope_n * (log_n - log_b - (log_n - log_b).mean())
        + weight_p * slope_p * (log_p - log_b - (log_p - log_b).mean()),
        "diodes": weight_n * diode_n + weight_p * diode_p,
        "divider": divider,
        "buffer": (vref - vc) - (vref - vc).mean(),
    }
    sigmas = {name: float(np.std(share)) for name, share in shares.items()}
    return sigmas, float(np.std(vref))


def main(run_dirs):
    sigmas, total = budget(read_samples(run_dirs))
    print(f"{'contributor':<14} sigma (mV)")
    for name in CONTRIBUTORS:
        print(f"{name:<14} {sigmas[name] * 1e3:.2f}")
    print(f"{'root sum':<14} {math.sqrt(sum(s * s for s in sigmas.values())) * 1e3:.2f}")
    print(f"{'vref':<14} {total * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
