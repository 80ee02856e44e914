import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from algebraicref.measure import (  # noqa: E402
    box_tc_ppm,
    phase_margin_deg,
    read_wrdata,
    settling_time,
    worst,
)

CASES = ROOT / "tests" / "cases"


# read_wrdata, on files written by tests/cases/wrdata_rc.sp

def test_wrdata_transient():
    time, (v_in, v_out) = read_wrdata(CASES / "wrdata_rc_tran.txt")
    assert time.size == v_in.size == v_out.size
    assert time[-1] == pytest.approx(4e-9)
    assert v_in == pytest.approx(np.interp(time, [0, 1e-9, 2e-9, 4e-9], [0, 0, 1, 1]), abs=1e-9)
    # ramp from 1 ns to 2 ns into 1 ns of RC, so v(out) at 4 ns is 1 + e^-3 - e^-2
    assert v_out[-1] == pytest.approx(1 + math.exp(-3) - math.exp(-2), abs=2e-4)


def test_wrdata_complex():
    freq, (v_out, v_in) = read_wrdata(CASES / "wrdata_rc_ac.txt", complex_values=True)
    pole = 1 / (2 * math.pi * 1e3 * 1e-12)
    assert freq[0] == pytest.approx(1e6)
    assert freq[-1] == pytest.approx(1e9)
    assert v_out == pytest.approx(1 / (1 + 1j * freq / pole), abs=1e-6)
    assert v_in == pytest.approx(np.ones_like(freq), abs=1e-9)


def test_wrdata_single_scale():
    freq, vectors = read_wrdata(CASES / "wrdata_rc_ac.txt", complex_values=True)
    freq_single, vectors_single = read_wrdata(
        CASES / "wrdata_rc_ac_single.txt", complex_values=True, single_scale=True)
    assert np.array_equal(freq, freq_single)
    for vector, vector_single in zip(vectors, vectors_single, strict=True):
        assert np.array_equal(vector, vector_single)


def test_wrdata_decreasing_scale_allowed():
    time, vectors = read_wrdata(CASES / "wrdata_backwards.txt", increasing=False)
    assert time.size == 6 and len(vectors) == 2


def test_wrdata_complex_read_as_real_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_rc_ac.txt")


@pytest.mark.parametrize("case", [
    "missing.txt",
    "wrdata_empty.txt",
    "wrdata_garbled.txt",
    "wrdata_ragged.txt",
    "wrdata_nan.txt",
    "wrdata_backwards.txt",
])
def test_wrdata_bad_file_fails(case):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case)


# box_tc_ppm

def test_box_tc_parabola():
    temps = np.arange(-20.0, 86.0, 1.0)
    curvature = 2e-6
    # widest excursion is at 85 C, 58 C from the vertex at 27 C
    expected = curvature * 58**2 / 105 * 1e6
    rising = 0.55 * (1 + curvature * (temps - 27) ** 2)
    falling = 0.55 * (1 - curvature * (temps - 27) ** 2)
    assert box_tc_ppm(temps, rising) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps, falling) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(64.08, abs=0.01)


def test_box_tc_interpolates_nominal():
    temps = np.arange(-20.0, 86.0, 5.0)
    assert 27.0 not in temps
    for slope in (100e-6, -100e-6):
        volts = 0.55 * (1 + slope * (temps - 27))
        assert box_tc_ppm(temps, volts) == pytest.approx(100.0, rel=1e-9)
    volts = 0.55 * (1 + 100e-6 * (temps - 27))
    assert box_tc_ppm(temps, volts, nominal_temp_c=80.0) == pytest.approx(100 / 1.0053, rel=1e-9)


@pytest.mark.parametrize("temps, volts", [
    ([30.0, 50.0, 85.0], [0.55, 0.551, 0.552]),
    ([-20.0, 27.0, 85.0], [0.55, 0.551]),
    ([85.0, 27.0, -20.0], [0.55, 0.551, 0.552]),
    ([-20.0, 27.0, 27.0, 85.0], [0.55, 0.551, 0.551, 0.552]),
    ([-20.0, 27.0, 85.0], [0.55, float("nan"), 0.552]),
    ([], []),
])
def test_box_tc_bad_input_fails(temps, volts):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, volts)


# settling_time

def test_settling_first_order():
    tau = 1e-6
    start = 2e-6
    t = np.linspace(0, 20e-6, 20001)
    rise = np.where(t > start, 0.55 * (1 - np.exp(-(t - start) / tau)), 0.0)
    fall = np.where(t > start, 0.55 * (1 + np.exp(-(t - start) / tau)), 1.1)
    expected = tau * math.log(100)
    assert settling_time(t, rise, 0.55, 0.01, start=start) == pytest.approx(expected, rel=1e-4)
    assert settling_time(t, fall, 0.55, 0.01, start=start) == pytest.approx(expected, rel=1e-4)


def test_settling_last_crossing_interpolated():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 1.5, 0.7, 1.05, 0.99, 1.0]
    # last excursion is +0.05 at 3 and the band edge +0.02 is crossed half way to 4
    assert settling_time(t, v, 1.0, 0.02) == pytest.approx(3.5)
    assert settling_time(t, v, 1.0, 0.02, start=1.0) == pytest.approx(2.5)
    assert settling_time(t, [-x for x in v], -1.0, 0.02) == pytest.approx(3.5)
    undershoot = [0.0, 1.5, 0.7, 0.95, 1.01, 1.0]
    assert settling_time(t, undershoot, 1.0, 0.02) == pytest.approx(3.5)


def test_settling_before_start_is_zero():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 1.0, 1.0]
    assert settling_time(t, v, 1.0, 0.01, start=2.0) == 0.0


@pytest.mark.parametrize("t, v, final, tolerance", [
    ([0.0, 1.0, 2.0], [0.0, 0.9, 0.95], 1.0, 0.01),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 0.01),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], 1.0, 0.01),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0, 0.01),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 1.0, 0.01),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 0.01),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, 0.0),
    ([], [], 1.0, 0.01),
])
def test_settling_bad_input_fails(t, v, final, tolerance):
    with pytest.raises(ValueError):
        settling_time(t, v, final, tolerance)


def test_settling_start_outside_record_fails():
    with pytest.raises(ValueError):
        settling_time([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, 0.01, start=5.0)


# phase_margin_deg

def two_pole(freq, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def test_phase_margin_two_pole():
    dc_gain, pole1, pole2 = 1000.0, 1e3, 1.2e6
    a, b = pole1**2, pole2**2
    linear = 1 / a + 1 / b
    square = (-linear + math.sqrt(linear**2 - 4 * (1 - dc_gain**2) / (a * b))) * a * b / 2
    unity = math.sqrt(square)
    expected = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    assert expected == pytest.approx(55.58, abs=0.01)

    freq = np.logspace(0, 9, 901)
    margin, crossing = phase_margin_deg(freq, two_pole(freq, dc_gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(unity, rel=0.01)


def test_phase_margin_unwraps_past_minus_180():
    dc_gain, pole = 1000.0, 1e3
    x = math.sqrt(dc_gain ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    assert expected < 0

    freq = np.logspace(0, 7, 701)
    margin, crossing = phase_margin_deg(freq, dc_gain / (1 + 1j * freq / pole) ** 3)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(x * pole, rel=0.01)


def test_phase_margin_takes_first_crossing():
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([10.0, 0.5, 2.0, 0.5])
    phase = np.radians([0.0, -90.0, -150.0, -170.0])
    fraction = math.log(10) / (math.log(10) - math.log(0.5))
    margin, crossing = phase_margin_deg(freq, magnitude * np.exp(1j * phase))
    assert crossing == pytest.approx(10**fraction)
    assert margin == pytest.approx(180 - 90 * fraction)


@pytest.mark.parametrize("freq, gain", [
    ([1.0, 10.0, 100.0], [0.5, 0.2, 0.1]),
    ([1.0, 10.0, 100.0], [100.0, 50.0, 2.0]),
    ([1.0, 10.0, 10.0], [10.0, 1.0, 0.1]),
    ([1.0, 10.0, 100.0], [10.0, 0.1]),
    ([1.0, 10.0, 100.0], [10.0, complex("nan"), 0.1]),
    ([0.0, 10.0, 100.0], [10.0, 1.0, 0.1]),
    ([], []),
])
def test_phase_margin_bad_input_fails(freq, gain):
    with pytest.raises(ValueError):
        phase_margin_deg(freq, gain)


# worst

def test_worst_both_orders():
    assert worst([1.0, 3.0, 2.0], "max") == 3.0
    assert worst([3.0, 1.0, 2.0], "max") == 3.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([3.0, 2.0, 1.0], "min") == 1.0
    assert worst([-5.0, -2.0], "max") == -2.0


@pytest.mark.parametrize("values, kind", [
    ([], "max"),
    ([1.0, float("nan")], "min"),
    ([1.0, 2.0], "mean"),
])
def test_worst_bad_input_fails(values, kind):
    with pytest.raises(ValueError):
        worst(values, kind)
