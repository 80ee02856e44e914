import math

import numpy as np
import pytest

from algebraicref import measure, model, tester

FINE_C = np.arange(-20.0, 85.0001, 0.05)
STEEP = {"curvature_code0": -0.25, "curvature_code15": -0.35}


def units(code):
    return 10 + code


def part(centre_slope_ppm, rise_ppm, coefficients):
    """Per code: VREF at 27 C and the parabola's slope and curvature about 32.5 C, in ppm of that VREF.

    The slope rises as the root of the pmos units and passes centre_slope_ppm between codes 7 and 8.
    """
    middle = 0.5 * (math.sqrt(units(7)) + math.sqrt(units(8)))
    low, high = math.sqrt(units(0)), math.sqrt(units(15))
    rows = []
    for code in model.CODES:
        root = math.sqrt(units(code))
        slope = centre_slope_ppm + rise_ppm * (root - middle)
        start, end = coefficients["curvature_code0"], coefficients["curvature_code15"]
        curvature = start + (end - start) * (root - low) / (high - low)
        rows.append((0.55 + 0.3e-3 * code, slope, curvature))
    return rows


def vref(row, temp_c):
    level, slope, curvature = row
    x, x27 = np.asarray(temp_c) - 32.5, 27.0 - 32.5
    return level * (1 + 1e-6 * (slope * (x - x27) + curvature * (x * x - x27 * x27)))


def readings(rows, codes=(4, 12)):
    return tester.TwoPointReadings(codes, tuple(vref(rows[code], 27.0) for code in codes),
                                   tuple(vref(rows[code], 85.0) for code in codes))


def brute_force_best(rows):
    tcs = [measure.box_tc_ppm(FINE_C, vref(row, FINE_C)) for row in rows]
    return min(model.CODES, key=lambda code: tcs[code]), tcs


# known answer

@pytest.mark.parametrize("centre_slope_ppm", [-6.0, -2.0, 1.0, 3.0, 7.0])
@pytest.mark.parametrize("coefficients", [model.TWO_POINT_COEFFICIENTS, STEEP])
def test_synthetic_part_is_trimmed_to_its_best_code(centre_slope_ppm, coefficients):
    rows = part(centre_slope_ppm, 90.0, coefficients)
    best, tcs = brute_force_best(rows)
    assert sorted(tcs)[1] - tcs[best] > 0.2
    assert model.pick_code_two_point(readings(rows), coefficients) == best


def test_slopes_are_recovered_at_every_code():
    rows = part(2.0, 90.0, STEEP)
    slopes = model.two_point_slopes_ppm(readings(rows), STEEP)
    assert slopes == pytest.approx([row[1] for row in rows], abs=0.01)


def test_readings_in_either_order_of_codes_give_one_answer():
    rows = part(-3.0, 90.0, STEEP)
    forward = model.two_point_slopes_ppm(readings(rows, (4, 12)), STEEP)
    backward = model.two_point_slopes_ppm(readings(rows, (12, 4)), STEEP)
    assert backward == pytest.approx(forward, abs=1e-9)


def test_three_codes_fit_the_same_line():
    rows = part(1.0, 90.0, STEEP)
    assert model.pick_code_two_point(readings(rows, (3, 8, 13)), STEEP) == brute_force_best(rows)[0]


# the chord correction

def test_chord_of_a_parabola_is_the_centre_slope_plus_47_curvatures():
    row = (0.55, 5.0, -0.3)
    chord = (vref(row, 85.0) - vref(row, 27.0)) / 58.0 / vref(row, 27.0) * 1e6
    assert model.CHORD_OFFSET_C == pytest.approx(47.0)
    assert chord == pytest.approx(5.0 + 47.0 * -0.3, abs=1e-6)


@pytest.mark.parametrize("offset_c", [2 * 47.0, -47.0, 0.0])
def test_a_wrong_chord_correction_misses_the_best_code(monkeypatch, offset_c):
    rows = part(2.0, 90.0, STEEP)
    best, _ = brute_force_best(rows)
    monkeypatch.setattr(model, "CHORD_OFFSET_C", offset_c)
    assert model.pick_code_two_point(readings(rows), STEEP) != best


def test_parabola_box_tc_of_a_line_and_of_a_bow():
    assert model.parabola_box_tc_ppm(4.0, 0.0) == pytest.approx(4.0)
    assert model.parabola_box_tc_ppm(0.0, -0.2) == pytest.approx(0.2 * 52.5 ** 2 / 105.0)


# a minimum between two codes

@pytest.mark.parametrize("lean_ppm, expected", [(+1.5, 7), (-1.5, 8)])
def test_pick_takes_the_lesser_of_two_close_codes(lean_ppm, expected):
    # put the flat slope just off the midpoint of codes 7 and 8, on either side
    rows = part(lean_ppm, 90.0, model.TWO_POINT_COEFFICIENTS)
    tcs = model.two_point_tcs_ppm(readings(rows))
    other = {7: 8, 8: 7}[expected]
    assert tcs[expected] < tcs[other]
    assert model.pick_code_two_point(readings(rows)) == expected == brute_force_best(rows)[0]


def test_curvatures_follow_the_root_of_the_pmos_units():
    curvatures = model.two_point_curvatures_ppm(STEEP)
    assert curvatures[0] == pytest.approx(-0.25)
    assert curvatures[15] == pytest.approx(-0.35)
    assert all(later < earlier for earlier, later in zip(curvatures, curvatures[1:]))


def test_model_curvature_of_a_parabola_is_its_second_order_term():
    class Parabola(model.Reference):
        def __init__(self):
            pass

        def vref(self, temp_c, code, vdd=None):
            return vref((0.55, 3.0, -0.12), temp_c)

    assert Parabola().curvature_ppm(8) == pytest.approx(-0.12, rel=1e-6)


# garbled or missing readings

def good():
    return readings(part(0.0, 90.0, model.TWO_POINT_COEFFICIENTS))


@pytest.mark.parametrize("field, index, value, message", [
    ("vref_27", 0, float("nan"), "vref_27 at code 4 is missing or not positive"),
    ("vref_85", 1, 0.0, "vref_85 at code 12 is missing or not positive"),
    ("vref_85", 0, -0.55, "vref_85 at code 4 is missing or not positive"),
    ("vref_27", 1, None, "vref_27 at code 12 is missing or not positive"),
    ("vref_85", 1, "0.55 V", "vref_85 at code 12 is missing or not positive"),
    ("vref_27", 0, float("inf"), "vref_27 at code 4 is missing or not positive"),
])
def test_garbled_reading_fails(field, index, value, message):
    values = list(getattr(good(), field))
    values[index] = value
    broken = good()
    setattr(broken, field, tuple(values))
    with pytest.raises(ValueError, match=message):
        model.pick_code_two_point(broken)


def test_missing_reading_fails():
    broken = good()
    broken.vref_85 = broken.vref_85[:1]
    with pytest.raises(ValueError, match="2 codes but 1 vref_85 values"):
        model.pick_code_two_point(broken)


def test_a_single_code_fails():
    broken = tester.TwoPointReadings((4,), (0.55,), (0.551,))
    with pytest.raises(ValueError, match="two or more codes"):
        model.pick_code_two_point(broken)


def test_equal_codes_fail():
    broken = good()
    broken.codes = (4, 4)
    with pytest.raises(ValueError, match="codes repeat"):
        model.pick_code_two_point(broken)


@pytest.mark.parametrize("code", [16, -1, 4.0, "4"])
def test_code_outside_the_trim_fails(code):
    broken = good()
    broken.codes = (code, 12)
    with pytest.raises(ValueError, match="not a code from 0 to 15"):
        model.pick_code_two_point(broken)


def test_swapped_insertions_fail():
    broken = good()
    broken.vref_27, broken.vref_85 = broken.vref_85, broken.vref_27
    with pytest.raises(ValueError, match="does not rise with the trim code"):
        model.pick_code_two_point(broken)


# the tester's sequence

def test_two_point_sequence_reads_vref_at_each_code_as_the_one_point_vref():
    one_point = next(step for step in tester.SEQUENCE if step.reading == "vref")
    assert [step.code for step in tester.TWO_POINT_SEQUENCE] == list(tester.TWO_POINT_CODES)
    for step in tester.TWO_POINT_SEQUENCE:
        assert (step.tsel, step.forced) == (one_point.tsel, one_point.forced)
        assert step.settle_us >= max(each.settle_us for each in tester.SEQUENCE)
    assert len({step.reading for step in tester.TWO_POINT_SEQUENCE}) == len(tester.TWO_POINT_SEQUENCE)
    assert tester.HOT_TEMP_C == 85.0


# the bench

def fake_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.6\n.temp -20\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "-20"}


def test_readings_deck_reads_both_insertions_then_the_ends_of_every_code(tmp_path):
    from algebraicref.benches import two_point

    lines = two_point.readings_deck(tmp_path, fake_env(tmp_path)).read_text().splitlines()
    assert ".param vdd=1.8" in (tmp_path / "header_1.8.spice").read_text()
    assert ".param b0=0 b1=0 b2=1 b3=0 s1=1 s0=1 rforce=1" in lines
    params, sweep, written = {}, None, {}
    for line in lines[lines.index(".control"):]:
        if line.startswith("alterparam"):
            name, value = line.split()[1].split("=")
            params[name] = float(value)
        elif line.startswith("dc temp"):
            sweep = line
        elif line.startswith("wrdata"):
            written[line.split()[1]] = (sweep, dict(params))
    assert written["vref_code4.txt"][0] == written["vref_code12.txt"][0] == "dc temp 27 85 58"
    assert written["vref_code12.txt"][1] == {"b3": 1.0}
    for code in model.CODES:
        sweep, params = written[f"ends{code}.txt"]
        assert sweep == "dc temp -20 85 105"
        assert (params["s1"], params["s0"], params["rforce"]) == (0, 0, 1e12)
        assert sum(int(params.get(f"b{bit}", 0)) << bit for bit in range(4)) == code


def test_supplies_deck_sets_the_supply_before_each_code(tmp_path):
    from algebraicref.benches import two_point

    text = two_point.supplies_deck(tmp_path, fake_env(tmp_path), [(1.6, 3), (1.98, 3)], "coarse1").read_text()
    first, second = text.split("alterparam vdd=")[1:]
    assert first.startswith("1.6\n") and "wrdata coarse_1.6_3.txt" in first
    assert second.startswith("1.98\n") and "wrdata coarse_1.98_3.txt" in second
    assert text.count("reset") == 2


def supply_rows(vdd):
    """A synthetic part whose slope moves with the supply, as in part()."""
    return part(2.0 + 6.0 * (vdd - 1.8), 90.0, STEEP)


def write_record(path, temps, values):
    path.write_text("".join(f"{t:g} {v:.12e} {t:g} 1.03 {t:g} 1.27\n" for t, v in zip(temps, values)))


def fake_ngspice(path, log):
    from algebraicref.benches import trim

    folder = path.parent
    for line in path.read_text().splitlines():
        if not line.startswith("wrdata"):
            continue
        name = line.split()[1]
        stem = name[:-4]
        if stem.startswith("vref_code"):
            temps, vdd, code = (27.0, 85.0), 1.8, int(stem[9:])
        elif stem.startswith("ends"):
            temps, vdd, code = (-20.0, 85.0), 1.8, int(stem[4:])
        else:
            _, vdd, code = stem.split("_")
            temps, vdd, code = trim.COARSE_C, float(vdd), int(code)
        write_record(folder / name, temps, vref(supply_rows(vdd)[code], np.array(temps)))
    return ""


def test_bench_finds_the_best_code_at_the_worst_supply(tmp_path, monkeypatch):
    from algebraicref.benches import deck, two_point

    monkeypatch.setattr(deck, "run_ngspice", fake_ngspice)
    records = two_point.Records(tmp_path, fake_env(tmp_path))
    read, picked, best, worst = two_point.pick_two_point(tmp_path, fake_env(tmp_path), records)
    expected = readings(supply_rows(1.8))
    assert read.vref_27 == pytest.approx(expected.vref_27, abs=1e-12)
    assert read.vref_85 == pytest.approx(expected.vref_85, abs=1e-12)
    assert picked == model.pick_code_two_point(read)

    grid = np.arange(-20.0, 85.01, 2.5)
    brute = [max(measure.box_tc_ppm(grid, vref(supply_rows(vdd)[code], grid)) for vdd in two_point.SUPPLIES)
             for code in model.CODES]
    assert best == int(np.argmin(brute))
    assert worst[picked] == pytest.approx(brute[picked], rel=1e-9)
    assert len(worst) < len(model.CODES)


def test_bench_fails_when_an_end_point_moves(tmp_path, monkeypatch):
    from algebraicref.benches import deck, two_point

    def moved(path, log):
        fake_ngspice(path, log)
        for ends in path.parent.glob("ends*.txt"):
            rows = [line.split() for line in ends.read_text().splitlines()]
            rows[0][1] = f"{float(rows[0][1]) + 3e-6:.12e}"
            ends.write_text("".join(" ".join(row) + "\n" for row in rows))
        return ""

    monkeypatch.setattr(deck, "run_ngspice", moved)
    records = two_point.Records(tmp_path, fake_env(tmp_path))
    with pytest.raises(RuntimeError, match="3.000 uV, so the bound does not hold"):
        two_point.pick_two_point(tmp_path, fake_env(tmp_path), records)


def test_bench_fails_on_a_missing_reading(tmp_path, monkeypatch):
    from algebraicref.benches import deck, two_point

    def short(path, log):
        fake_ngspice(path, log)
        record = path.parent / "vref_code12.txt"
        record.write_text(record.read_text().splitlines()[0] + "\n")
        return ""

    monkeypatch.setattr(deck, "run_ngspice", short)
    records = two_point.Records(tmp_path, fake_env(tmp_path))
    with pytest.raises(RuntimeError, match="vref_code12.txt holds 1 points"):
        two_point.pick_two_point(tmp_path, fake_env(tmp_path), records)


# shift with supply

@pytest.mark.parametrize("tcs, shift", [
    ({1.6: 9.0, 1.8: 6.0, 1.98: 7.0}, 3.0),
    ({1.6: 7.0, 1.8: 6.0, 1.98: 9.0}, 3.0),
    ({1.6: 5.0, 1.8: 6.0, 1.98: 4.0}, -1.0),
])
def test_supply_shift_takes_the_worse_end(tcs, shift):
    from algebraicref.benches import two_point

    assert two_point.supply_shift_ppm(tcs) == pytest.approx(shift)


def test_supply_shift_fails_on_a_missing_or_garbled_tc():
    from algebraicref.benches import two_point

    with pytest.raises(KeyError):
        two_point.supply_shift_ppm({1.6: 9.0, 1.8: 6.0})
    with pytest.raises(ValueError, match="finite"):
        two_point.supply_shift_ppm({1.6: float("nan"), 1.8: 6.0, 1.98: 7.0})


def test_record_curvature_of_a_parabola_is_its_second_order_term():
    from algebraicref.benches import trim, two_point

    temps = np.array(trim.COARSE_C)
    record = (temps, vref((0.55, 3.0, -0.12), temps))
    assert two_point.curvature_ppm(record) == pytest.approx(-0.12, rel=1e-6)


def test_unknown_mode_stops_before_any_run():
    from algebraicref.benches import two_point
    with pytest.raises(SystemExit, match="unknown mode"):
        two_point.main(["sideways"])
