import math

import pytest

from algebraicref import tester


def square_law_readings(vt=0.95, inv_sqrt_beta=180.0, unit_a=0.4e-6, vref=0.55):
    """Readings of a part whose PMOS diode follows VP = vt + inv_sqrt_beta * sqrt(I) exactly."""
    def vp_at(code):
        vp = vt
        for _ in range(50):
            current = tester.leg_units(code) * unit_a - tester.divider_draw(vp, vref, tester.SEGMENTS[1])
            vp = vt + inv_sqrt_beta * math.sqrt(current)
        return vp
    low, high = tester.READ_CODES
    return tester.Readings(unit_a=unit_a, vn=0.93, vref=vref, vp_low=vp_at(low), vp_high=vp_at(high))


def test_leg_units_of_the_ends():
    assert tester.leg_units(0) == 10.0
    assert tester.leg_units(15) == 25.0
    with pytest.raises(ValueError):
        tester.leg_units(16)


def test_fit_recovers_a_square_law_diode():
    vt, inv_sqrt_beta = tester.fit_pmos(square_law_readings(vt=0.95, inv_sqrt_beta=180.0))
    assert vt == pytest.approx(0.95, abs=1e-6)
    assert inv_sqrt_beta == pytest.approx(180.0, rel=1e-6)


def test_slope_rises_with_the_pmos_current():
    slopes = tester.predicted_slopes_ppm(square_law_readings())
    assert all(later > earlier for earlier, later in zip(slopes, slopes[1:]))


def test_slope_follows_the_coefficients_in_sign_and_size():
    readings = square_law_readings()
    base = tester.predicted_slopes_ppm(readings)
    shifted = dict(tester.COEFFICIENTS, dvtp_dt=tester.COEFFICIENTS["dvtp_dt"] + 1e-4)
    moved = tester.predicted_slopes_ppm(readings, shifted)
    _, b = tester.weights()
    expected = b * 1e-4 / readings.vref * 1e6
    assert moved[8] - base[8] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("shift_ppm, expected", [(+2.0, 8), (-2.0, 7)])
def test_pick_code_takes_the_slope_nearest_zero(shift_ppm, expected):
    readings = square_law_readings()
    _, b = tester.weights()
    slopes = tester.predicted_slopes_ppm(readings)
    # move the curve so that zero lies just off the midpoint of codes 7 and 8, on either side
    target = (slopes[7] + slopes[8]) / 2 + shift_ppm
    coefficients = dict(tester.COEFFICIENTS)
    coefficients["dvtp_dt"] -= target * readings.vref / 1e6 / b
    assert tester.pick_code(readings, coefficients) == expected


def test_nan_reading_fails():
    readings = square_law_readings()
    readings.vn = float("nan")
    with pytest.raises(ValueError):
        tester.pick_code(readings)


def test_swapped_vp_readings_fail():
    readings = square_law_readings()
    readings.vp_low, readings.vp_high = readings.vp_high, readings.vp_low
    with pytest.raises(ValueError):
        tester.pick_code(readings)


def test_missing_bias_copy_fails():
    readings = square_law_readings()
    readings.unit_a = 0.0
    with pytest.raises(ValueError):
        tester.pick_code(readings)
