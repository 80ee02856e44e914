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


# figures of a load grid

RESISTANCES = [1e5, 3e5, 1e6, 1e7, 1e12]
GRID_CAPS = [1e-12, 5e-12, 20e-12, 50e-12, 200e-12]


def margin_grid(cap_at_55, drop=None):
    """Margins 10 deg per decade of capacitance, 55 deg at cap_at_55[r]; drop[r] lowers one row."""
    drop = drop or {}
    return {(rload, cload): float(linear_in_log(np.array(cload), cap_at_55[rload])) - drop.get(rload, 0.0)
            for rload in RESISTANCES for cload in GRID_CAPS}


def test_grid_figures_have_the_known_limits():
    caps = {1e5: 0.1e-12, 3e5: 20e-12, 1e6: 40e-12, 1e7: 45e-12, 1e12: 50e-12}
    figures = loads_post.load_figures(margin_grid(caps))
    assert figures["pm_rated_deg"] == pytest.approx(55 - 10 * math.log10(20 / 40))
    assert figures["pm_min_deg"] == pytest.approx(figures["pm_rated_deg"])
    assert figures["cload_max_pf"] == pytest.approx(40.0, rel=1e-6)
    # at 20 pF: 61.0 deg at 1 MOhm, 55.0 deg at 300 kOhm, so the limit sits on 300 kOhm
    assert figures["rload_min_kohm"] == pytest.approx(300.0, rel=1e-6)


@pytest.mark.parametrize("worst_r", [1e6, 1e12])
def test_grid_takes_the_worst_resistance_in_either_order(worst_r):
    caps = {1e5: 0.1e-12, 3e5: 10e-12, 1e6: 40e-12, 1e7: 40e-12, 1e12: 40e-12}
    caps[worst_r] = 30e-12
    margins = margin_grid(caps)
    forward = loads_post.load_figures(margins)
    backward = loads_post.load_figures(dict(reversed(list(margins.items()))))
    assert forward["cload_max_pf"] == pytest.approx(30.0, rel=1e-6)
    assert backward == forward
    assert forward["pm_min_deg"] == pytest.approx(55 - 10 * math.log10(20 / 30))


@pytest.mark.parametrize("worst_c", [1e-12, 20e-12])
def test_grid_takes_the_worst_capacitance_in_either_order(worst_c):
    caps = {1e5: 0.5e-12, 3e5: 100e-12, 1e6: 100e-12, 1e7: 100e-12, 1e12: 100e-12}
    margins = margin_grid(caps)
    # one rated capacitance keeps exactly 55 deg at 300 kOhm, the others reach 55 deg below it
    margins[3e5, worst_c] = 55.0
    margins[1e5, worst_c] = 30.0
    forward = loads_post.load_figures(margins)
    backward = loads_post.load_figures(dict(reversed(list(margins.items()))))
    assert forward["rload_min_kohm"] == pytest.approx(300.0, rel=1e-6)
    assert backward == forward


def test_rated_load_without_loop_fails():
    margins = margin_grid({rload: 40e-12 for rload in RESISTANCES})
    margins[1e6, 5e-12] = math.nan
    with pytest.raises(ValueError, match="no loop gain"):
        loads_post.load_figures(margins)


def test_grid_with_a_hole_fails():
    margins = margin_grid({rload: 40e-12 for rload in RESISTANCES})
    del margins[1e7, 50e-12]
    with pytest.raises(ValueError, match="no record"):
        loads_post.load_figures(margins)


def test_grid_without_the_rated_load_fails():
    margins = {key: value for key, value in margin_grid({rload: 40e-12 for rload in RESISTANCES}).items()
               if key[1] != 20e-12}
    with pytest.raises(ValueError, match="rated load"):
        loads_post.load_figures(margins)


# records written by the deck

def write_loop(path, loop):
    rows = np.column_stack([FREQ, loop.real, loop.imag])
    np.savetxt(path, rows, fmt="%.10e")


def write_records(folder):
    # second pole at 2 GBW for 20 pF, moving as 1/C; no loop gain at 100 kOhm
    for rload in RESISTANCES:
        for cload in GRID_CAPS:
            loop = two_pole(2 * GBW_HZ * 20e-12 / cload, dc_gain=0.5 if rload == 1e5 else DC_GAIN)
            write_loop(folder / f"loop_r{rload:g}_c{cload:g}.txt", loop)


def test_main_reads_the_records_and_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loads_post.main() == 0
    out = capsys.readouterr().out
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    assert float(printed["pm_rated_deg"]) == pytest.approx(hand_margin(2.0), abs=0.1)
    assert float(printed["pm_min_deg"]) == pytest.approx(hand_margin(2.0), abs=0.1)
    # 20 pF and 50 pF put the pole at 2 and 0.8 GBW, and 55 deg falls between them
    fraction = (hand_margin(2.0) - 55) / (hand_margin(2.0) - hand_margin(0.8))
    assert float(printed["cload_max_pf"]) == pytest.approx(20 * 2.5**fraction, abs=0.1)
    assert float(printed["rload_min_kohm"]) == 300.0
    assert re.search(r"^100k(\s+-){5}$", out, re.MULTILINE)


def test_missing_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no loop_r"):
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


def test_loads_deck_sweeps_the_rated_load():
    text = (ROOT / "benches" / "loads.sp").read_text()
    resistances = [float(value) for value in re.search(r"foreach rload (.+)", text).group(1).split()]
    capacitances = [float(value) for value in re.search(r"foreach cload (.+)", text).group(1).split()]
    assert loads_post.RATED_RLOAD_OHM in resistances and loads_post.OPEN_OHM in resistances
    assert loads_post.RATED_CLOAD_F in capacitances
    assert min(resistances) == 1e4 and min(capacitances) == 1e-12 and max(capacitances) == 200e-12
