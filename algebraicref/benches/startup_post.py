"""Settling of VREF after the supply ramp and after each rise of EN, from a record of VREF and EN.

The record is cut at the edges of EN. The first part runs from the start of the supply ramp to
the first fall of EN and is judged from time zero, whether EN rose with the supply or later in
the ramp. Each later part runs from a rise of EN to the next fall or the end of the record, is
judged from that rise, and must come back to the value that the first part settled at.

Each part also gives the peak of VREF over the first part's final value, in percent, which must
be read where the record's time step resolves a 0.3 us spike.

Usage: python3 -m algebraicref.benches.startup_post [NAME ...], one name for each rise of EN
after the first fall; the first part prints started, settle_us, final_v and peak_pct, a later
part NAME prints NAME_started, NAME_us, NAME_final_v and NAME_peak_pct.
"""

import os
import sys
from pathlib import Path

import numpy as np

from algebraicref import measure

NOMINAL_V = 0.55
WINDOW = 0.10
FLAT_V = 0.5e-3
TAIL_S = 10e-6
TOLERANCE = 0.01
PEAK_STEP_S = 0.1e-6
RECORD = "startup.txt"


def judge(times, vref, start=None, final=None):
    """Returns (started, settle_us, tail) for one part of the record.

    The tail is the mean of the part's last 10 us. A part whose tail is still moving, or lies
    outside 0.55 V plus or minus 10 %, never started, and its settling time is the whole part.
    The settling time counts from start (the part's first sample by default) to the last time
    VREF lies outside 1 % of final (the tail by default), and is zero for a part that never does.
    """
    times = np.asarray(times, dtype=float)
    vref = np.asarray(vref, dtype=float)
    start = times[0] if start is None else start
    tail = times >= times[-1] - TAIL_S
    if np.count_nonzero(tail) < 3:
        raise ValueError("record too short or too sparse for its last 10 us")
    level = float(np.mean(vref[tail]))
    target = level if final is None else final
    flat = float(np.ptp(vref[tail])) <= FLAT_V
    inside = abs(level - NOMINAL_V) <= WINDOW * NOMINAL_V
    if not (flat and inside) or abs(level - target) > TOLERANCE * abs(target):
        return 0, (times[-1] - start) * 1e6, level
    if not np.any(np.abs(vref - target) > TOLERANCE * abs(target)):
        return 1, 0.0, level
    return 1, measure.settling_time(times, vref, target, TOLERANCE, start=start) * 1e6, level


def peak_pct(times, vref, final):
    """Highest VREF over final, in percent of final, or 0 for a part that never passes final.

    The steps on either side of the peak must be at most 0.1 us, a third of the shortest spike
    that the record has to show, or the peak is not resolved and the reading fails.
    """
    times = np.asarray(times, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if times.size < 3:
        raise ValueError("part too short to read a peak")
    if final <= 0.0:
        raise ValueError("final value is not positive, so a peak has no scale")
    index = int(np.argmax(vref))
    around = np.diff(times[max(index - 1, 0):index + 2])
    if np.any(around > PEAK_STEP_S * (1 + 1e-6)):
        raise ValueError(f"time step {around.max() * 1e6:.3f} us at the peak is coarser than 0.1 us")
    return max(0.0, (float(vref[index]) - final) / final * 100.0)


def edges(times, en):
    """Rises and falls of EN, at half its highest level, as two lists of times."""
    en = np.asarray(en, dtype=float)
    threshold = 0.5 * float(np.max(en))
    if threshold <= 0.0:
        raise ValueError("EN never rises in the record")
    high = en > threshold
    change = np.nonzero(high[1:] != high[:-1])[0]
    rises = [float(times[index + 1]) for index in change if high[index + 1]]
    falls = [float(times[index + 1]) for index in change if not high[index + 1]]
    return rises, falls


def parts(times, en):
    """(start, end, judged_from) of every part of the record in which EN is high."""
    rises, falls = edges(times, en)
    if not rises:
        raise ValueError("EN never rises in the record")
    end = times[-1]
    result = [(times[0], falls[0] if falls else end, times[0])]
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if not later:
            break
        rise = later[0]
        following = [each for each in falls if each > rise]
        result.append((rise, following[0] if following else end, rise))
    return result


def judge_record(times, vref, en, names):
    """Figures of every part: the first part's, then one set for each name."""
    cuts = parts(times, en)
    if len(cuts) != len(names) + 1:
        raise ValueError(f"the record has {len(cuts) - 1} wake-ups after the start-up, not {len(names)}")
    figures = {}
    final = None
    for index, (start, end, origin) in enumerate(cuts):
        inside = (times >= start) & (times < end) if end < times[-1] else (times >= start)
        started, settle_us, level = judge(times[inside], vref[inside], start=origin, final=final)
        if index == 0:
            final = level
            peak = peak_pct(times[inside], vref[inside], final)
            figures.update(started=started, settle_us=settle_us, final_v=level, peak_pct=peak)
        else:
            name = names[index - 1]
            peak = peak_pct(times[inside], vref[inside], final)
            figures.update({f"{name}_started": started, f"{name}_us": settle_us, f"{name}_final_v": level,
                            f"{name}_peak_pct": peak})
    return figures


def main(names):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, (vref, en) = measure.read_wrdata(run_dir / RECORD)
    figures = judge_record(times, vref, en, names)
    for name, value in figures.items():
        if name.endswith("final_v"):
            print(f"{name} = {value:.5f}")
        elif name.endswith("started"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
