"""How far VREF moves, and for how long, at each change of TSEL, from the mux_disturb deck's record."""

import os
import sys
from pathlib import Path

import numpy as np

from algebraicref import measure

BAND = 1e-3
BEFORE_S = 5e-6
RECORD = "mux_disturb.txt"


def words(tsel1, tsel0):
    """TSEL as a word 0 to 3 at every sample, each pin taken high above half its highest level."""
    tsel1 = np.asarray(tsel1, dtype=float)
    tsel0 = np.asarray(tsel0, dtype=float)
    level = max(float(np.max(tsel1)), float(np.max(tsel0)))
    if level <= 0.0:
        raise ValueError("TSEL never changes in the record")
    return 2 * (tsel1 > 0.5 * level).astype(int) + (tsel0 > 0.5 * level).astype(int)


def events(times, word):
    """(time, word) of every change of TSEL."""
    change = np.nonzero(word[1:] != word[:-1])[0] + 1
    return [(float(times[index]), int(word[index])) for index in change]


def disturbance(times, vref, start, end, reference):
    """Peak deviation from reference (V, signed) and the time from start to the last sample outside
    0.1 % of reference, in [start, end). Raises if VREF is still outside at the end."""
    inside = (times >= start) & (times < end)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few samples between {start:g} s and {end:g} s")
    deviation = vref[inside] - reference
    peak = float(deviation[np.argmax(np.abs(deviation))])
    outside = np.abs(deviation) > BAND * abs(reference)
    if outside[-1]:
        raise ValueError(f"VREF has not come back within 0.1 % by {end:g} s, the next change of TSEL")
    if not outside.any():
        return peak, 0.0
    return peak, measure.settling_time(times[inside], vref[inside], reference, BAND, start=start)


def judge(times, vref, tsel1, tsel0):
    """Worst peak (mV, absolute) and worst recovery (us) over every change of TSEL, with the table."""
    times = np.asarray(times, dtype=float)
    vref = np.asarray(vref, dtype=float)
    changes = events(times, words(tsel1, tsel0))
    if not changes:
        raise ValueError("TSEL never changes in the record")
    first = changes[0][0]
    settled = (times >= first - BEFORE_S) & (times < first)
    if np.count_nonzero(settled) < 3:
        raise ValueError("no settled VREF before the first change of TSEL")
    reference = float(np.mean(vref[settled]))
    rows = []
    for index, (start, word) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else times[-1] + 1.0
        peak, recovery = disturbance(times, vref, start, end, reference)
        rows.append((start, word, peak, recovery))
    worst_mv = measure.worst([abs(peak) * 1e3 for _, _, peak, _ in rows], "max")
    worst_us = measure.worst([recovery * 1e6 for _, _, _, recovery in rows], "max")
    return worst_mv, worst_us, reference, rows


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, (vref, tsel1, tsel0, _) = measure.read_wrdata(run_dir / RECORD)
    worst_mv, worst_us, reference, rows = judge(times, vref, tsel1, tsel0)
    print("change (us)  tsel  peak (mV)  back within 0.1 % (us)")
    for start, word, peak, recovery in rows:
        print(f"{start * 1e6:11.2f}  {word:02b}    {peak * 1e3:9.2f}  {recovery * 1e6:8.1f}")
    print(f"vref_v = {reference:.5f}")
    print(f"disturb_mv = {worst_mv:.2f}")
    print(f"recover_us = {worst_us:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
