"""The code that the tester procedure picks from the readings at 27 C."""

import sys
from pathlib import Path

from algebraicref import model, tester
from algebraicref.benches import deck, tc


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    readings = tc.take_readings(run_dir, env)
    code = model.pick_code(readings)
    print(f"code = {code}")
    print(f"unit_ua = {readings.unit_a * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
