"""Figures of one signoff run, gathered from its run folders for the design notes.

Usage: python3 scripts/run_summary.py [build/signoff/algebraicref]
Run times are the span from a run's deck to the last write of its log.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


def figures(path):
    values = {}
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def log_of(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).exists():
            return folder / name
    return None


def seconds(folder):
    log = log_of(folder)
    start = min(path.stat().st_mtime for path in folder.iterdir() if path.suffix in (".sp", ".spice"))
    return log.stat().st_mtime - start


def main(run):
    spec = Path(run) / "spec"
    print("| bench | runs | longest run (s) |")
    print("|---|---|---|")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir() and log_of(folder)]
        if runs:
            print(f"| {bench.name} | {len(runs)} | {max(seconds(folder) for folder in runs):.1f} |")
    print()
    print("| corner | VN (V) | VP (V) | VREF (V) | untrimmed slope | code 0 | code 15 | largest step | leg margin at code 15 (V) | procedure code | best code | excess TC |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        op = figures(spec / "op" / corner / "run.log")
        trim = figures(spec / "trim" / corner / "command.log")
        head = figures(spec / "headroom" / corner / "run.log")
        row = [corner, f"{op.get('vn', float('nan')):.4f}", f"{op.get('vp', float('nan')):.4f}",
               f"{op.get('vref', float('nan')):.4f}"]
        row += [f"{trim.get(key, float('nan')):.1f}" for key in
                ("slope_untrimmed_ppm", "slope_code0_ppm", "slope_code15_ppm", "largest_step_ppm")]
        row += [f"{head.get('margin_p15', float('nan')):.3f}"]
        row += [f"{trim.get('code', float('nan')):.0f}", f"{trim.get('best_code', float('nan')):.0f}",
                f"{trim.get('excess_ppm', float('nan')):.1f}"]
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/algebraicref"))
