import re

import numpy as np
import pytest

from algebraicref import measure, model
from algebraicref.benches import trim

COARSE_ROWS = np.isin(trim.GRID_C, trim.COARSE_C)


def units(code, weights=model.TRIM_UNITS):
    return model.BASE_UNITS + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)


def table(weights=model.TRIM_UNITS, bow_v=1.0e-7, cubic_v=4.0e-10):
    """VREF over the grid for every code: a slope rising as the root of the pmos units, and a bow."""
    x = trim.GRID_C - 32.5
    rows = []
    for code in model.CODES:
        root = (np.sqrt(units(code, weights)) - np.sqrt(10.0)) / (np.sqrt(25.0) - np.sqrt(10.0))
        slope = -95e-6 + 167e-6 * root
        level = 0.55 + 0.3e-3 * code
        rows.append(level * (1 + slope * (trim.GRID_C - 27.0)) - bow_v * x**2 + cubic_v * x**3)
    return np.array(rows)


def grid_tcs(vref):
    return [measure.box_tc_ppm(trim.GRID_C, row) for row in vref]


def coarse_bounds(vref):
    return [measure.box_tc_ppm(trim.GRID_C[COARSE_ROWS], row[COARSE_ROWS]) for row in vref]


def searched(vref, picked):
    tcs, calls = grid_tcs(vref), []

    def sweep(codes):
        calls.append(list(codes))
        return {code: tcs[code] for code in codes}

    best, found = trim.best_code(picked, coarse_bounds(vref), sweep)
    return best, found, calls


def walk(tcs, start):
    """Steps to the lower neighbour until both neighbours are worse."""
    code = start
    while True:
        lower = [k for k in (code - 1, code + 1) if 0 <= k <= 15 and tcs[k] < tcs[code]]
        if not lower:
            return code
        code = min(lower, key=lambda k: tcs[k])


# search over the codes

def test_bounds_never_exceed_the_grid_tc():
    vref = table()
    assert all(bound <= tc + 1e-12 for bound, tc in zip(coarse_bounds(vref), grid_tcs(vref)))


@pytest.mark.parametrize("picked", model.CODES)
def test_search_finds_the_best_of_the_whole_sweep_from_any_code(picked):
    vref = table()
    tcs = grid_tcs(vref)
    best, found, calls = searched(vref, picked)
    assert best == int(np.argmin(tcs)) == 8
    assert found[picked] == tcs[picked]
    assert len(found) <= 3 and len(calls) <= 2


@pytest.mark.parametrize("picked", model.CODES)
def test_search_holds_when_the_tc_has_two_minima(picked):
    # legs of bits 2 and 3 swapped: the pmos units run 10 to 13, 18 to 21, 14 to 17, 22 to 25
    vref = table(weights=(1.0, 2.0, 8.0, 4.0))
    tcs = grid_tcs(vref)
    assert walk(tcs, 11) != int(np.argmin(tcs))
    best, found, _ = searched(vref, picked)
    assert best == int(np.argmin(tcs)) == 4
    assert found[picked] == tcs[picked]


def test_search_sweeps_a_code_whose_bound_is_under_the_result():
    tcs = [30.0] * 16
    tcs[7], tcs[2] = 6.0, 5.0
    bounds = [29.0] * 16
    bounds[7], bounds[8], bounds[2] = 5.5, 4.0, 4.5
    swept = []

    def sweep(codes):
        swept.extend(codes)
        return {code: tcs[code] for code in codes}

    best, found = trim.best_code(7, bounds, sweep)
    assert best == 2
    assert swept == [7, 8, 2]
    assert set(found) == {7, 8, 2}


@pytest.mark.parametrize("first, second", [(5, 6), (6, 5)])
def test_tie_takes_the_lower_code_in_either_order(first, second):
    tcs = [20.0] * 16
    tcs[first] = tcs[second] = 4.0
    bounds = [19.0] * 16
    bounds[first] = bounds[second] = 3.0
    best, _ = trim.best_code(first, bounds, lambda codes: {code: tcs[code] for code in codes})
    assert best == 5


# slope of a record

def test_coarse_record_gives_the_slope_of_the_whole_grid():
    vref = table()
    for row in vref:
        whole = trim.slope_ppm(trim.GRID_C, row)
        assert trim.slope_ppm(trim.GRID_C[COARSE_ROWS], row[COARSE_ROWS]) == pytest.approx(whole, abs=1e-6)


@pytest.mark.parametrize("slope", [100e-6, 200e-6, -100e-6])
def test_slope_follows_a_straight_record_in_size_and_sign(slope):
    temps = np.array(trim.COARSE_C)
    vref = 0.55 * (1 + slope * (temps - 27.0))
    assert trim.slope_ppm(temps, vref) == pytest.approx(slope * 1e6, rel=1e-9)
    assert trim.slope_ppm(trim.GRID_C, 0.55 * (1 + slope * (trim.GRID_C - 27.0))) == pytest.approx(slope * 1e6, rel=1e-9)


# records and decks

def write_record(path, temps, vref, vn=1.03, vp=1.27):
    rows = [f"{t:.6e} {v:.10e} {t:.6e} {vn:.10e} {t:.6e} {vp:.10e}" for t, v in zip(temps, vref)]
    path.write_text("\n".join(rows) + "\n")


def test_coarse_record_reads_back(tmp_path):
    write_record(tmp_path / "code3.txt", trim.COARSE_C, [0.55] * 6)
    temps, vref, vn, vp = trim.read_record(tmp_path / "code3.txt", trim.COARSE_C)
    assert temps.tolist() == list(trim.COARSE_C)
    assert vn[0] == pytest.approx(1.03)


def test_record_with_a_missing_point_fails(tmp_path):
    write_record(tmp_path / "code3.txt", trim.COARSE_C[:-1], [0.55] * 5)
    with pytest.raises(RuntimeError, match="5 points"):
        trim.read_record(tmp_path / "code3.txt", trim.COARSE_C)


def test_record_with_a_missing_vector_fails(tmp_path):
    rows = [f"{t} 0.55 {t} 1.03" for t in trim.COARSE_C]
    (tmp_path / "code3.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(RuntimeError, match="2 vectors"):
        trim.read_record(tmp_path / "code3.txt", trim.COARSE_C)


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "code3.txt", trim.COARSE_C, [0.55] * 6)
    text = (tmp_path / "code3.txt").read_text().replace("5.5000000000e-01", "garbled", 1)
    (tmp_path / "code3.txt").write_text(text)
    with pytest.raises(ValueError, match="does not parse"):
        trim.read_record(tmp_path / "code3.txt", trim.COARSE_C)


def test_fine_record_must_repeat_the_coarse_points():
    row = table()[8]
    fine = (trim.GRID_C, row, row, row)
    coarse = (trim.GRID_C[COARSE_ROWS], row[COARSE_ROWS], row[COARSE_ROWS], row[COARSE_ROWS])
    tc, difference = trim.grid_tc_ppm(8, coarse, fine)
    assert tc == pytest.approx(measure.box_tc_ppm(trim.GRID_C, row))
    assert difference == 0.0
    moved = row[COARSE_ROWS].copy()
    moved[2] += 3e-6
    assert trim.agreement_v((coarse[0], moved, coarse[2], coarse[3]), fine) == pytest.approx(3e-6)
    with pytest.raises(RuntimeError, match="3.000 uV"):
        trim.grid_tc_ppm(8, (coarse[0], moved, coarse[2], coarse[3]), fine)


def sweep_points(line):
    start, stop, step = (float(word) for word in line.split()[2:5])
    return np.arange(start, stop + step / 2, step).tolist()


def test_coarse_deck_writes_the_coarse_points_of_every_code(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    lines = trim.coarse_deck(tmp_path, env).read_text().splitlines()
    control = lines[lines.index(".control"):]
    written, appending, code = {}, False, None
    points = []
    for line in control:
        if line.startswith("alterparam"):
            bit, value = re.match(r"alterparam b(\d)=(\d)", line).groups()
            code = (code or 0) if bit != "0" else 0
            code |= int(value) << int(bit)
        elif line == "set appendwrite":
            appending = True
        elif line == "unset appendwrite":
            appending = False
        elif line.startswith("dc temp"):
            points = sweep_points(line)
        elif line.startswith("wrdata"):
            name = line.split()[1]
            assert name == f"code{code}.txt"
            written[name] = (written[name] if appending else []) + points
    assert written == {f"code{each}.txt": list(trim.COARSE_C) for each in model.CODES}


def test_fine_deck_sweeps_the_grid_of_each_code(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = trim.fine_deck(tmp_path, env, [7, 8]).read_text()
    assert text.count("dc temp -20 85 2.5") == 2
    assert "wrdata fine7.txt" in text and "wrdata fine8.txt" in text
    sweep = re.search(r"dc temp -20 85 2.5", text).group(0)
    assert sweep_points(sweep) == trim.GRID_C.tolist()


# box tc of a coarse record

def test_interpolated_box_tc_of_a_bow_matches_the_whole_grid():
    row = table()[8]
    whole = measure.box_tc_ppm(trim.GRID_C, row)
    assert trim.interpolated_box_tc_ppm(trim.GRID_C[COARSE_ROWS], row[COARSE_ROWS]) == pytest.approx(whole, rel=1e-9)


@pytest.mark.parametrize("slope", [40e-6, -40e-6])
def test_interpolated_box_tc_of_a_line_is_its_slope_either_way(slope):
    temps = np.array(trim.COARSE_C)
    assert trim.interpolated_box_tc_ppm(temps, 0.55 * (1 + slope * (temps - 27.0))) == pytest.approx(40.0, rel=1e-9)


@pytest.mark.parametrize("temps, values, message", [
    (trim.COARSE_C, [0.55, 0.55, float("nan"), 0.55, 0.55, 0.55], "NaN"),
    ((-20.0, -5.0, 25.0, 25.0, 70.0, 85.0), [0.55] * 6, "do not rise"),
    (trim.COARSE_C, [0.55] * 5, "matching"),
    ((27.0,), (0.55,), "at least two"),
])
def test_garbled_record_has_no_interpolated_box_tc(temps, values, message):
    with pytest.raises(ValueError, match=message):
        trim.interpolated_box_tc_ppm(temps, values)


def test_ends_bound_known_answer_in_either_direction():
    rising = trim.ends_bound_ppm((-20.0, 85.0), (0.55, 0.56))
    falling = trim.ends_bound_ppm((-20.0, 85.0), (0.56, 0.55))
    assert rising == falling == pytest.approx(0.01 / 0.56 / 105.0 * 1e6)


def test_ends_bound_never_exceeds_the_interpolated_or_whole_grid_tc():
    ends = [0, -1]
    for row in np.vstack([table(), table(weights=(1.0, 2.0, 8.0, 4.0), bow_v=4e-7)]):
        bound = trim.ends_bound_ppm(trim.GRID_C[ends], row[ends])
        assert bound <= measure.box_tc_ppm(trim.GRID_C, row) + 1e-12
        assert bound <= trim.interpolated_box_tc_ppm(trim.GRID_C[COARSE_ROWS], row[COARSE_ROWS]) + 1e-12


@pytest.mark.parametrize("temps, values", [
    ((-20.0, 85.0), (0.55, float("nan"))),
    ((85.0, -20.0), (0.55, 0.56)),
    ((-20.0, 85.0), (0.55, 0.0)),
    ((-20.0, 27.0, 85.0), (0.55, 0.55, 0.56)),
])
def test_garbled_ends_have_no_bound(temps, values):
    with pytest.raises(ValueError):
        trim.ends_bound_ppm(temps, values)
