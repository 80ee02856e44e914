"""Trim legs measured in place against their design weights of 1, 2, 4 and 8 units."""

import math
import sys
from pathlib import Path

import numpy as np

from algebraicref import core_netlist, model
from algebraicref.benches import deck
from algebraicref.benches import model as model_bench

GROUPS = ("base", "bit0", "bit1", "bit2", "bit3")
EVERY_BIT = 15


def weights_deck(run_dir, env):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    text, probes = core_netlist.probed_core(core_netlist.read_core(netlist), core_netlist.CORE)
    cells = run_dir / "weights_cells.spice"
    cells.write_text(core_netlist.replace_core(netlist, text))
    order = [(group, probe) for group in GROUPS for probe in probes[group]]
    vectors = " ".join(f"v.xdut.xcore.{probe}#branch" for _, probe in order) + " " + " ".join(model_bench.NODES)
    lines = ["trim legs in place with every bit on"]
    lines += deck.top_lines(env["SIGNOFF_HEADER"], cells, EVERY_BIT)
    lines += [".control", "set num_threads=1", model_bench.temperature_sweep(), f"wrdata weights.txt {vectors}",
              ".endc", ".end"]
    path = run_dir / "weights.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, order


def trim_weights(currents):
    """Each bit's legs in units of the base leg, averaged over the sweep's temperatures."""
    unit = np.asarray(currents["base"], dtype=float) / model.BASE_UNITS
    if not np.all(np.isfinite(unit)) or np.any(unit <= 0.0):
        raise RuntimeError(f"base legs read {currents['base']} A, so no unit current to weigh against")
    weights = tuple(float(np.mean(np.asarray(currents[f"bit{bit}"]) / unit)) for bit in range(4))
    if not all(math.isfinite(weight) for weight in weights):
        raise RuntimeError(f"trim weights {weights} are not finite")
    return weights


def main():
    env = deck.environment()
    run_dir = Path(env["SIGNOFF_DIR"])
    path, order = weights_deck(run_dir, env)
    deck.run_ngspice(path, run_dir / "weights.log")
    _, currents, _ = model_bench.read_place(run_dir / "weights.txt", order, len(model_bench.TEMPS_C))
    weights = trim_weights(currents)
    print(f"weight_error_pct = {model.Legs(trim=weights).weight_error_pct():.3f}")
    for bit, weight in enumerate(weights):
        print(f"weight_bit{bit} = {weight:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
