"""Wake-up and peak after each power-down of the en_pulse deck, one line a corner and width.

Usage: python3 scripts/en_pulse_table.py RUN_DIR [RUN_DIR ...], each a run folder of the en_pulse
bench (build/en_pulse/CORNER/spec/en_pulse/CORNER after `make en-pulse`).
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from algebraicref import measure  # noqa: E402
from algebraicref.benches import startup_post  # noqa: E402

RECORD = re.compile(r"^en_pulse_(\d+)(n|u)\.txt$")
SCALE = {"n": 1e-9, "u": 1e-6}


def widths(run_dir):
    found = []
    for path in Path(run_dir).glob("en_pulse_*.txt"):
        match = RECORD.match(path.name)
        if not match:
            raise ValueError(f"{path}: name does not parse")
        found.append((int(match.group(1)) * SCALE[match.group(2)], path))
    if not found:
        raise ValueError(f"no en_pulse_*.txt records in {run_dir}")
    return sorted(found)


def main(run_dirs):
    if not run_dirs:
        raise SystemExit(__doc__)
    print(f"{'run':<12} {'EN low (ns)':>11} {'woke':>5} {'wake-up to 1 % (us)':>20} {'peak (%)':>9}")
    for run_dir in run_dirs:
        for width, path in widths(run_dir):
            times, (vref, en) = measure.read_wrdata(path)
            figures = startup_post.judge_record(times, vref, en, ["pulse"])
            if not figures["started"]:
                raise ValueError(f"{path}: the part was not settled before EN fell")
            print(f"{Path(run_dir).name:<12} {width * 1e9:11.0f} {figures['pulse_started']:5d} "
                  f"{figures['pulse_us']:20.2f} {figures['pulse_peak_pct']:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
