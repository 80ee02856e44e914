"""Figures of one signoff run, gathered from its run folders for the design notes.

Usage: python3 scripts/run_summary.py [build/signoff/algebraicref]
Run times are the span from a run's deck to the last write of its log.
"""

import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold", "ss_cold_res_low", "ff_hot_low")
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
    print("| corner | VN (V) | VP (V) | VREF (V) | VREF 3-sigma (V) | TC after trim, worst supply (ppm/C) | "
          "procedure code | best code | codes over mismatch | line regulation (%/V) | PSRR (dB) | "
          "untrimmed slope | code 0 | code 15 | largest step | leg margin at code 15 (V) |")
    print("|" + "---|" * 16)
    for corner in CORNERS:
        op = figures(spec / "op" / corner / "run.log")
        trim = figures(spec / "trim" / corner / "command.log")
        samples = [figures(folder / "run.log").get("vref") for folder in spec.glob(f"op/{corner}_sample_*")]
        samples = [value for value in samples if value is not None]
        spread = "n/a"
        if len(samples) > 2:
            mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
            spread = f"{mean - 3 * sigma:.4f} to {mean + 3 * sigma:.4f}"
        tcs = [figures(folder / "command.log").get("tc_ppm") for folder in spec.glob(f"tc/{corner}_vdd_*")]
        tcs = [value for value in tcs if value is not None]
        codes = [figures(folder / "command.log").get("code") for folder in spec.glob(f"code/{corner}_sample_*")]
        codes = [value for value in codes if value is not None]
        margins = [figures(folder / "run.log").get("margin_p15") for folder in spec.glob(f"headroom/{corner}_sample_*")]
        margins = [value for value in margins if value is not None]
        linereg = figures(spec / "linereg" / f"{corner}_temp_27" / "run.log").get("linereg_pct_v", float("nan"))
        psrr = figures(spec / "psrr" / corner / "run.log").get("psrr_db", float("nan"))
        row = [corner, f"{op.get('vn', float('nan')):.4f}", f"{op.get('vp', float('nan')):.4f}",
               f"{op.get('vref', float('nan')):.4f}", spread, f"{max(tcs):.1f}" if tcs else "n/a",
               f"{trim.get('code', float('nan')):.0f}", f"{trim.get('best_code', float('nan')):.0f}",
               f"{min(codes):.0f} to {max(codes):.0f}" if codes else "n/a", f"{linereg:.2f}", f"{psrr:.1f}"]
        row += [f"{trim.get(key, float('nan')):.1f}" for key in
                ("slope_untrimmed_ppm", "slope_code0_ppm", "slope_code15_ppm", "largest_step_ppm")]
        row += [f"{min(margins):.3f}" if margins else "n/a"]
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/algebraicref"))
