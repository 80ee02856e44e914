"""The model's trim search at one corner, fitted from the block runs that the model bench makes."""

import sys
from pathlib import Path

from algebraicref import model
from algebraicref.benches import deck, tc
from algebraicref.benches.model import build


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    code = model.pick_code(tc.take_readings(run_dir, env))
    reference, _, _, _ = build(run_dir, env)
    best = reference.trim_search(vdd)
    at_code = reference.box_tc_ppm(code, vdd)
    at_best = reference.box_tc_ppm(best, vdd)
    print(f"code = {code}")
    print(f"best_code_model = {best}")
    print(f"tc_model_ppm = {at_code:.2f}")
    print(f"tc_best_model_ppm = {at_best:.2f}")
    print(f"trim_excess_ppm = {at_code - at_best:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
