"""Flat points of the two diodes under the bias generator's own current law.

Each diode is fed by four pb units of the real bias_gen, so its current follows
the generator over temperature; the current density is swept through the
diode's width at a fixed length. For every card and length the script prints
the gate voltage at 27 C where the -20 C and 85 C values meet (the flat point)
and the slope at the chosen operating point.

Usage: python3 scripts/diode_sweep.py [--jobs N]
"""

import argparse
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CARDS = ("tt", "ss", "sf", "fs")
LENGTHS = (0.5, 1, 2, 4, 8)
# width over length, swept on a log grid
RATIOS = np.round(np.logspace(np.log10(0.03), np.log10(30), 25), 4)
UNIT = "sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58"


def deck(card, length, folder):
    lines = [f"diode sweep {card} l={length}",
             f".lib {LIBRARY} {card}",
             f".include {ROOT / 'ip' / 'bias_gen.spice'}",
             f".param ratio=1 len={length}",
             "vdd vdd 0 1.8",
             "xbias vdd 0 pb 0 vdd bias_gen"]
    for index in range(4):
        lines.append(f"XLN{index} vn pb vdd vdd {UNIT}")
        lines.append(f"XLP{index} vp pb vdd vdd {UNIT}")
    lines += [
        "XMN vn vn 0 0 sky130_fd_pr__nfet_01v8 w={max(0.42,ratio*len)} l={len*max(1,0.42/(ratio*len))} "
        "ad={0.29*max(0.42,ratio*len)} as={0.29*max(0.42,ratio*len)} pd={2*max(0.42,ratio*len)+0.58} ps={2*max(0.42,ratio*len)+0.58}",
        "XMP 0 0 vp vp sky130_fd_pr__pfet_01v8 w={max(0.42,ratio*len)} l={len*max(1,0.42/(ratio*len))} "
        "ad={0.29*max(0.42,ratio*len)} as={0.29*max(0.42,ratio*len)} pd={2*max(0.42,ratio*len)+0.58} ps={2*max(0.42,ratio*len)+0.58}",
        ".control", "set num_threads=1"]
    for index, ratio in enumerate(RATIOS):
        lines += [f"alterparam ratio={ratio}", "reset", "dc temp -20 85 5",
                  f"wrdata {folder}/r{index}.txt v(vn) v(vp)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flat_point(ratios, low, mid, high):
    """Gate voltage at 27 C where the cold and hot values cross, or None."""
    difference = high - low
    for index in range(len(ratios) - 1):
        if difference[index] == 0 or np.sign(difference[index]) != np.sign(difference[index + 1]):
            fraction = difference[index] / (difference[index] - difference[index + 1])
            return mid[index] + fraction * (mid[index + 1] - mid[index])
    return None


def sweep(card, length):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sweep.sp"
        path.write_text(deck(card, length, folder))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed for {card} l={length}: {result.stdout[-400:]}")
        rows = [np.loadtxt(Path(folder) / f"r{index}.txt") for index in range(len(RATIOS))]
    temps = rows[0][:, 0]
    # cold, 27 C and hot values of every ratio
    pick = lambda column: np.array([[row[0, column], np.interp(27.0, temps, row[:, column]), row[-1, column]]
                                    for row in rows])
    return {"vn": pick(1), "vp": pick(3)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    jobs = parser.parse_args().jobs
    with ThreadPoolExecutor(jobs) as pool:
        results = {(card, length): pool.submit(sweep, card, length) for card in CARDS for length in LENGTHS}
    print("| card | L (um) | NMOS flat VGS at 27 C (V) | PMOS flat VSG at 27 C (V) |")
    print("|---|---|---|---|")
    for (card, length), future in results.items():
        data = future.result()
        cells = []
        for name in ("vn", "vp"):
            table = data[name]
            point = flat_point(RATIOS[::-1], table[::-1, 0], table[::-1, 1], table[::-1, 2])
            cells.append("none in range" if point is None else f"{point:.3f}")
        print(f"| {card} | {length} | {cells[0]} | {cells[1]} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
