"""Phase margin of the buffer loop from the stability deck's record."""

import os
import sys
from pathlib import Path

import numpy as np

from algebraicref import measure


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    freq, (loop,) = measure.read_wrdata(run_dir / "loop.txt", complex_values=True)
    margin, unity_hz = measure.phase_margin_deg(freq, loop)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_mhz = {unity_hz / 1e6:.4f}")
    gain_10k = np.interp(np.log(10e3), np.log(freq), 20 * np.log10(np.abs(loop)))
    print(f"gain_10k_db = {gain_10k:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
