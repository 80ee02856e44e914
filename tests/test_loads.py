import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from algebraicref.benches import loads_post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.logspace(0, 8, 321)
GBW_HZ = 1e6
DC_GAIN = 1e4


def two_pole(pole2_hz, sign=1.0, dc_gain=DC_GAIN):
    return sign * dc_gain / ((1 + 1j * FREQ * dc_gain / GBW_HZ) * (1 + 1j * FREQ / pole2_hz))


def hand_margin(ratio):
    # second pole at ratio * GBW with the first pole far below: x^2 (1 + x^2 / ratio^2) = 1 for x = fu / GBW
    x = math.sqrt((-1 + math.sqrt(1 + 4 / ratio**2)) / (2 / ratio**2))
    return 180 - math.degrees(math.atan(x * DC_GAIN)) - math.degrees(math.atan(x / ratio))


# phase margin of one loop record

def test_two_pole_loop_gives_the_hand_margin():
    # pole at the GBW: x^2 = 0.618, margin 51.8 deg
    assert hand_margin(1.0) == pytest.approx(51.83, abs=0.01)
    assert loads_post.loop_margin(FREQ, two_pole(GBW_HZ)) == pytest.approx(hand_margin(1.0), abs=0.1)


def test_second_pole_twice_as_far_raises_the_margin_to_65_deg():
    margin = loads_post.loop_margin(FREQ, two_pole(2 * GBW_HZ))
    assert hand_margin(2.0) == pytest.approx(65.53, abs=0.01)
    assert margin == pytest.approx(hand_margin(2.0), abs=0.1)
    assert margin - loads_post.loop_margin(FREQ, two_pole(GBW_HZ)) > 10


def test_swapped_sign_is_not_taken_for_the_margin():
    swapped = loads_post.loop_margin(FREQ, two_pole(GBW_HZ, sign=-1.0))
    assert abs(abs(swapped - hand_margin(1.0)) - 180) < 0.2


def test_loop_that_never_falls_through_unity_fails():
    with pytest.raises(ValueError, match="never falls"):
        loads_post.loop_margin(FREQ, 1e4 / (1 + 1j * FREQ / 1e12))


def test_loop_without_gain_reads_as_no_margin():
    assert math.isnan(loads_post.loop_margin(FREQ, two_pole(GBW_HZ, dc_gain=0.5)))


def test_loop_that_starts_below_unity_and_rises_fails():
    rising = 0.5 * (1 + 1j * FREQ / 10) / (1 + 1j * FREQ / 1e3) ** 2
    with pytest.raises(ValueError, match="not above 1"):
        loads_post.loop_margin(FREQ, rising)


# 55 degree limit along one sweep

CAPS = np.array([1, 2, 5, 10, 20, 50, 100, 200]) * 1e-12


def linear_in_log(loads, at_55):
    # 10 deg per decade of load, 55 deg at at_55
    return 55 - 10 * np.log10(loads / at_55)


def test_limit_interpolates_the_crossing_on_a_log_scale():
    assert loads_post.limit(CAPS, linear_in_log(CAPS, 31.6e-12)) == pytest.approx(31.6e-12, rel=1e-6)


def test_limit_moves_with_a_factor_of_two():
    full = loads_post.limit(CAPS, linear_in_log(CAPS, 31.6e-12))
    half = loads_post.limit(CAPS, linear_in_log(CAPS, 15.8e-12))
    assert half == pytest.approx(full / 2, rel=1e-6)


def test_limit_walks_down_a_resistance_sweep():
    resistances = np.array([1e12, 1e7, 1e6, 3e5, 1e5])
    margins = [75.0, 74.0, 72.0, 60.0, 40.0]
    # 60 to 40 deg over 3e5 to 1e5: 55 deg a quarter of the way on the log scale
    expected = math.exp(math.log(3e5) + 0.25 * (math.log(1e5) - math.log(3e5)))
    assert loads_post.limit(resistances, margins) == pytest.approx(expected, rel=1e-9)


def test_limit_stops_before_a_load_without_loop():
    resistances = np.array([1e12, 1e6, 2e5, 5e4])
    assert loads_post.limit(resistances, [75.0, 72.0, 60.0, math.nan]) == 2e5


def test_limit_takes_the_first_crossing():
    margins = [80.0, 60.0, 50.0, 70.0, 40.0, 30.0, 20.0, 10.0]
    # 60 deg at 2 pF and 50 deg at 5 pF put 55 deg halfway on the log scale
    assert loads_post.limit(CAPS, margins) == pytest.approx(math.sqrt(10) * 1e-12, rel=1e-9)


@pytest.mark.parametrize("margins, message", [
    ([50.0, 45.0, 40.0, 35.0, 30.0, 25.0, 20.0, 15.0], "already misses"),
    ([90.0, 85.0, 80.0, 75.0, 70.0, 65.0, 60.0, 56.0], "widen the sweep"),
    ([math.nan] * 8, "already misses"),
])
def test_limit_outside_the_sweep_fails(margins, message):
    with pytest.raises(ValueError, match=message):
        loads_post.limit(CAPS, margins)


@pytest.mark.parametrize("loads, margins", [
    ([1e-12], [60.0]),
    ([1e-12, 2e-12], [60.0]),
    ([1e-12, 0.0, 2e-12], [60.0, 50.0, 40.0]),
    ([1e-12, 5e-12, 2e-12], [60.0, 50.0, 40.0]),
])
def test_limit_bad_sweep_fails(loads, margins):
    with pytest.raises(ValueError):
        loads_post.limit(loads, margins)


# figures of the swept loads

def synthetic(rload, cload, cap_at_55=42e-12, per_decade=5.0):
    """55 deg at cap_at_55 and 1 MOhm, 10 deg per decade of capacitance, per_decade deg per decade of
    resistance under 1 MOhm and 1 deg per decade above it."""
    slope = per_decade if rload <= 1e6 else 1.0
    return 55 + 10 * math.log10(cap_at_55 / cload) + slope * math.log10(rload / 1e6)


def margin_set(**options):
    return {load: synthetic(*load, **options) for load in loads_post.expected_loads()}


def test_swept_loads_hold_the_rated_corners_and_the_stated_points():
    loads = loads_post.expected_loads()
    assert {(1e6, 1e-12), (1e6, 20e-12), (1e12, 1e-12), (1e12, 20e-12)} <= loads
    assert (1e6, 30e-12) in loads and (3e5, 20e-12) in loads
    assert len(loads) == 25


def test_figures_have_the_known_limits():
    figures = loads_post.load_figures(margin_set())
    assert figures["pm_rated_deg"] == pytest.approx(55 + 10 * math.log10(42 / 20))
    assert figures["pm_min_deg"] == pytest.approx(figures["pm_rated_deg"])
    assert figures["cload_max_pf"] == pytest.approx(42.0, rel=1e-9)
    # at 20 pF the margin falls 5 deg a decade from 58.2 deg at 1 MOhm
    assert figures["rload_min_kohm"] == pytest.approx(1e3 * (20 / 42) ** 2, rel=1e-9)
    assert figures["pm_30pf_deg"] == pytest.approx(55 + 10 * math.log10(42 / 30))
    assert figures["pm_300k_deg"] == pytest.approx(figures["pm_rated_deg"] + 5 * math.log10(0.3))


def test_limits_move_with_a_factor_of_two():
    full = loads_post.load_figures(margin_set(cap_at_55=42e-12))
    half = loads_post.load_figures(margin_set(cap_at_55=21e-12))
    assert half["cload_max_pf"] == pytest.approx(full["cload_max_pf"] / 2, rel=1e-9)
    assert half["rload_min_kohm"] == pytest.approx(1e3 * (20 / 21) ** 2, rel=1e-9)


@pytest.mark.parametrize("first, second", [((1e12, 5e-12), (1e7, 1e-12)), ((1e7, 1e-12), (1e12, 5e-12))])
def test_least_rated_margin_is_found_in_either_order(first, second):
    margins = margin_set()
    margins[first], margins[second] = 56.0, 57.0
    forward = loads_post.load_figures(margins)
    backward = loads_post.load_figures(dict(reversed(list(margins.items()))))
    assert forward["pm_min_deg"] == 56.0
    assert backward == forward


def test_margin_outside_the_rated_range_is_not_taken_for_the_least():
    margins = margin_set()
    margins[1e6, 30e-12] = 40.0
    margins[2e5, 20e-12] = 40.0
    assert loads_post.load_figures(margins)["pm_min_deg"] == pytest.approx(55 + 10 * math.log10(42 / 20))


def test_rated_load_without_loop_fails():
    margins = margin_set()
    margins[1e7, 5e-12] = math.nan
    with pytest.raises(ValueError, match="no loop gain"):
        loads_post.load_figures(margins)


@pytest.mark.parametrize("load", sorted(loads_post.expected_loads()))
def test_every_missing_load_fails(load):
    margins = margin_set()
    del margins[load]
    with pytest.raises(ValueError, match="no record"):
        loads_post.load_figures(margins)


def test_load_outside_the_sweep_fails():
    margins = margin_set()
    margins[5e5, 20e-12] = 60.0
    with pytest.raises(ValueError, match="not loads of the sweep"):
        loads_post.load_figures(margins)


def test_crossing_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="widen the sweep"):
        loads_post.load_figures(margin_set(cap_at_55=200e-12))


# records written by the deck

def write_loop(path, loop):
    rows = np.column_stack([FREQ, loop.real, loop.imag])
    np.savetxt(path, rows, fmt="%.10e")


# second pole at 2 GBW for 20 pF and 1 MOhm, moving as 1/C and falling with the resistance;
# under 150 kOhm the loop has no gain
POLE_AT_20PF = {1e12: 2.0, 1e7: 2.0, 1e6: 2.0, 3e5: 1.6, 2e5: 1.2, 1.5e5: 0.9, 1.2e5: None, 1e5: None,
                7e4: None, 5e4: None}


def write_records(folder):
    for rload, cload in loads_post.expected_loads():
        ratio = POLE_AT_20PF[rload]
        gain = DC_GAIN if ratio else 0.5
        loop = two_pole((ratio or 1.0) * GBW_HZ * 20e-12 / cload, dc_gain=gain)
        write_loop(folder / f"loop_r{rload:g}_c{cload:g}.txt", loop)


def crossing(load_a, margin_a, load_b, margin_b):
    fraction = (margin_a - 55) / (margin_a - margin_b)
    return math.exp(math.log(load_a) + fraction * (math.log(load_b) - math.log(load_a)))


def test_main_reads_the_records_and_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loads_post.main() == 0
    out = capsys.readouterr().out
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    assert float(printed["pm_rated_deg"]) == pytest.approx(hand_margin(2.0), abs=0.1)
    assert float(printed["pm_min_deg"]) == pytest.approx(hand_margin(2.0), abs=0.1)
    # at 1 MOhm, 30 pF and 40 pF put the pole at 4/3 and 1 GBW, and 55 deg falls between them
    cload = crossing(30, hand_margin(4 / 3), 40, hand_margin(1.0))
    assert float(printed["cload_max_pf"]) == pytest.approx(cload, abs=0.2)
    # at 20 pF, 200 kOhm and 150 kOhm put it at 1.2 and 0.9 GBW
    rload = crossing(200, hand_margin(1.2), 150, hand_margin(0.9))
    assert float(printed["rload_min_kohm"]) == pytest.approx(rload, abs=1.0)
    assert float(printed["pm_30pf_deg"]) == pytest.approx(hand_margin(4 / 3), abs=0.1)
    assert float(printed["pm_300k_deg"]) == pytest.approx(hand_margin(1.6), abs=0.1)
    assert re.search(r"^120k\s+20 pF\s+-$", out, re.MULTILINE)


def test_no_loop_gain_ends_the_resistance_range():
    margins = margin_set()
    for rload in (2e5, 1.5e5, 1.2e5, 1e5, 7e4, 5e4):
        margins[rload, 20e-12] = math.nan
    # 300 kOhm keeps 55.6 deg, and the next resistance has no loop
    assert loads_post.load_figures(margins)["rload_min_kohm"] == pytest.approx(300.0)


def test_missing_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no loop_r"):
        loads_post.main()


def test_one_missing_record_fails(tmp_path, monkeypatch):
    write_records(tmp_path)
    (tmp_path / "loop_r1e+06_c3e-11.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no record"):
        loads_post.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    write_records(tmp_path)
    shutil.copy(CASES / "loads_garbled.txt", tmp_path / "loop_r1e+06_c2e-11.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="does not parse"):
        loads_post.main()


def test_record_name_that_does_not_parse_fails(tmp_path, monkeypatch):
    write_records(tmp_path)
    shutil.copy(tmp_path / "loop_r1e+06_c2e-11.txt", tmp_path / "loop_r1meg_c20p.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="do not parse"):
        loads_post.main()


# the deck breaks the loop exactly as the stability bench does

def circuit_lines(name):
    text = (ROOT / "benches" / name).read_text()
    text = re.sub(r"\n\+", " ", text).split(".control", 1)[0]
    return [line for line in text.splitlines()[1:]
            if line.strip() and not line.startswith("*") and not line.upper().startswith(("CLOAD", "RLOAD"))]


def test_loads_deck_has_the_stability_circuit():
    assert circuit_lines("loads.sp") == circuit_lines("stability.sp")


def swept_loads(text):
    """(rload, cload) of every record the deck's control block writes, its foreach loops unrolled."""
    control = text.split(".control", 1)[1].split(".endc", 1)[0]
    lines = [line.split() for line in control.splitlines() if line.strip() and not line.strip().startswith("*")]
    state, written = {}, []

    def run(block, names):
        index = 0
        while index < len(block):
            words = block[index]
            if words[0] == "foreach":
                depth, end = 1, index
                while depth:
                    end += 1
                    depth += {"foreach": 1, "end": -1}.get(block[end][0], 0)
                for value in words[2:]:
                    run(block[index + 1:end], {**names, words[1]: value})
                index = end + 1
                continue
            expanded = [re.sub(r"\{?\$(\w+)\}?", lambda match: names[match.group(1)], word) for word in words]
            if expanded[0] == "alter":
                state[expanded[1]] = float(expanded[2])
            elif expanded[0] == "wrdata":
                match = loads_post.RECORD.match(expanded[1])
                load = (float(match.group(1)), float(match.group(2)))
                assert load == (state["RLOAD"], state["CLOAD"])
                written.append(load)
            index += 1

    run(lines, {})
    return written


def test_loads_deck_writes_each_swept_load_once():
    written = swept_loads((ROOT / "benches" / "loads.sp").read_text())
    assert sorted(written) == sorted(loads_post.expected_loads())


def test_unrolled_deck_sees_a_record_named_after_the_wrong_load():
    text = (ROOT / "benches" / "loads.sp").read_text().replace("alter RLOAD $rload", "alter RLOAD 1e6", 1)
    text = text.replace("foreach rload 1e6", "foreach rload 2e6", 1)
    with pytest.raises(AssertionError):
        swept_loads(text)
