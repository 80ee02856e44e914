"""Trim legs measured in place against their design weights of 1, 2, 4 and 8 units."""

import sys
from pathlib import Path

from algebraicref import core_netlist, model
from algebraicref.benches import deck
from algebraicref.benches import model as model_bench

GROUPS = ("base", "bit0", "bit1", "bit2", "bit3")
EVERY_BIT = 15


def weights_deck(run_dir, env):
    core = core_netlist.read_core(Path(env["SIGNOFF_NETLIST"]).read_text())
    cells, order, vectors = model_bench.probed_cells(run_dir, env, core, "weights", GROUPS)
    lines = ["trim legs in place with every bit on"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], cells, EVERY_BIT)
    lines += [".control", "set num_threads=1", model_bench.temperature_sweep(), f"wrdata weights.txt {vectors}",
              ".endc", ".end"]
    path = run_dir / "weights.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, order


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    path, order = weights_deck(run_dir, env)
    deck.run_ngspice(path, run_dir / "weights.log")
    _, currents, _ = model_bench.read_place(run_dir / "weights.txt", order, len(model_bench.TEMPS_C))
    weights = model_bench.trim_weights(currents)
    print(f"weight_error_pct = {model.Legs(trim=weights).weight_error_pct():.3f}")
    for bit, weight in enumerate(weights):
        print(f"weight_bit{bit} = {weight:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
