"""Settling time of VREF after the supply ramp, from the startup deck's record."""

import os
import sys
from pathlib import Path

import numpy as np

from algebraicref import measure

NOMINAL_V = 0.55
WINDOW = 0.10
FLAT_V = 0.5e-3
TAIL_S = 10e-6
TOLERANCE = 0.01


def judge(times, vref):
    """Returns (started, settle_us). A record that ends off the window or still moving never started."""
    tail = times >= times[-1] - TAIL_S
    if np.count_nonzero(tail) < 3:
        raise ValueError("record too short or too sparse for its last 10 us")
    final = float(np.mean(vref[tail]))
    flat = float(np.ptp(vref[tail])) <= FLAT_V
    inside = abs(final - NOMINAL_V) <= WINDOW * NOMINAL_V
    if not (flat and inside):
        return 0, (times[-1] - times[0]) * 1e6, final
    return 1, measure.settling_time(times, vref, final, TOLERANCE, start=times[0]) * 1e6, final


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, (vref,) = measure.read_wrdata(run_dir / "startup.txt")
    started, settle_us, final = judge(times, vref)
    print(f"final_v = {final:.5f}")
    print(f"started = {started}")
    print(f"settle_us = {settle_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
